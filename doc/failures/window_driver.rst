======================================
Charge window shortened by its driver
======================================

1 Failure
=========

The window at the steering pair was shorter than the interval between the
comparator outputs by 76, 122 and 184 ps at ff_hot, tt and ss_cold
(window_skew_ps of delay_2ns), against a window-forming budget of 30 ps that
includes ctrl. On the core alone (core_conv, 2 ns window) the loss from the
chg pin to the steering midpoint was 15, 22 and 38 ps.

2 Cause
=======

The cross-coupled NOR pair took chgd, two inverters after the pin, on the
charge side and chgb, one inverter after the pin, on the idle side. The pair
opens on the rising edge of chgd and closes on the rising edge of chgb, so
the opening trailed the closing by the falling delay of the first inverter.
The NAND pair of the discharge sink had the same asymmetry.

3 Fix
=====

Each pair now takes complementary inputs of equal delay. The true input
passes two inverters, and the complement passes an always-on transmission
gate and one inverter. The transmission gate was sized for equal delays at
every corner, as the following table of window_loss_ps (chg pin window less
the window at the steering midpoint, core_conv, fine range) shows.

=====================  ======  ========  ========
Gate NMOS / PMOS (um)  tt      ss_cold   ff_hot
=====================  ======  ========  ========
0.74 / 1.12             12.1     22.3       6.4
0.5 / 0.5                5.3      7.2      -0.3
0.4 / 0.5                1.7      1.3      -2.8
0.4 / 0.4                0.3      0.2      -3.4
0.3 / 0.3               -6.3    -10.1      -7.6
=====================  ======  ========  ========

The 0.4 um by 0.5 um gate was kept, for both the NOR and the NAND pair. The
make-before-break order is unchanged, so the steered current never stops.
core_conv takes the closing edges only after the pin's falling edge, so a
glitch at the opening cannot stand in for them.

4 Results
=========

The following table gives the window figures of the repaired core. The
discharge start (dis_delay_ps) runs from the dis pin to the midpoint of the
NMOS steering pair and sets the rounding point of the count.

=========================================  ======  ========  ========
Figure                                     tt      ss_cold   ff_hot
=========================================  ======  ========  ========
window_loss_ps, fine, first core            21.6      38.4      15.4
window_loss_ps, fine                         1.7       1.3      -2.8
window_loss_ps, coarse                       2.3       1.4      -2.0
open_delay_ps (chg pin to midpoint)        221.3     334.4     161.4
close_delay_ps (chg pin to midpoint)       219.6     333.2     164.1
dis_delay_ps, first core                    98.1     153.4      70.8
dis_delay_ps                               141.4     233.9      99.4
=========================================  ======  ========  ========

The discharge now starts 29 to 80 ps later after the dis pin than on the
first core, because the complement that opens the sink passes the
transmission gate. The rounding point (discharge start to the first
decision, 1.25 ns within 60 ps) moves by the same amount unless the
comparator clock path is matched to it.

The transmission gate is driven by the chg pin itself, so its delay depends
on the cell that drives the pin. core_conv drives chg through a kit inverter,
and ctrl drives it through sg13g2_and3_1. With chg driven through
sg13g2_and3_1 instead, window_loss_ps is 0.2, 2.0 and 0.8 ps at tt, ss_cold
and ff_hot.

The whole-circuit figure is window_skew_ps of delay_2ns, which also contains
the paths in ctrl from start_evt and stop_evt to the chg pin. At ss_cold it
moved from -184 ps to -165 ps, and delay_2ns read 12 (error_lsb -0.8) with
wake_ns 110. A copy of that run that also timed the chg pin split the
figure into +5.9 ps from the chg pin to the steering midpoint and -170.9 ps
from the comparator outputs to the chg pin. The remaining error lies in ctrl
and is still outside the 30 ps window-forming budget.
