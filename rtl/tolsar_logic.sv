// Asynchronous SAR control of the tolsar converter on sg13g2_stdcell.
module tolsar_logic (input clk, pd, comp_p, comp_n, output track, comp_clk, output [6:0] dac_p, dac_n,
                     output [7:0] dout, output eoc);

  wire clk_n = ~clk;
  wire pd_n = ~pd;

  // WAKE SEQUENCE
  wire awake, ready;

  tolsar_logic_flop awake_flop (.CLK(clk_n), .D(pd_n), .RESET_B(pd_n), .Q(awake), .Q_N());
  tolsar_logic_flop ready_flop (.CLK(clk_n), .D(awake), .RESET_B(pd_n), .Q(ready), .Q_N());

  // SAMPLING
  // Edges that arrive while busy is set load a 1 into a 1, so they are ignored.
  wire busy, busy_n, finish;
  wire busy_clear_n = ~(pd | finish);

  tolsar_logic_flop busy_flop (.CLK(clk), .D(ready), .RESET_B(busy_clear_n), .Q(busy), .Q_N(busy_n));

  assign track = awake & busy_n;

  // BIT CYCLES
  // Cycle i takes the first comparator edge after cycle i-1 has decided. The D gate of each flop
  // reads the complement outputs of the cycle before, so one gate per flop suffices. No state
  // locks up: while busy is set, the first undecided cycle always takes the next edge.
  wire [7:0] high, low, high_n, low_n;

  for (genvar i = 0; i < 8; i++) begin : cycle
    wire waiting;

    if (i == 0) begin : first
      assign waiting = busy_n;
    end else begin : later
      assign waiting = high_n[i-1] & low_n[i-1];
    end

    tolsar_logic_flop high_flop (.CLK(comp_p), .D(~(low[i] | waiting)), .RESET_B(busy),
                                 .Q(high[i]), .Q_N(high_n[i]));
    tolsar_logic_flop low_flop (.CLK(comp_n), .D(~(high[i] | waiting)), .RESET_B(busy),
                                .Q(low[i]), .Q_N(low_n[i]));

    if (i < 7) begin : drive
      assign dac_p[6-i] = high[i];
      assign dac_n[6-i] = low[i];
    end
  end

  wire done = ~(high_n[7] & low_n[7]);

  // COMPARATOR CLOCK
  // The clock falls a delay-line time after a decision and rises the same time after the outputs
  // have returned to 0, which gives the array that time twice to settle. The outputs themselves
  // must not stop the clock at once: that cuts their pulse below what the delay cells pass, and
  // the line then swallows it. RTL delays do not synthesise, so the line is kit cells.
  wire valid = comp_p | comp_n;
  wire [1:0] valid_delayed;

  sg13g2_dlygate4sd3_1 settle_delay_0 (.A(valid), .X(valid_delayed[0]));
  sg13g2_dlygate4sd3_1 settle_delay_1 (.A(valid_delayed[0]), .X(valid_delayed[1]));

  assign comp_clk = ~(busy_n | done | valid_delayed[1]);

  // OUTPUT REGISTER
  // finish lags done by a delay cell so that the last decision is set up in the register
  // before it clocks, and it clears busy only after the code is taken.
  wire code_valid;

  sg13g2_dlygate4sd3_1 finish_delay (.A(done), .X(finish));

  for (genvar i = 0; i < 8; i++) begin : code
    tolsar_logic_flop bit_flop (.CLK(finish), .D(high[i]), .RESET_B(pd_n), .Q(dout[7-i]), .Q_N());
  end

  tolsar_logic_flop valid_flop (.CLK(finish), .D(ready), .RESET_B(pd_n), .Q(code_valid), .Q_N());

  assign eoc = code_valid & busy_n;

endmodule

// Rising-edge flop with active-low reset and both outputs. Its ports are named as those of
// sg13g2_dfrbp_1, which synthesis puts in its place, so that Q_N costs no inverter.
module tolsar_logic_flop (input CLK, D, RESET_B, output Q, Q_N);

  logic state;

  always_ff @(posedge CLK or negedge RESET_B)
    if (!RESET_B) state <= 1'b0;
    else state <= D;

  assign Q = state;
  assign Q_N = ~state;

endmodule
