// =============================================================================
// kit_cells.sv                         timed models of kit cells in ctrl
// =============================================================================
// Delays are the typical Liberty values of sg13g2_stdcell (1.2 V, 25 C) at a
// 0.1 ns input slew and a light load, rounded to 1 ps.

`timescale 1ns/10fs

module sg13g2_dlygate4sd3_1 (output X, input A);
  assign #(0.464, 0.480) X = A;
endmodule

module sg13g2_inv_1 (output Y, input A);
  assign #(0.040, 0.040) Y = ~A;
endmodule

module sg13g2_and3_1 (output X, input A, input B, input C);
  assign #(0.170, 0.150) X = A & B & C;
endmodule

// Flop with setup check: D moving within the setup time drives Q to X.
module sg13g2_dfrbp_1 (output Q, output Q_N, input CLK, input D, input RESET_B);
  localparam real SETUP = 0.186;

  logic state;
  realtime d_changed;

  initial d_changed = -1.0;
  always @(D) d_changed = $realtime;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      state <= 1'b0;
    else if ($realtime - d_changed < SETUP)
      state <= 1'bx;
    else
      state <= D;

  assign #(0.287, 0.262) Q   = state;
  assign #(0.256, 0.276) Q_N = ~state;
endmodule

// Latch-based clock gate, transparent while CLK is low.
module sg13g2_lgcp_1 (output GCLK, input CLK, input GATE);
  logic enable;

  always @(CLK or GATE)
    if (!CLK) enable <= GATE;

  assign #(0.175, 0.154) GCLK = CLK & enable;
endmodule
