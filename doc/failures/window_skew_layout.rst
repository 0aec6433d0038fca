==========================================
Charge window lengthened by the drawn core
==========================================

1 Failure
=========

On the extracted core the window at the steering pair was longer than the
interval between the comparator outputs by 54.3, 136.1 and 39.8 ps at tt,
ss_cold and ff_hot (window_skew_ps of delay_2ns), against a window-forming
budget of 30 ps. The core's schematic stays within 3 ps of its chg pin
(core_conv).

The core_window testbench holds the extracted core alone. chg is formed as in
ctrl, by sg13g2_and3_1 from a start and an inverted stop edge, with 10 fF of
estimated wire. It reads the window at the steering midpoints against the
window at the chg pin (window_error_ps). The following table gives its
figures for the layout that failed.

================================  ======  ========  ========
Figure                            tt      ss_cold   ff_hot
================================  ======  ========  ========
window_error_ps                    90.9     163.5      62.8
open_delay_ps (pin to midpoint)   563.4     938.3     385.9
close_delay_ps                    654.3    1101.8     448.7
================================  ======  ========  ========

2 Cause
=======

The layout script joined every net with tracks in more than one channel on a
Metal4 spine left of the rows. chg, chgp, gchg and gidl were such nets. Their
tracks ran 25 to 30 um from the pins to the spines, and the spines of chgp,
chg and disp lay side by side over 67 um, as did those of gidl and gchg. The
NMOS of chg's transmission gate sat in the nmos row, 45 um below the driver
cells. The following table gives the wiring capacitance of the driver nets
in the extracted netlist, with the largest coupling of each.

=======  ====================  ===================
Net      Before (fF)           After (fF)
=======  ====================  ===================
chg      43.7, 20.5 to chgp    4.5, 2.7 to chgp
chgb     2.4                   2.0
chgt     3.0                   2.9
chgp     40.2, 20.5 to chg     4.8, 2.7 to chg
chgf     3.3                   2.9
gchg     40.2, 18.4 to gidl    9.6, 1.6 to gidl
gidl     40.1, 18.4 to gchg    8.7, 1.6 to gchg
=======  ====================  ===================

At the opening the true input (chgt) turns gchg down first, and gidl rises
only after gchg has fallen. At the closing the complement (chgf) turns gidl
down first. The window at the midpoints therefore grows by the delay of the
complement path less that of the true path. The complement passes the
transmission gate, whose output chgp carried about 20 fF besides its
coupling to chg, against 2.4 fF on chgb. At tt chgf fell 115 ps after chgt
rose. The slow NOR edges into 40 fF of gate wiring added the rest. Each
femtofarad on chgp moves the window by about 9 ps at tt, so chgp must stay
as light as chgb.

3 Fix
=====

The transmission gate now sits directly below the driver cells. Its NMOS has
a row of its own, and its PMOS a row mirrored at its x axis between the NMOS
and the cells, so both bring chg and chgp into one channel. The A inputs of
xchb and xchf leave downward into the channel below the cells. chg, chgp,
gchg and gidl join their tracks on a Metal4 jumper at their leftmost pin
instead of on the spines. The devices and sizes of both drivers are
unchanged, and the dis drivers keep their rows. DRC stays clean, LVS
matches, and the core grows from 32,611 to 33,033 um2.

A first step drew only the jumpers and the NMOS row, with the PMOS of the
gate left in the gates row. chgp then carried 3.8 fF besides its coupling to
chg, and window_error_ps read 15.1, 27.2 and 12.0 ps (core_window with 60 ns
from enable to the reset's release).

4 Results
=========

The following table gives the core_window figures of the repaired core.
vhold_dip_mv is the largest excursion of vhold from its level at the reset's
release, from the window's opening to the end of the run.

================================  ======  ========  ========
Figure                            tt      ss_cold   ff_hot
================================  ======  ========  ========
window_error_ps                     3.7       6.1       4.3
open_delay_ps                     276.2     447.6     192.6
close_delay_ps                    279.9     453.7     196.9
vhold_dip_mv                       2.52      1.56      2.29
vhold_dip_mv, failed layout        6.21      3.56      7.52
================================  ======  ========  ========

The make-before-break order is kept at both edges. gidl's coupling into
phold, the bias of vhold's buffer, fell from 4.3 to 0.7 fF.

The following table gives delay_2ns on the repaired core (revision 1a9ba52).

================  =======  ========  ========
Figure            tt       ss_cold   ff_hot
================  =======  ========  ========
window_skew_ps    -33.4    -19.2      -5.7
error_lsb         0.2      1.2        0.2
count             13       14         13
reset_offset_mv   -0.28    0.29       0.79
vhold_drift_mv    3.73     3.41       3.29
rounding_ns       0.327    2.085      0.623
================  =======  ========  ========

At tt the window is still 3.4 ps outside the budget, and the rest of the
error lies in ctrl. A copy of delay_2ns that also timed the chg pin and the
window flops' nodes split the figure as the following table shows. The core's
share runs from the chg pin to the steering midpoints, and the delay gates'
share from the comparator outputs to the flops' clock pins.

=====================  ==========  ========  ===============  ========  ========
Share (ps)             tt, before  tt        ss_cold, before  ss_cold   ff_hot
=====================  ==========  ========  ===============  ========  ========
core                   +105.0       -0.2     +189.6           +16.8      +3.8
window gate (and3)      -59.3      -39.9      -89.0           -61.2     -31.7
stop inverter           +28.4      +28.3      +49.1           +47.3     +19.9
event flops              -2.0       -5.2       -2.1           -11.0      +9.1
delay gates             -17.8      -16.4      -11.5           -11.0      -6.8
window_skew_ps          +54.3      -33.4     +136.1           -19.2      -5.7
=====================  ==========  ========  ===============  ========  ========

ctrl's share is -33.2, -35.9 and -9.5 ps at tt, ss_cold and ff_hot. The
window gate's rising output trails its falling one by more than the stop
inverter's delay. The lighter chg load shortened that lag by 19 ps at tt. At
ss_cold the core's share in the whole circuit (+16.8 ps) is larger than
core_window's 6.1 ps, and the cause was not isolated.

In the same whole-circuit runs the failed layout read reset_offset_mv 2.61
and 3.41 and vhold_drift_mv 2.44 and 2.04 at tt and ss_cold, with rounding_ns
0.275 and 2.000. The drift is read at the clock edges. It is now set by a
rise of vhold of up to 4.2 mV while the window is open, which the core alone
does not show (0.6 mV at tt), so its source lies outside the core. On the
failed layout vhold fell by up to 2.2 mV in the window instead. The dis
drivers' nets still run to the spines (gdis and gnds 50 fF each, 24 fF
between them), and the taller core added 3.4 fF to each.

5 Taken out
===========

The repaired layout was not kept. With it, pulse_20ns read 17, 18 and 17
(+1.09, +2.14 and +1.05 LSB) at tt, ss_cold and ff_hot (signoff sim of
revision 8974536), where the earlier layout read 17 at every corner, and the
part of its error that no other term explains (residual_lsb) rose from 0.27 to
0.40 LSB to 1.10 to 1.20 LSB. A copy of the bench with vcap written out at tt
shows the cause. In the first 1.5 ns after gdis rises, vcap fell by 1.1 mV on
the repaired layout and by 4.1 mV on the earlier one, so the discharge on
vcap begins about 1.3 ns later against the same gate edges. The gate edges of
the window moved by the right amount while the charge did not. Why the sink
takes longer to carry its current on the taller core was not isolated.

A second attempt on the repaired layout closed the window through a nand2
gated by listen in place of ctrl's stop inverter (sg13g2_nand2_1, stop_seen
on its lower input), which lengthens the close path by about 20 ps at tt.
window_skew_ps then read +2.05, +29.3 and +18.5 ps, inside the budget at every
corner, and delay_2ns read 14, 14 and 13. It rests on the same layout and was
not taken either. The window skew stays open in signoff/pending with the
figures of the earlier layout.
