=====================================
Gate-level bench on the kit's models
=====================================

1 Failure
=========

The logic bench was run on 1_2_yosys.v, the flow's synthesised netlist,
with the kit's sg13g2_stdcell Verilog models. Icarus did not compile the
models ("sorry: ifnone with an edge-sensitive path is not supported"). With
those default paths dropped, the run read 36 failures: 34 charge windows
that differed from the model, the slowest eod decision not exercised, and
the late eod case off its timing. Its reset test read no unknown output.

2 Cause
=======

Every path in the kit's models has zero delay. The bench's reference model
takes its window from the event chain of the timed models in
tests/logic/kit_cells.sv, whose stop path is 20 ps longer than the start
path, and its eod sampling from the clock gate's 0.175 ns. At zero delay
each window was 20 ps short against a tolerance of 2 ps, and eod_clk came
0.175 ns early.

With the delays of kit_cells.sv annotated on the kept instances, the kit's
timescale of 1ns/10ps still rounded them to 10 ps (0.464 ns to 0.46 ns),
and the run read 4 failures.

3 Fix
=====

tools/kit_models.py copies the kit's models into the build with the ifnone
paths dropped and the timescale set to 1ns/10fs, as in the bench. The
conditional paths of the same arcs stay, and every path still has zero
delay. tests/logic/kept_cells.sdf gives the kept instances the delays of
kit_cells.sv, and the gate-level run compiles with -gspecify and annotates
it. Every other cell keeps zero delay. On revision 8a8abf9 the run read 0
failures and 0 unknown outputs. A missing or unreadable SDF file makes Icarus print an SDF
warning, which fails the bench.
