// Asynchronous SAR control of the tolsar converter on sg13g2_stdcell.
module tolsar_logic (input clk, pd, comp_p, comp_n, output track, comp_clk, output [6:0] decided, dac_n,
                     output [7:0] dout, output eoc);

  // Signals that open latches, clear state or time the sampler are single kit gates, because a
  // function that synthesis splits over several gates can glitch.
  wire clk_n = ~clk;
  wire pd_n = ~pd;

  // WAKE SEQUENCE
  // pd is released on a falling clk edge, where tracking starts, and the first sample is armed one
  // period later.
  wire awake, ready;

  sg13g2_dfrbpq_1 awake_flop (.CLK(clk_n), .D(pd_n), .RESET_B(pd_n), .Q(awake));
  sg13g2_dfrbpq_1 ready_flop (.CLK(clk_n), .D(awake), .RESET_B(pd_n), .Q(ready));

  // SAMPLING
  // The sampler opens on clk itself, not on busy, so no clock-to-output delay comes before the hold.
  // Edges that arrive while busy is set load a 1 into a 1, so they are ignored. The comparator
  // starts a delay cell after busy, once the sampler is open.
  wire busy, busy_clear_n, busy_late, busy_late_n, finish, track_request;

  sg13g2_nor2_1 busy_clear_gate (.A(pd), .B(finish), .Y(busy_clear_n));
  sg13g2_dfrbpq_1 busy_flop (.CLK(clk), .D(ready), .RESET_B(busy_clear_n), .Q(busy));
  sg13g2_dlygate4sd3_1 busy_delay (.A(busy), .X(busy_late));
  sg13g2_inv_1 busy_late_inverter (.A(busy_late), .Y(busy_late_n));

  sg13g2_a21oi_1 hold_gate (.A1(clk), .A2(ready), .B1(busy), .Y(track_request));
  sg13g2_and2_1 track_gate (.A(track_request), .B(awake), .X(track));

  // DECISIONS
  // One rising edge of valid is one decision. It shifts a 1 into the sequencer a delay cell later,
  // when the data latch of the bit holds the decision, and that one value sets the plates of the
  // bit, so exactly one plate moves even when both comparator outputs rise.
  wire valid, valid_n, decide;
  wire [7:0] step;
  wire [6:0] step_n;

  sg13g2_nor2_1 valid_gate (.A(comp_p), .B(comp_n), .Y(valid_n));
  sg13g2_inv_1 valid_inverter (.A(valid_n), .Y(valid));
  sg13g2_dlygate4sd3_1 decide_delay (.A(valid), .X(decide));

  for (genvar i = 0; i < 8; i++) begin : sequencer
    wire previous = (i == 0) ? busy : step[i-1];

    if (i < 7) begin : both
      sg13g2_dfrbp_1 step_flop (.CLK(decide), .D(previous), .RESET_B(busy_late), .Q(step[i]),
                                .Q_N(step_n[i]));
    end else begin : last
      sg13g2_dfrbpq_1 step_flop (.CLK(decide), .D(previous), .RESET_B(busy_late), .Q(step[i]));
    end
  end

  // DATA LATCHES
  // Latch i is open while valid is high in cycle i. It also opens for the reset of decision i-1,
  // which leaves it a stale value, but its plates follow it only once step i is set. The latches
  // hold the code between conversions, which is dout, and clear in power-down.
  wire [7:0] data;

  for (genvar i = 0; i < 8; i++) begin : bit_cycle
    wire enable;

    if (i == 0) begin : first
      sg13g2_nor2_1 enable_gate (.A(valid_n), .B(step[0]), .Y(enable));
    end else begin : later
      sg13g2_nor3_1 enable_gate (.A(valid_n), .B(step_n[i-1]), .C(step[i]), .Y(enable));
    end

    sg13g2_dlhrq_1 data_latch (.D(comp_p), .GATE(enable), .RESET_B(pd_n), .Q(data[i]));

    assign dout[7-i] = data[i];

    // The positive plate's driver in the array takes data and decided itself.
    if (i < 7) begin : plates
      assign decided[6-i] = step[i];
      sg13g2_nor2_1 negative_gate (.A(step_n[i]), .B(data[i]), .Y(dac_n[6-i]));
    end
  end

  // COMPARATOR CLOCK
  // The comparator resets three delay cells after a decision and restarts three delay cells after
  // its outputs have returned to 0, which leaves the array about five delay cells to settle. RTL
  // delays do not synthesise, so the delays are kit cells.
  wire [1:0] settle;

  sg13g2_dlygate4sd3_1 settle_delay_0 (.A(decide), .X(settle[0]));
  sg13g2_dlygate4sd3_1 settle_delay_1 (.A(settle[0]), .X(settle[1]));
  sg13g2_nor3_1 comparator_clock_gate (.A(busy_late_n), .B(step[7]), .C(settle[1]), .Y(comp_clk));

  // END OF CONVERSION
  // finish lags the last step by a delay cell, which is the setup of dout before eoc.
  wire code_valid;

  sg13g2_dlygate4sd3_1 finish_delay (.A(step[7]), .X(finish));
  sg13g2_dlhrq_1 code_latch (.D(ready), .GATE(step[7]), .RESET_B(pd_n), .Q(code_valid));
  sg13g2_nor2b_1 eoc_gate (.A(busy), .B_N(code_valid), .Y(eoc));

endmodule
