=====================================================
Failure note: reference ladder settling at high vdrv
=====================================================

1 Failure
=========

The taps of the rhigh ladder in inmux must be within 1 mV of their final
values when ready is asserted, 110 ns after en rises. At slow transistors and
-40 C with the ladder on wcs rhigh, the inmux testbench reads the last tap
(r50) into its 1 mV band at the following times after ena.

=========================================  ===========  ===========
Condition                                  vdrv (V)     settle_ns
=========================================  ===========  ===========
ss_cold, vdd 1.08 V                        1.08         109.6
ss, -40 C, vdd 1.32 V                      1.32         111.8
ss_cold, vdd 1.08 V                        1.32         112.9
=========================================  ===========  ===========

At the sign-off corner the ladder has 0.4 ns to spare, and with vdrv at the
top of its range it is 1.8 to 2.9 ns late.

2 Cause
=======

Late in the step every tap settles with the slowest time constant of the
ladder and its decoupling, about 17 ns at ss_cold. The time to reach a 1 mV
band grows with the logarithm of the tap's final value, so raising vdrv from
1.08 V to 1.32 V adds ln(1.32 / 1.08) of a time constant, about 3.5 ns. This
matches the measured 3.3 ns. The decoupling was sized for about 100 ns at
1.08 V, so the ladder cannot hold the 1 mV band at ready over the whole vdrv
range.

3 Fix
=====

The fix is not yet simulated. Four more clocks of wake timer (10 ns) would
move ready to about 120 ns after en, the wake time budgeted against the
150 ns limit in Pyrtic architecture, Section 4. It would also cover the
extracted core's own wake of 115 ns at ss_cold (core_wake on the layout). A faster ladder
(about 10 percent less tap decoupling, or shorter units) would also meet the
band, at the cost of more comparator kickback on the taps or more ladder
current.
