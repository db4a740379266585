* ACCUMULATORS
* They are made before the first analysis, so they live in the constants plot and
* outlast every transient.
let worst = 0
let failed = 0
let latest = 0
let missing = 0
let share = 0
let ramp_cm600 = 0
let ramp_cm100 = 0
let ramp_failed = 0

* DECISIONS
* The MSB input at 0.7 V common mode checks the first stage's headroom. It takes
* no part in the losing output's share.
foreach cm 0.6 0.05 0.7
  alterparam vcm = $cm
  if $cm gt 0.65
    set figure = t_msb_cm700_ns
    set inputs = ( 1m -1m )
  else
    if $cm gt 0.3
      set figure = t_msb_ns
      set inputs = ( 1m -1m 1u -1u 30u -30u 100u -100u 300u -300u )
    else
      set figure = t_lsb_ns
      set inputs = ( 2m -2m 1u -1u 30u -30u 100u -100u 300u -300u )
    end
  end
  let worst = 0
  let failed = 0

  foreach input $inputs
    alterparam vid = $input
    reset
    tran 5p 26n 0 10p
    let value = $input
    let half = v(vdd)[0] / 2
    let last = length(time) - 1

    * EDGES
    * An edge is the first sample at or above vdd/2 after the clock rises. A
    * missing edge reads 1 s or more.
    let clock_time = vecmin(time + (v(clk) lt half))
    let before = time lt clock_time
    let rise_p = vecmin(time + ((v(outp) lt half) + before gt 0))
    let rise_n = vecmin(time + ((v(outn) lt half) + before gt 0))
    let early = vecmax(((v(outp) ge half) + (v(outn) ge half)) * before)
    let stuck = (v(outp)[last] ge half) + (v(outn)[last] ge half)
    let peak_p = vecmax(v(outp)) / v(vdd)[0]
    let peak_n = vecmax(v(outn)) / v(vdd)[0]

    * WINNER AND LOSER
    * The first output to rise wins. With no rise, both outputs are losers.
    let winner = 0
    let rise = 1
    let loser = peak_p
    if peak_n gt loser
      let loser = peak_n
    end
    if (rise_p lt 1) & (rise_p le rise_n)
      let winner = 1
      let rise = rise_p
      let loser = peak_n
    end
    if (rise_n lt 1) & (rise_n lt rise_p)
      let winner = -1
      let rise = rise_n
      let loser = peak_p
    end
    let delay = (rise - clock_time) * 1e9
    if (clock_time ge 1) | (early gt 0) | (stuck gt 0)
      let winner = 0
    end
    if (loser gt share) & ($cm lt 0.65)
      let share = loser
    end

    * WORST OF EACH GROUP
    * A decision of 1 mV or more must be right and alone. A small input may go
    * either way, but must give a decision.
    if abs(value) gt 0.5m
      let expected = 2 * (value gt 0) - 1
      if (winner ne expected) | (loser ge 0.5)
        let failed = 1
      else
        if delay gt worst
          let worst = delay
        end
      end
    else
      if winner eq 0
        let missing = 1
      else
        if delay gt latest
          let latest = delay
        end
      end
    end
    echo "cm $cm input $input: winner $&winner after $&delay ns, loser $&loser of vdd, early $&early, stuck $&stuck"
  end

  if failed
    echo "$figure: a wrong, double or missing decision, so no figure"
  else
    echo "$figure = $&worst"
  end
end

if missing
  echo "t_small_ns: a small input without a decision, so no figure"
else
  echo "t_small_ns = $&latest"
end
echo "loser_share = $&share"

* FIRST-STAGE CURRENT
* The drains' mean rises at half the tail current on fixed capacitance, so the
* ratio of its interpolated 0.1 to 0.3 V rise times is the inverse current ratio.
alterparam vid = 1m
foreach cm 0.6 0.1
  alterparam vcm = $cm
  reset
  tran 5p 26n 0 10p
  let half = v(vdd)[0] / 2
  let index = vector(length(time))
  let mean = (v(xcore.xcomparator.firstp) + v(xcore.xcomparator.firstn)) / 2
  let clock_index = vecmin(index + (v(clk) lt half) * 1e9)
  let start_index = vecmin(index + ((mean lt 0.1) + (index le clock_index) gt 0) * 1e9)
  let end_index = vecmin(index + ((mean lt 0.3) + (index le clock_index) gt 0) * 1e9)
  let reset_low = 0
  if clock_index lt 1e9
    let reset_low = mean[clock_index] lt 0.1
  end
  if (end_index lt 1e9) & reset_low
    let below_start = start_index - 1
    let below_end = end_index - 1
    let rise_start = time[start_index] - (mean[start_index] - 0.1) / (mean[start_index] - mean[below_start]) * (time[start_index] - time[below_start])
    let rise_end = time[end_index] - (mean[end_index] - 0.3) / (mean[end_index] - mean[below_end]) * (time[end_index] - time[below_end])
    let ramp = (rise_end - rise_start) * 1e9
    echo "cm $cm: first-stage drains rise from 0.1 to 0.3 V in $&ramp ns"
    if $cm gt 0.3
      let ramp_cm600 = ramp
    else
      let ramp_cm100 = ramp
    end
  else
    echo "cm $cm: the first-stage drains were not reset or never reach 0.3 V after the clock rises"
    let ramp_failed = 1
  end
end

if ramp_failed | (ramp_cm600 le 0) | (ramp_cm100 le 0)
  echo "cm_current_ratio: a first-stage ramp is missing, so no figure"
else
  let ratio = ramp_cm100 / ramp_cm600
  echo "cm_current_ratio = $&ratio"
end
