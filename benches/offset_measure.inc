* ACCUMULATORS
* They are made before the first analysis, so they live in the constants plot and
* outlast every transient.
let low = 0
let high = 0
let middle = 0
let moved_low = 0
let moved_high = 0
let upper = 0
let lower = 0
let failed = 0

foreach cm 0.6 0.1
  alterparam vcm = $cm
  if $cm gt 0.3
    set name = cm600
  else
    set name = cm100
  end
  let low = -0.05
  let high = 0.05
  let moved_low = 0
  let moved_high = 0

  * BISECTION
  * Thirteen single decisions over +-50 mV give 12 uV. Each is read from the latch
  * nodes at the end, so that a slow, near-metastable decision still counts.
  repeat 13
    let middle = (low + high) / 2
    alterparam vid = $&middle
    reset
    tran 20p 8n
    let split = v(xcore.xcomparator.latchn) - v(xcore.xcomparator.latchp)
    if split[length(split) - 1] gt 0
      let high = middle
      let moved_high = 1
    else
      let low = middle
      let moved_low = 1
    end
    destroy
  end

  * RANGE
  * An end that never moved means an offset beyond it, or no decision at all.
  if moved_low & moved_high
    let offset = (low + high) / 2 * 1000
    echo "vos_{$name}_mv = $&offset"
    if $cm gt 0.3
      let upper = offset
    else
      let lower = offset
    end
  else
    echo "vos_{$name}_mv: offset outside +-50 mV or no decision, so no figure"
    let failed = 1
  end
end

* SHIFT
* The signed shift is the offset at 0.6 V less that at 0.1 V.
if failed
  echo "vos_shift_mv: an offset is missing, so no figure"
  echo "vos_shift_signed_mv: an offset is missing, so no figure"
else
  let signed = upper - lower
  let shift = abs(signed)
  echo "vos_shift_mv = $&shift"
  echo "vos_shift_signed_mv = $&signed"
end
