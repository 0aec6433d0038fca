==========================================
Failure note: short pulses in pulse mode
==========================================

1 Failure
=========

A fine-range pulse of 0.8 ns at the bench (0.60 ns at the pin) gives no stop
event at tt, so the time-out closes the window and the pulse reads as
overrange. The pulse-width sweep at tt (pulse_20ns with coarse=0, extracted
core, revision 8e08930) reads every width from 1.5 ns at the bench (1.37 ns at
the pin) within 1 LSB. The aim is 0.5 ns at every corner.

The following table gives the shorter widths of that sweep.

===========  =========  ====================================================
Bench (ns)   Pin (ns)   Result
===========  =========  ====================================================
0.5          0.16       no start event
0.6          0.33       no start event
0.8          0.60       no stop event, the time-out closes the window
1.0                     run aborted before the pulse, timestep too small
1.2          1.07       reads 4 (-2.85 LSB)
1.5          1.37       reads 9 (+0.23 LSB)
===========  =========  ====================================================

At 1.2 ns the comparator outputs are 0.90 ns apart, 167 ps less than the
pulse at the pin, and the window at the steering pair is a further 282 ps
shorter than that (window_skew_ps). From 1.5 ns up the window is within 41 ps
of the comparator interval.

2 Cause
=======

In pulse mode the start comparator takes vin1 on inp and r50 on inn, and the
stop comparator takes them the other way round. The stop output is high
before the pulse, so it has to fall and rise again before ctrl sees its
rising edge. The fall is a whole decision of its own, and the low pulse that
follows must then pass the first sg13g2_dlygate4sd3_1 of ctrl's stop path,
whose two 0.5 um stages swallow a low pulse of less than about 250 ps.

The waveforms of the short_pulse bench show how slowly y moves. The output
node rests at 0.94 V (top clamp) or at 0.04 V, and the output inverter
switches near 0.43 V. At r50 the PMOS pair has no headroom, because its tail
node must rise from 0.59 V to about 1.0 V on the 6.25 uA tail current before
the r50 device conducts, which takes about 0.6 ns. Until then y is driven by
the NMOS pair alone, with a net 6.25 uA, and slews at about 0.9 V/ns after a
lag of some 300 ps. One decision therefore takes about 0.5 ns at tt, and the
stop comparator needs two of them plus the delay cell.

3 Block figures
===============

The short_pulse bench repeats the pulse-mode path (driver through 1 kOhm,
inmux in mode 10, both comparators on one bias pair, and ctrl's event flops,
delay cells and window gate) for eight pulse widths in one transient. A width
reads when the stop flop is clocked and the window at the gate is within
1 LSB of the pulse at the pin. shortest_ns is the shortest pin width from
which every longer case reads. The sign-off configuration does not list the
bench, so it was run with signoff sim --schematic through a configuration
that includes signoff/pyrtic.toml and adds it as bench short_pulse.

The following table gives the present comparator at tt and ss_cold.

=======  ===========  ==========================================================
Corner   shortest_ns  Shorter cases
=======  ===========  ==========================================================
tt       1.13         0.92 ns no stop event, 0.43 ns no start event
ss_cold  1.73         1.41 ns reads -1.07 LSB, 1.07 ns no stop event,
                      0.81 ns no start event
=======  ===========  ==========================================================

4 Changes tried
===============

A bottom clamp on y, symmetric to the top clamp, was tried. An NMOS from fa to
y, gated by cbn, holds y off vss while inp is above inn, so the stop
comparator's first decision has a shorter way to go. It also takes current
from the mirror side as y falls past about 0.45 V, so it slows every decision
in the event direction and widens the skews that the rise-time and fall-time
rows depend on. The following table gives the bench figures (cmp_ct and
short_pulse benches, schematic).

=====================  =======  ========  ========  =======  ========  ========
Figure                 tt       tt        tt        ss_cold  ss_cold   ss_cold
Bottom clamp (um)      none     1 / 0.13  2 / 0.3   none     1 / 0.13  2 / 0.3
=====================  =======  ========  ========  =======  ========  ========
delay_r50_ps             545.0     575.7     605.2    717.1     765.3     811.6
delay_r90_ps             759.9     806.1     850.3    989.0    1054.3    1117.0
delay_fall_r50_ps        657.4     680.5     702.0    830.7     870.1     907.2
rise_skew_ps              80.3     101.6     122.8     98.4     129.5     160.0
slow_fall_skew_ps        142.8     178.4     214.1    179.2     230.3     280.3
pulse_skew_ps            112.4     104.8      96.8    113.6     104.8      95.6
idd_ua                    35.9      36.1      36.1     27.9      28.1      28.1
shortest_ns (pin)         1.13      0.92      0.69     1.73      1.41      1.41
=====================  =======  ========  ========  =======  ========  ========

Neither clamp was kept. The 2 um clamp takes rise_skew_ps to 160 ps at
ss_cold, above the 150 ps budget of the rise-time row. The lighter one gains
0.21 ns at tt and 0.32 ns at ss_cold and still misses 0.5 ns by a wide margin,
while rise_skew_ps and slow_fall_skew_ps grow by 21 to 51 ps and every delay
by 23 to 65 ps. The start comparator alone needs more than 0.43 ns at tt and more than
0.81 ns at ss_cold, so no change of the stop decision alone reaches 0.5 ns.

5 Open points
=============

The shortest pulse read within 1 LSB stays at 1.37 ns at the pin at tt (whole
circuit) and 1.73 ns at ss_cold (block bench). Three limits stand between it
and 0.5 ns:

- Each cmp_ct decision takes about 0.5 ns at tt, because y slews on 6.25 uA
  while the PMOS pair at r50 has no headroom. Doubling the summing-stage
  currents is estimated to halve it, at about 36 uA more for each comparator
  while a conversion runs.
- The stop comparator makes two decisions in pulse mode. Taking the stop from
  the falling edge of the start comparator, inverted in ctrl, would leave one
  decision, but it needs a change of ctrl and of the window-forming match.
- The core's window driver loses 282 ps on a 0.9 ns window at tt, because the
  charge and idle gates switch about 0.6 ns apart.

The whole-circuit sweep has not been run at ss_cold or ff_hot.
