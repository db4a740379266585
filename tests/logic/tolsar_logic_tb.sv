// Self-checking testbench of tolsar_logic around a behavioural comparator and array.
`timescale 1ns/1ps

module tolsar_logic_tb;

  localparam real PERIOD = 100.0;
  localparam real LSB = 2.4 / 256.0;
  localparam real SETTLE = 0.01;               // zero-delay logic settles within this

  logic clk = 1'b0;
  logic pd;
  logic comp_p = 1'b0;
  logic comp_n = 1'b0;
  wire track, comp_clk, eoc;
  wire [6:0] dac_p, dac_n;
  wire [7:0] dout;

  tolsar_logic dut (.clk, .pd, .comp_p, .comp_n, .track, .comp_clk, .dac_p, .dac_n, .dout, .eoc);

  always #(PERIOD / 2) clk = ~clk;

  // CASE BOOKKEEPING
  int passed = 0;
  int failed = 0;
  int case_errors = 0;
  int unknown_outputs = 0;
  logic checking = 1'b1;                       // cleared while a scrambled state recovers
  realtime earliest_clock = 0.0;               // no comparison before this
  string case_name = "start";
  string misses[$];

  function automatic void error(string message);
    case_errors++;
    if (case_errors <= 5) $display("  error at %0.3f ns in %s: %s", $realtime, case_name, message);
  endfunction

  task automatic begin_case(string name);
    case_name = name;
    case_errors = 0;
  endtask

  task automatic end_case();
    if (case_errors == 0) begin
      passed++;
      $display("PASS %s", case_name);
    end else begin
      failed++;
      misses.push_back(case_name);
      $display("FAIL %s (%0d errors)", case_name, case_errors);
    end
  endtask

  // COMPARATOR AND ARRAY MODEL
  // The sampled differential input less the switched weights of both sides, in volts. Every
  // bit of weight 2^k moves its top plate by 2^k LSB (vref 1.2 V over 128 units).
  real vin = 0.0;
  real held = 0.0;
  real first_delay = 8.0;                      // MSB decision
  real later_delay = 2.5;                      // later decisions
  real reset_delay = 0.3;                      // clock low to both outputs low
  int decisions = 0;
  logic [6:0] expected_p = '0;
  logic [6:0] expected_n = '0;

  function automatic real residue();
    real value = held;
    for (int k = 0; k < 7; k++) begin
      if (dac_p[k] === 1'b1) value -= (2.0 ** k) * LSB;
      if (dac_n[k] === 1'b1) value += (2.0 ** k) * LSB;
    end
    return value;
  endfunction

  function automatic int ideal_code(real value);
    int code = $floor(value / LSB) + 128;
    return code < 0 ? 0 : (code > 255 ? 255 : code);
  endfunction

  function automatic real level(int code);
    return (code - 128 + 0.5) * LSB;
  endfunction

  function automatic void decide();
    if (residue() > 0.0) begin
      comp_p = 1'b1;
      if (decisions < 7) expected_p[6 - decisions] = 1'b1;
    end else begin
      comp_n = 1'b1;
      if (decisions < 7) expected_n[6 - decisions] = 1'b1;
    end
    decisions++;
  endfunction

  // A decision needs the clock high for its whole delay, and the outputs return to 0 only
  // after the clock has stayed low for the reset delay. Every clock edge restarts the wait.
  realtime clock_edge = 0.0;

  always @(comp_clk) clock_edge = $realtime;

  always begin : evaluate
    realtime start;
    wait (comp_clk === 1'b1);
    start = $realtime;
    #((decisions == 0) ? first_delay : later_delay);
    if (comp_clk === 1'b1 && clock_edge <= start) begin
      decide();
      wait (comp_clk !== 1'b1);
    end
  end

  always begin : release_outputs
    realtime start;
    wait (comp_clk !== 1'b1 && (comp_p || comp_n));
    start = $realtime;
    #(reset_delay);
    if (comp_clk !== 1'b1 && clock_edge <= start) begin
      comp_p = 1'b0;
      comp_n = 1'b0;
    end
  end

  always @(posedge comp_clk) if (checking) begin
    if (track !== 1'b0) error("comparison started while tracking");
    if (comp_p || comp_n) error("comparison started before the outputs were reset");
    if ($realtime < earliest_clock - SETTLE) error("comparator clocked before ready");
    if (dac_p !== expected_p || dac_n !== expected_n)
      error($sformatf("array %b/%b after %0d decisions, expected %b/%b",
                      dac_p, dac_n, decisions, expected_p, expected_n));
  end

  // MONITORS
  realtime last_rise = -1.0;
  realtime last_track_rise = -1.0;
  realtime last_sample = -1.0;
  realtime last_eoc = -1.0;
  int expected_code = -1;
  int conversions = 0;
  real conversion_limit = 75.0;

  always @(posedge clk) last_rise = $realtime;

  always @(posedge track) last_track_rise = $realtime;

  always @(posedge track or posedge pd) begin
    decisions = 0;
    expected_p = '0;
    expected_n = '0;
  end

  always @(negedge track) if (!pd) begin
    last_sample = $realtime;
    held = vin;
    expected_code = ideal_code(vin);
    if (checking && $realtime - last_rise > SETTLE) error("sample taken away from a rising clk edge");
  end

  always @(negedge eoc) if (!pd) begin
    #(SETTLE);
    if (checking && !pd && $realtime - last_sample > 2.0 * SETTLE)
      error("eoc fell away from a sampling instant");
  end

  always @(posedge eoc) begin
    last_eoc = $realtime;
    conversions++;
    if (checking) begin
      if (dout !== expected_code[7:0])
        error($sformatf("code %0d, expected %0d", dout, expected_code));
      if ($realtime - last_sample > conversion_limit)
        error($sformatf("conversion took %0.1f ns", $realtime - last_sample));
    end
  end

  // eoc and dout move in one time step here; the delayed copy tells which came first.
  logic eoc_before = 1'b0;

  always @(eoc) eoc_before <= #(SETTLE) eoc;

  always @(dout) if (checking && eoc_before === 1'b1 && !pd) error("dout moved while eoc was high");

  always @(dac_p, dac_n, track, comp_clk, pd) begin
    #(SETTLE);
    if (checking) begin
      if ((dac_p & dac_n) !== 7'b0) error("both sides of one bit switched");
      if (track === 1'b1 && (dac_p !== 7'b0 || dac_n !== 7'b0)) error("array switched while tracking");
      if (track === 1'b1 && comp_clk !== 1'b0) error("comparator clocked while tracking");
    end
  end

  always @(track, comp_clk, dac_p, dac_n, dout, eoc) if ($realtime > 1.0)
    if ((^{track, comp_clk, dac_p, dac_n, dout, eoc}) === 1'bx) begin
      unknown_outputs++;
      error($sformatf("unknown output: track %b comp_clk %b dac %b %b dout %b eoc %b", track, comp_clk,
                      dac_p, dac_n, dout, eoc));
    end

  task automatic check_reset_state(string when);
    if ({track, comp_clk, dac_p, dac_n, dout, eoc} !== '0)
      error($sformatf("%s: outputs %b %b %b %b %b %b, expected all 0", when, track, comp_clk,
                      dac_p, dac_n, dout, eoc));
  endtask

  // STEPS
  // Waits poll in small steps rather than fork a time-out, which older Icarus releases
  // do not survive.
  localparam real POLL = 0.05;

  task automatic wait_eoc(output bit seen, input real limit);
    realtime start = $realtime;
    int count = conversions;
    while (conversions == count && $realtime - start < limit) #(POLL);
    seen = conversions != count;
  endtask

  task automatic convert(int code);
    bit seen;
    @(negedge clk);
    vin = level(code);
    wait_eoc(seen, 2.0 * PERIOD);
    if (!seen) error("no eoc");
    else if (dout !== code[7:0]) error($sformatf("read %0d for code %0d", dout, code));
  endtask

  // pd falls after_fall ns after a falling clk edge. The next falling edge starts tracking,
  // ready follows one period later and the rising edge after ready samples.
  task automatic wake(real after_fall);
    realtime released, track_rise, first_sample, expected_track;
    bit seen;
    pd = 1'b1;
    vin = level(2);
    repeat (3) @(negedge clk);
    #(after_fall);
    check_reset_state("in power-down");
    vin = level(253);
    pd = 1'b0;
    released = $realtime;
    expected_track = released + PERIOD - after_fall;
    earliest_clock = expected_track + 1.5 * PERIOD;
    while (last_sample < released && $realtime - released < 4.0 * PERIOD) #(POLL);
    track_rise = last_track_rise;
    first_sample = last_sample;
    wait_eoc(seen, 2.0 * PERIOD);
    earliest_clock = 0.0;
    if (!seen) error("no first code");
    else begin
      if (track_rise - expected_track > SETTLE || expected_track - track_rise > SETTLE)
        error($sformatf("tracking started %0.2f ns after pd, expected %0.2f", track_rise - released,
                        expected_track - released));
      if (first_sample - (expected_track + 1.5 * PERIOD) > SETTLE ||
          expected_track + 1.5 * PERIOD - first_sample > SETTLE)
        error($sformatf("first sample %0.2f ns after pd, expected %0.2f", first_sample - released,
                        expected_track + 1.5 * PERIOD - released));
      if (dout !== 8'd253) error($sformatf("first code %0d, expected 253", dout));
      if (last_eoc - released > 350.0)
        error($sformatf("wake took %0.1f ns", last_eoc - released));
      $display("  pd %0.1f ns after a falling edge: first sample %0.1f ns, code out %0.1f ns after pd",
               after_fall, first_sample - released, last_eoc - released);
    end
  endtask

  // Every flop of the RTL takes a random state. States that an active reset cannot hold are
  // then cleared, as the level-sensitive reset of the kit flop would do.
  int seed;

  // The first draw after seeding and the low bits of $random are poorly spread.
  function automatic logic random_bit();
    return ($random(seed) >>> 16) & 1;
  endfunction

  `define SCRAMBLE(flop) flop.state = random_bit();
  `define CLEAR(flop) if (flop.RESET_B === 1'b0) flop.state = 1'b0;

  task automatic scramble_flops();
    `SCRAMBLE(dut.awake_flop) `SCRAMBLE(dut.ready_flop) `SCRAMBLE(dut.busy_flop)
    `SCRAMBLE(dut.valid_flop) `SCRAMBLE(dut.cycle[0].high_flop) `SCRAMBLE(dut.cycle[0].low_flop)
    `SCRAMBLE(dut.cycle[1].high_flop) `SCRAMBLE(dut.cycle[1].low_flop)
    `SCRAMBLE(dut.cycle[2].high_flop) `SCRAMBLE(dut.cycle[2].low_flop)
    `SCRAMBLE(dut.cycle[3].high_flop) `SCRAMBLE(dut.cycle[3].low_flop)
    `SCRAMBLE(dut.cycle[4].high_flop) `SCRAMBLE(dut.cycle[4].low_flop)
    `SCRAMBLE(dut.cycle[5].high_flop) `SCRAMBLE(dut.cycle[5].low_flop)
    `SCRAMBLE(dut.cycle[6].high_flop) `SCRAMBLE(dut.cycle[6].low_flop)
    `SCRAMBLE(dut.cycle[7].high_flop) `SCRAMBLE(dut.cycle[7].low_flop)
    `SCRAMBLE(dut.code[0].bit_flop) `SCRAMBLE(dut.code[1].bit_flop) `SCRAMBLE(dut.code[2].bit_flop)
    `SCRAMBLE(dut.code[3].bit_flop) `SCRAMBLE(dut.code[4].bit_flop) `SCRAMBLE(dut.code[5].bit_flop)
    `SCRAMBLE(dut.code[6].bit_flop) `SCRAMBLE(dut.code[7].bit_flop)
  endtask

  task automatic clear_held_resets();
    `CLEAR(dut.awake_flop) `CLEAR(dut.ready_flop) `CLEAR(dut.busy_flop) `CLEAR(dut.valid_flop)
    `CLEAR(dut.cycle[0].high_flop) `CLEAR(dut.cycle[0].low_flop) `CLEAR(dut.cycle[1].high_flop)
    `CLEAR(dut.cycle[1].low_flop) `CLEAR(dut.cycle[2].high_flop) `CLEAR(dut.cycle[2].low_flop)
    `CLEAR(dut.cycle[3].high_flop) `CLEAR(dut.cycle[3].low_flop) `CLEAR(dut.cycle[4].high_flop)
    `CLEAR(dut.cycle[4].low_flop) `CLEAR(dut.cycle[5].high_flop) `CLEAR(dut.cycle[5].low_flop)
    `CLEAR(dut.cycle[6].high_flop) `CLEAR(dut.cycle[6].low_flop) `CLEAR(dut.cycle[7].high_flop)
    `CLEAR(dut.cycle[7].low_flop) `CLEAR(dut.code[0].bit_flop) `CLEAR(dut.code[1].bit_flop)
    `CLEAR(dut.code[2].bit_flop) `CLEAR(dut.code[3].bit_flop) `CLEAR(dut.code[4].bit_flop)
    `CLEAR(dut.code[5].bit_flop) `CLEAR(dut.code[6].bit_flop) `CLEAR(dut.code[7].bit_flop)
  endtask

  task automatic scramble(int trial);
    realtime start, recovered;
    int good;
    bit seen;
    seed = trial;
    void'($random(seed));
    vin = level(37 + 23 * trial);
    @(negedge clk);
    #(PERIOD * (($random(seed) >>> 16) & 255) / 256.0);
    checking = 1'b0;
    scramble_flops();
    if (trial > 8) begin
      dut.busy_flop.state = 1'b1;
      dut.cycle[7].high_flop.state = 1'b0;
      dut.cycle[7].low_flop.state = 1'b0;
    end
    repeat (3) begin
      #(SETTLE);
      clear_held_resets();
    end
    start = $realtime;
    $display("  seed %0d: at %0.1f ns, busy %b, ready %b, cycles %b/%b, code %b", trial, start,
             dut.busy, dut.ready, dut.high, dut.low, dut.dout);
    good = 0;
    recovered = -1.0;
    while (good < 3 && $realtime - start < 8.0 * PERIOD) begin
      wait_eoc(seen, 2.0 * PERIOD);
      if (seen && $realtime - last_sample < PERIOD && dout === ideal_code(vin)) begin
        if (good == 0) recovered = last_sample;
        good++;
      end else good = 0;
    end
    checking = 1'b1;
    if (good < 3) error("no three correct conversions within 8 periods");
    else begin
      if (recovered - start > 4.0 * PERIOD)
        error($sformatf("recovered after %0.1f ns", recovered - start));
      $display("  seed %0d: correct conversions from %0.1f ns after the scramble", trial,
               recovered - start);
    end
    convert(200 - trial);
  endtask

  // CASES
  int codes[] = '{2, 253, 128, 127, 0, 255, 1, 254, 64, 191, 85, 170};

  initial begin
    bit seen;
    realtime sample;

    // pd rises just after time 0, so that its edge reaches flops that start unknown.
    begin_case("reset holds every output known and low");
    #0.1;
    pd = 1'b1;
    #0.9;
    check_reset_state("at 1 ns");
    repeat (3) @(posedge clk);
    #(PERIOD / 4);
    check_reset_state("after three periods");
    end_case();

    begin_case("first wake");
    wake(30.0);
    end_case();

    foreach (codes[i]) begin
      begin_case($sformatf("code %0d", codes[i]));
      convert(codes[i]);
      end_case();
    end

    begin_case("eoc and dout timing");
    @(negedge clk);
    vin = level(99);
    @(negedge track);
    sample = $realtime;
    if (eoc !== 1'b0) error("eoc still high at the sampling instant");
    #(SETTLE);
    if (comp_clk !== 1'b1) error("comparator not started at the sampling instant");
    wait_eoc(seen, PERIOD);
    #(SETTLE);
    if (!seen) error("no eoc");
    else begin
      if (track !== 1'b1) error("tracking not restarted with eoc");
      if (dac_p !== 7'b0 || dac_n !== 7'b0) error("array not returned with eoc");
      if (dout !== 8'd99) error($sformatf("code %0d, expected 99", dout));
      $display("  conversion %0.1f ns with decisions of %0.1f and %0.1f ns", last_eoc - sample,
               first_delay, later_delay);
    end
    @(negedge eoc);
    if ($realtime - sample - PERIOD > SETTLE) error("eoc did not fall at the next sample");
    end_case();

    for (int phase = 0; phase < 8; phase++) begin
      begin_case($sformatf("wake at %0.1f ns after a falling edge", 0.5 + 12.5 * phase));
      wake(0.5 + 12.5 * phase);
      end_case();
    end

    begin_case("wake just before a falling edge");
    wake(99.5);
    end_case();

    begin_case("power-down during a conversion");
    @(negedge clk);
    vin = level(140);
    @(negedge track);
    #(first_delay + 1.0);
    pd = 1'b1;
    #(SETTLE);
    check_reset_state("just after pd rose");
    #(2.0 * PERIOD);
    check_reset_state("in power-down");
    pd = 1'b0;
    wait_eoc(seen, 4.0 * PERIOD);
    if (!seen || dout !== 8'd140) error($sformatf("code %0d after power-down, expected 140", dout));
    repeat (2) convert(140);
    end_case();

    // A comparator too slow for one period: the edge inside the conversion must not sample.
    begin_case("edges during a slow conversion are ignored");
    first_delay = 60.0;
    later_delay = 8.0;
    conversion_limit = 2.0 * PERIOD;
    @(negedge clk);
    vin = level(77);
    @(negedge track);
    sample = $realtime;
    #(2.0 * PERIOD - 1.0);
    if (last_sample != sample) error("sampled during the conversion");
    if (eoc !== 1'b1 || dout !== 8'd77) error($sformatf("eoc %b, code %0d, expected 77", eoc, dout));
    if (last_eoc - sample < PERIOD) error("slow conversion ended early");
    vin = level(180);
    wait_eoc(seen, 3.0 * PERIOD);
    if (!seen || dout !== 8'd180) error($sformatf("next code %0d, expected 180", dout));
    first_delay = 8.0;
    later_delay = 2.5;
    conversion_limit = 75.0;
    @(posedge eoc);
    end_case();

    // Above seed 8 a conversion is also left pending, so that the bit-cycle flops keep
    // their random states.
    for (int trial = 1; trial <= 16; trial++) begin
      begin_case($sformatf("scrambled flops, seed %0d", trial));
      scramble(trial);
      end_case();
    end

    $display("conversions = %0d", conversions);
    foreach (misses[i]) $display("miss: %s", misses[i]);
    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("logic: %0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #200000.0;
    $display("FAIL watchdog at %0.1f ns in %s", $realtime, case_name);
    $display("logic: %0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
