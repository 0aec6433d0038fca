=================================================
Fine range end over full scale at the slow corner
=================================================

1 Failure
=========

At ss_cold, with the whole circuit and the core extracted, a 4.0 ns delay on
the fine range read 27 with ovr set (range_end, analog code 26.60, clean-clone
CI run of revision fa5d770), where the overrange code is 26. At tt it read 26
(26.12) and at ff_hot 25 (25.16). The plateau of vcap above vhold was 26.39
discharge periods, 0.79 LSB above the 25.6 LSB interval. The error terms of
the same run were +0.54 LSB from the window at the steering pair (84.7 ps
longer than the interval between the comparator outputs), +0.39 LSB of vcap
above vhold at the opening midpoint, and +0.13 LSB from the rounding point
(the first decision 0.92 ns after the sink switched, against 1.25 ns).

An earlier layout read 26 here (analog code 26.43) only because its reset
left vcap about 2.3 mV below vhold at ss_cold. Once the hold buffers were
redrawn for their phase margin, vhold settled from above and the count showed
these terms.

2 Cause
=======

A copy of range_end at each corner saved chg and ctrl's window nodes, and
split the window error at the chg pin (signoff sim of revision 356689e, copied
run folders, 4.0 ns fine).

=================================  =======  ========  ========
Share of window_skew_ps (ps)       tt       ss_cold   ff_hot
=================================  =======  ========  ========
delay gates                         +2.6     -17.7     -11.0
event flops                        -12.5     +11.8      -2.7
window gate and stop inverter      -35.5     -61.9     -26.0
core, chg pin to the pair          +99.3    +152.5     +70.6
window_skew_ps                     +53.9     +84.7     +30.9
=================================  =======  ========  ========

The core's share was the largest. The core_window bench (extracted core,
chg from a kit and3 with 10 fF) timed the inputs of the NOR pair from the
chg pin.

=================================  =======  ========  ========
Figure (ps)                        tt       ss_cold   ff_hot
=================================  =======  ========  ========
true input chgt, opening            135.2    252.4      84.1
complement chgf, opening            274.6    606.6     159.7
true input chgt, closing            123.2    226.1      80.5
complement chgf, closing            221.7    428.6     144.8
window_error_ps (pair less pin)      94.8    144.6      71.3
=================================  =======  ========  ========

The complement passes an always-on transmission gate, which was sized as an
inverter's delay with a light output. In the drawn core its output chgp
carries 42.1 fF, 21.2 fF of it to chg, against 2.4 fF on chgb. Through the
0.4/0.5 um gate that node rose with a long tail (10 to 90 percent in
1.2 ns at ss_cold), so chgf came 355 ps after chgt at the opening and 203 ps
after it at the closing. At the closing both gate edges of the pair wait for
chgf, and at the opening only one does, so the window at the pair grew by
about the closing lag. The gate is weakest at ss_cold, where both of its
devices are near threshold at mid-supply, so the error grew there most.
disp, the complement of the discharge start, carries 51.5 fF through the same
gate, and made the sink switch late at ss_cold (rounding point 0.92 ns).

3 Attempts
==========

Each gate size was first run with core_window at the three corners. The sizes
are for both devices of the gate, NMOS/PMOS.

===================  ==========================  ===========================
Gate (um)            window_error_ps, core only  gate_error_ps, and3 inputs
                     tt, ss_cold, ff_hot         to the pair, same order
===================  ==========================  ===========================
0.4/0.5 (before)     94.8, 144.6, 71.3           40.0, 58.7, 35.8
1.2/1.5              37.0, 57.6, 27.7            -25.0, -36.1, -11.5
2.0/2.5              17.1, 25.2, 13.3            -47.9, -72.6, -27.0
3.2/4.0              4.2, 2.9, 3.9               -64.1, -100.0, -37.2
===================  ==========================  ===========================

The 3.2/4.0 um gate makes the core alone exact, but it loads chg with chgp's
wiring and slows the window gate's rising output, so the window at the pair is
100 ps shorter than the window at the and3's inputs at ss_cold. The whole path
from ctrl's window gate to the pair is what the count sees, so the 2.0/2.5 and
3.2/4.0 um gates were not run in the whole circuit.

1. The 1.2/1.5 um gate for chg alone. range_end at ss_cold read 26 (analog
   code 25.92, window_skew_ps -17.9) and delay_2ns 13 (13.03), with the
   rounding point unchanged at 0.92 ns (signoff sim in a worktree of
   revision 356689e).
2. The 1.2/1.5 um gate for chg and dis. This is kept. The following table
   gives its figures (signoff sim in a worktree of revision 356689e).

===========================  ======================  ======================  ======================
Figure                       tt                      ss_cold                 ff_hot
===========================  ======================  ======================  ======================
range_end, fine              26 (25.61)              26 (25.79)              25 (24.84)
window_skew_ps, range_end    -16.7                   -24.7                   -19.2
rounding_ns                  1.73                    1.15                    1.99
delay_2ns                    12 (12.47), -0.67 LSB   13 (12.91), +0.42 LSB   12 (12.23), -0.63 LSB
window_skew_ps, delay_2ns    -16.9                   -14.9                   -2.6
===========================  ======================  ======================  ======================

The counts are given with their analog codes.

4 Fix
=====

Both transmission gates are 1.2/1.5 um, three times the earlier size. The
window at the pair now keeps the interval of the comparator outputs within
25 ps at every corner in delay_2ns and range_end. That is a sum of shares
that each exceed the 30 ps budget. The copy of range_end, rerun on revision
6096599, splits it as follows.

=================================  =======  ========  ========
Share of window_skew_ps (ps)       tt       ss_cold   ff_hot
=================================  =======  ========  ========
delay gates                         +2.6     -17.6     -10.9
event flops                        -12.5     +11.7      -2.8
window gate and stop inverter      -40.4     -72.7     -30.9
core, chg pin to the pair          +33.6     +53.9     +25.4
window_skew_ps                     -16.7     -24.7     -19.2
=================================  =======  ========  ========

At ss_cold chgf now comes 127 ps after chgt at the opening and 74 ps after
it at the closing, against 355 and 203 ps before (the same copies, nodes
saved). The wider gates load chg more, so ctrl's window gate share grew by 5
to 11 ps.
Each share within the budget needs a window gate with balanced edges into
short chg wiring, which is left to the core's redraw for timing (pending list,
window_skew). core_conv, the core alone, now reads a gain error of +1.24,
+1.21 and -0.20 percent at tt, ss_cold and ff_hot, since it stretches a 2 ns
window by 33.9, 57.5 and 24.7 ps (pending list, steering_gain). The core alone closes its window 58 ps late at ss_cold
(core_window), which takes up ctrl's window gate, whose rising output into
chg's 56 fF is slower than its falling one. The discharge start's gate brings
the sink 0.23 ns earlier at ss_cold, so the first decision comes 1.15 ns after
it; at tt and ff_hot the interval grew by 0.10 and 0.05 ns, and the rounding
point stays on the pending list. The drawn wiring of the gates' nets is
unchanged (chgp 42.4 fF, disp 52.0 fF), and the core grew from 46,267 to
46,413 um2.

5 Results
=========

The clean-clone CI run of revision 82c7934 gave every figure of the table in
Section 3 again, and the rows as follows.

=====================  =================  ======  =======  ======
Row                    Limit              tt      ss_cold  ff_hot
=====================  =================  ======  =======  ======
range_end, fine        no ovr             26      26       25
range_end, coarse      no ovr             32      32       32
delay_2ns              within 2 LSB       -0.67   +0.42    -0.63
pulse_2ns              within 3 LSB       +0.14   +2.51    +0.07
delay_fall             within 2 LSB       +0.89   +2.14    +0.16
rise_1ns               within 3 LSB       +1.50   +1.35    +1.53
function               at most 3 LSB      1.52    2.34     1.52
hold_stability (deg)   at least 60        68.57   73.59    63.94
=====================  =================  ======  =======  ======

Against the clean-clone CI run of revision fa5d770, delay_fall at ss_cold
fell from +3.14 to +2.14 LSB and still misses, by 0.14 LSB (pending list).
cmp_pair_mismatch, a deck of the comparator pair alone, read 139.1 ps in both
runs. In pulse_20ns, whose two edges pass one comparator in opposite
directions, the window is 46.8, 38.4 and 19.9 ps shorter than the interval of
the comparator outputs, -0.04 LSB of the coarse range at most.

The extraction numbers the core's devices in another order than before, so
the fixed-seed mismatch samples draw other values for each device. The
ratio_mismatch row read fine 0.61 % and coarse 0.82 % (0.40 and 0.59 % at
revision fa5d770), and core_ratio_mismatch 0.58 and 0.60 % (0.53 % at worst
before), all within 1 %. The current mirrors are unchanged, and the nominal
fine ratio moved from 16.040 to 16.034.
