foreach cm 0.6 0.1
  alterparam vcm = $cm
  reset
  unset window
  if $cm gt 0.3
    set name = cm600
  else
    set name = cm100
  end

  * INTEGRATION TIME
  * From clk rising through vdd/2 to latchp falling through 0.9 vdd, each read as
  * the first sample past its level.
  tran 5p 12n
  let half = v(vdd)[0] / 2
  let level = 0.9 * v(vdd)[0]
  let index = vector(length(time))
  let clock_index = vecmin(index + (v(clk) lt half) * 1e9)
  let latch_index = vecmin(index + ((v(xcore.xcomparator.latchp) gt level) + (index lt clock_index) gt 0) * 1e9)
  if (clock_index lt 1e9) & (latch_index lt 1e9)
    if v(xcore.xcomparator.latchp)[clock_index] gt level
      let window = time[latch_index] - time[clock_index]
      let hold = (v(xcore.xcomparator.firstp)[latch_index] + v(xcore.xcomparator.firstn)[latch_index]) / 4
      set window = $&window
      let window_ns = window * 1e9
      echo "window_{$name}_ns = $&window_ns"
      echo "hold_{$name}_v = $&hold"
    end
  end

  * INPUT-REFERRED DENSITY
  if $?window
    alter rholdp = 1m
    alter rholdn = 1m
    alter vholdp dc = $&hold
    alter vholdn dc = $&hold
    noise v(sense) vdiff dec 20 100k 100G
    setplot previous
    let x = pi * frequency * $window
    let weight = (sin(x) / x)^2
    let variance = integ(inoise_spectrum^2 * weight)
    let total = sqrt(variance[length(variance) - 1]) * 1000
    let white = inoise_spectrum[40]
    echo "cm $cm: $&white V/rtHz at 10 MHz"
    if total gt 0
      echo "vn_{$name}_mv = $&total"
    else
      echo "vn_{$name}_mv: no noise at the output, so no figure"
    end
  else
    echo "vn_{$name}_mv: no latch decision in the window, so no figure"
  end
end
