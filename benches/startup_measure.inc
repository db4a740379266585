tran 1n 17u
let current = i(vsense)
let index = vector(length(time))

* READINGS
* Each reading is the first sample at or after its time, and one past the end of
* the run reads 1e9.
let ramp_index = vecmin(index + (time lt 11u) * 1e9)
let off_index = vecmin(index + (time lt 13.9u) * 1e9)
let release_index = vecmin(index + (time lt 14.3001u) * 1e9)
let settled_index = vecmin(index + (time lt 16.9u) * 1e9)

if settled_index lt 1e9
  let ramp_current = current[ramp_index]
  let off_current = current[off_index]
  let release_current = current[release_index]
  let settled_current = current[settled_index]
  let pd_ua = -(i(vdd)[off_index] + i(vreference)[off_index]) * 1e6
  echo "reference current: $&ramp_current A after the ramp, $&release_current A 300 ns after release"
  echo "pd_ua = $&pd_ua"

  * START CURRENT
  let start_ua = ramp_current * 1e6
  if release_current lt ramp_current
    let start_ua = release_current * 1e6
  end
  echo "start_ua = $&start_ua"

  * SETTLING AFTER RELEASE
  * The time is the last sample outside 10% of the settled current. A current that
  * was not outside that band in power-down has no settling to show.
  let release = 14.0001u
  let band = abs(current - settled_current) - 0.1 * settled_current
  let outside = (band gt 0) * (time gt release) * time
  if band[off_index] gt 0
    let settle_ns = (vecmax(outside) - release) * 1e9
    echo "settle_ns = $&settle_ns"
  else
    echo "settle_ns: the current did not stop in power-down, so no figure"
  end
else
  echo "startup: the run ended before its readings, so no figure"
end
