=============================================
Four-conversion run beyond its time-out
=============================================

1 Failure
=========

The modes bench simulates 460 ns: the wake, then rise, fall, pulse and
delay conversions with their re-arm waits. With the drawn core simulated
from its extracted layout it took 56 minutes at ff_hot and did not finish
in 60 minutes at tt and ss_cold in the sign-off run of revision c55292d
(eight runs at once), against a time-out of 30 minutes. Run alone on one
thread at tt, the same deck took 2,417 s.

2 Cause
=======

The time went into timepoints. A copy of the deck that reported ngspice's
counters every 10 ns at tt took 48,637 timepoints and 137,714 Newton
iterations for 460 ns, about 106 timepoints per ns. Device evaluation takes
nine tenths of the CPU time in every run, at about 15 ms an iteration. The
cost was spread evenly over the run, as the following table gives
(timepoints of the extracted core).

=========================================  =========  =========  ==========
part of the run at tt                      extracted  schematic  timepoints
=========================================  =========  =========  ==========
wake, 0 to 110 ns                          402 s      397 s      8,998
rise conversion and re-arm, to 200 ns      407 s      374 s      9,416
fall conversion and re-arm, to 290 ns      463 s      464 s      9,585
pulse conversion and re-arm, to 390 ns     582 s      574 s      12,168
delay conversion, to 450 ns                336 s      334 s      7,469
=========================================  =========  =========  ==========

The schematic core costs as much as the extracted one, so its wiring is
not the cause. The pulse end and the delayed vin2 edge came from two
bench_delay elements, each a lossless transmission line of 2 ns. ngspice's
line sets a breakpoint one delay later whenever the slope at either of its
ends changes by more than its own value plus 1 V/s, and these tolerances
cannot be set from the netlist. The bench flip-flops that feed the lines
are never quite still: q4 moves by 0.15 nV with slopes of up to 13 V/s
while it is low (ss_cold, 20 to 100 ns), so the lines kept setting
breakpoints. In the first 30 ns at tt the timepoints cluster at the clock
edges, 2 ns after each of them and again 4 and 6 ns after the falling
ones.

==================================================  ==========  =====  ========
first 30 ns at tt                                   timepoints  CPU    max step
==================================================  ==========  =====  ========
deck as it was                                      2,438       115 s  100 ps
maximum step raised to 1 ns                         2,511       113 s  1 ns
lines replaced by controlled sources                743         48 s   100 ps
also the bench's B-sources and ramps held constant  740         57 s   100 ps
==================================================  ==========  =====  ========

The smooth B-sources and the ramps cost nothing measurable, and the 100 ps
maximum step is not what limits the steps.

3 Fix
=====

The bench no longer uses bench_delay. The pulse end and the vin2 edge now
come from a node slewed at vdd / (2 td) and a smooth threshold at
mid-rail, so the delayed edge follows the step by td. The true times are
read at the pins as before, and at tt the pulse is now 1.98 ns wide and the
delay 1.99 ns, against 2.00 and 1.99 ns.
The run also stops as done falls after the fourth ready, at 449 ns at tt,
through stop conditions in the control block. A first version that marked
that point with a kit flip-flop on done made the operating point fail at
ss_cold, so no element was added to the circuit.

At tt the bench now takes 11,459 timepoints and 52,949 Newton iterations,
and 770 s of transient CPU. Against the old deck, run alone at tt as a
copy of revision 4a03b13, it reads the same four codes (8, 8, 13 and 14),
reset offsets within 0.12 mV and max_abs_error_lsb 1.54 against 1.56.

The following table gives the time of each run of
``signoff sim signoff/pyrtic.toml modes --corner CORNER --samples 0 -j 1``
on the extracted core, one run at a time on one thread, with the machine
shared with other work. The old deck's sign-off run had eight runs at once.

=========  ===============  ================  ========  =================
corner     old deck, alone  old deck, eight   new deck  max_abs_error_lsb
=========  ===============  ================  ========  =================
tt         2,417 s          over 60 min       862 s     1.54
ss_cold    not run          over 60 min       778 s     2.47
ff_hot     not run          56 min, 1.57 LSB  854 s     1.57
=========  ===============  ================  ========  =================

At ss_cold the rise and fall windows leave gidl below mid-rail, and the
reset offsets of those two conversions were taken at the third
conversion's gidl edge (12.3 and -9.1 mV). They are now read at the charge
gate's edge alone (-0.30 and 1.65 mV).

bench_delay still serves delay_2ns, pulse_20ns, power, lead and
range_step, which pay the same cost.
