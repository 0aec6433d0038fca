// =============================================================================
// kept_cells_sdf.sv                    kept-cell delays on the gate netlist
// =============================================================================

`timescale 1ns/10fs

module kept_cells_sdf;
  initial $sdf_annotate(`KEPT_CELLS_SDF, ctrl_tb.dut);
endmodule
