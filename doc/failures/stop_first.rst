=====================================
Stop edges before the start in ctrl
=====================================

1 Failure
=========

A stop edge up to about 0.46 ns before the start edge (0.67 ns at the slow
corner) was read as a valid count of 0 with ovr low. In the delay mode with
swap = 1 and fall2 = 1, vin1 rising 0.3 ns before vin2 falls set stop_seen
at 1.02 ns and start_seen at 1.32 ns, so the window never opened. A
shoot-through therefore read as a short dead time.

The first version of the order logic then failed the logic bench on the RTL.
In pulse mode with vin1 high at arming, vin1 falling and rising again 0.1 ns
later (a stop 0.1 ns before the start) never ended its conversion ("done did
not rise"), and the next conversion read 0 with no charge window.

2 Cause
=======

The stop flop sampled armed, which arm_flop set from the raw start edge
after one clock-to-output delay, while the stop flop itself was clocked two
delay gates after the raw stop edge. Every stop whose delayed edge came after
armed had risen was taken as a stop after the start.

In the first version the order pair took the start edge 0.1 ns after the
fall and armed the stop flop, but the start output's 0.1 ns low pulse did not
pass the first delay gate. start_flop was never clocked, and the next stop
edge set stop_seen without start_seen.

3 Fix
=====

The raw comparator outputs are ordered by a cross-coupled pair of
sg13g2_nand3_1 before either delay chain. The start request passes one
sg13g2_buf_1 first, so edges too close to order are read as stop first. A
stop that wins the pair sets early_flop, which masks the stop flop. In the
delay mode early holds until the time-out, which sets ovr. In the other
modes start_flop clears it, and the next stop edge closes the window.

An output that is already high at arming is dropped by a level latch
(sg13g2_dllr_1) until it has fallen once, both at the pair and at the input
of its delay chain (sg13g2_and2_1), so a start that the pair takes always
reaches start_flop. Without the latches, a start output falling while the
stop output was still high from before arming would also have been read as a
stop first.

On revision 4438972 the logic bench reads 0 failures on the RTL and on the
synthesised netlist, with stops 0.1, 0.3 and 0.6 ns before the start in
every delay selection and in both pulse polarities. The start edge 0.1 ns
after the fall in pulse mode reaches the chain when the level latch
releases, 56 ps late with the bench's cell delays, so that pulse reads 12
instead of 13.
