* ACCUMULATORS
* They are made before the first analysis, so they live in the constants plot and
* outlast every transient.
let idle_time = 0
let idle_offset = 0
let time_change = 0
let offset_change = 0
let time_failed = 0
let offset_failed = 0
let decides = 0
let worst = 0
let failed = 0
let low = 0
let high = 0
let middle = 0
let moved_low = 0
let moved_high = 0

* STATES OF CHANNEL B
* Clocked, B runs twice, once with its rising and once with its falling edge just
* after channel A's, so that each edge lands in A's integration.
foreach state 1 2 3 4
  if $state eq 1
    set name = idle
    alterparam clocked = 0
    alterparam phase = 0
    alterparam down = 0
  end
  if $state eq 2
    set name = rising
    alterparam clocked = 1
    alterparam phase = 0
    alterparam down = 0
  end
  if $state eq 3
    set name = falling
    alterparam clocked = 1
    alterparam phase = 1
    alterparam down = 0
  end
  if $state eq 4
    set name = down
    alterparam clocked = 0
    alterparam phase = 0
    alterparam down = 1
  end

  * DECISIONS OF 1 MV
  * As in the decision bench, from clk rising through vdd/2 to the first output
  * through vdd/2. A decision must be right and alone, and must still stand at the
  * end of the run. The later of the two signs is the state's time.
  let worst = 0
  let failed = 0
  foreach input 1m -1m
    alterparam vid = $input
    reset
    tran 5p 16n 0 10p
    let value = $input
    let half = v(vdd)[0] / 2
    let last = length(time) - 1
    let index = vector(length(time))
    let clock = v(clk)
    let positive = v(outp)
    let negative = v(outn)

    * EDGES
    * An edge is the first sample at or above vdd/2 after the clock's, a missing
    * one reads 1e9, and its time is interpolated from the sample before.
    let clock_index = vecmin(index + (clock lt half) * 1e9)
    let before = index lt clock_index
    let index_p = vecmin(index + ((positive lt half) + before gt 0) * 1e9)
    let index_n = vecmin(index + ((negative lt half) + before gt 0) * 1e9)
    let early = vecmax(((positive ge half) + (negative ge half)) * before)
    let settled = (positive[last] ge half) - (negative[last] ge half)
    let winner = 0
    let loser = 1
    let wave = positive
    let crossing = 0
    if (index_p lt 1e9) & (index_p le index_n)
      let winner = 1
      let crossing = index_p
      let loser = vecmax(negative) / v(vdd)[0]
    end
    if (index_n lt 1e9) & (index_n lt index_p)
      let winner = -1
      let crossing = index_n
      let wave = negative
      let loser = vecmax(positive) / v(vdd)[0]
    end
    if (clock_index lt 1) | (clock_index ge 1e9) | (early gt 0) | (settled ne winner)
      let winner = 0
    end
    let delay = 0
    if winner ne 0
      let previous = clock_index - 1
      let clock_time = time[previous] + (half - clock[previous]) / (clock[clock_index] - clock[previous]) * (time[clock_index] - time[previous])
      let previous = crossing - 1
      let rise = time[previous] + (half - wave[previous]) / (wave[crossing] - wave[previous]) * (time[crossing] - time[previous])
      let delay = (rise - clock_time) * 1e9
    end
    let expected = 2 * (value gt 0) - 1
    if (winner ne expected) | (loser ge 0.5)
      let failed = 1
    else
      if delay gt worst
        let worst = delay
      end
    end
    echo "$name input $input: winner $&winner after $&delay ns, loser $&loser of vdd"
    destroy
  end

  if failed
    echo "t_{$name}_ns: a wrong, double or missing decision, so no figure"
    let time_failed = 1
  else
    echo "t_{$name}_ns = $&worst"
    if $state eq 1
      let idle_time = worst
    end
    if ($state ne 1) & (time_failed eq 0)
      let change = abs(worst - idle_time) / idle_time * 100
      if change gt time_change
        let time_change = change
      end
    end
  end
  if $state eq 4
    let decides = 1 - failed
  end

  * OFFSET
  * Thirteen single decisions over +-50 mV, read from channel A's latch nodes at
  * the end, as in the offset bench.
  let low = -0.05
  let high = 0.05
  let moved_low = 0
  let moved_high = 0
  repeat 13
    let middle = (low + high) / 2
    alterparam vid = $&middle
    reset
    tran 20p 16n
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

  if moved_low & moved_high
    let offset = (low + high) / 2 * 1000
    echo "vos_{$name}_mv = $&offset"
    if $state eq 1
      let idle_offset = offset
    end
    if ($state ne 1) & (offset_failed eq 0)
      let change = abs(offset - idle_offset)
      if change gt offset_change
        let offset_change = change
      end
    end
  else
    echo "vos_{$name}_mv: offset outside +-50 mV or no decision, so no figure"
    let offset_failed = 1
  end
end

* FIGURES
if time_failed
  echo "share_time_change_pct: a decision time is missing, so no figure"
else
  echo "share_time_change_pct = $&time_change"
end
if offset_failed
  echo "share_offset_change_mv: an offset is missing, so no figure"
else
  echo "share_offset_change_mv = $&offset_change"
end
echo "share_decides = $&decides"
