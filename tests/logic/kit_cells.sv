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

module sg13g2_buf_1 (output X, input A);
  assign #(0.090, 0.091) X = A;
endmodule

// A input arcs on every input, so the cross-coupled pair stays symmetric
module sg13g2_nand3_1 (output Y, input A, input B, input C);
  assign #(0.057, 0.083) Y = ~(A & B & C);
endmodule

// A input arcs on both inputs, as the kept-cell delays of the gate netlist
module sg13g2_and2_1 (output X, input A, input B);
  assign #(0.106, 0.096) X = A & B;
endmodule

module sg13g2_nor2_1 (output Y, input A, input B);
  assign #(0.079, 0.059) Y = ~(A | B);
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

// Latch transparent while GATE_N is low, reset while RESET_B is low.
module sg13g2_dllr_1 (output Q, output Q_N, input D, input GATE_N, input RESET_B);
  logic state;

  always @(D or GATE_N or RESET_B)
    if (!RESET_B)     state <= 1'b0;
    else if (!GATE_N) state <= D;

  assign #(0.271, 0.117) Q   = state;
  assign #(0.156, 0.312) Q_N = ~state;
endmodule
