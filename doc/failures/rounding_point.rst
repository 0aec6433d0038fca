=====================================
Rounding point of the discharge
=====================================

1 Failure
=========

The count rounds to nearest only when the first decision of cmp_eod comes
half a clock (1.25 ns) after the sink switches onto vcap. delay_2ns and
pulse_20ns printed this interval as 0.27 ns at tt, 2.00 ns at ss_cold and
0.60 ns at ff_hot on the extracted core. The ss_cold figure was wrong, and
the interval is short at every corner.

2 Cause
=======

The bench measured from the sink to the first gated clock edge after the
sink. ctrl counts every gated edge of the discharge from the first one on,
and at ss_cold that edge comes before the sink has switched. The interval
there is -0.51 ns, so the decisions lead the ramp by 1.76 ns (+0.70 LSB),
not 0.75 ns behind it. The benches now take the first gated edge after the
window opens, and the interval may be negative.

The two paths were timed on a copy of delay_2ns with the clock, dis and the
driver nodes saved (extracted core, revision 4a03b13). Times are from the
falling clock edge that starts the discharge.

.. table:: Discharge start and comparator clock

   ============================== ============ ============
   Node                           tt (ps)      ss_cold (ps)
   ============================== ============ ============
   dis at the ctrl output         406          647
   disp after the gate            574          952
   disf                           738          1334
   gdis rising                    927          1651
   gnds falling                   1391         2469
   steering midpoint of the sink  1159         2060
   eod_clk rising                 1433         1554
   ============================== ============ ============

The discharge start passes a clock inverter, the flop, the dis route into
the core, the transmission gate, an inverter and the cross-coupled NAND pair,
whose second gate waits for the first. On the extracted core these nets carry
18 to 23 fF of coupling each (chg to disp, dis to disp, gdis to gnds), so the
core's part alone is 0.75 ns at tt and 1.41 ns at ss_cold. The comparator
clock passes only the clock gate, 0.17 to 0.28 ns.

3 Why no delay is added
=======================

A delay on the comparator clock cannot close the gap. At ss_cold eod already
falls about 1.8 ns after the clock edge that decides it (the logic bench
holds a case with eod 0.7 ns ahead of the next edge, as seen there), so 1.2
to 2 ns more would move the last decision past the edge that samples it, at
one corner and not at the others. A single kit delay cell (about 0.8 ns at
ss_cold) would already do so.

4 Fix
=====

The discharge now starts on the rising edge that enters the discharge, a
whole period ahead of the first comparator clock, so the sink switches about
half a period ahead of the first sample at every corner (design failure note
"Count reading high at the slow corner"). The interval is 1.62, 0.91 and
1.93 ns at tt, ss_cold and ff_hot, against 1.25 ns within 60 ps. Both paths
must still become short and alike to meet that budget: a discharge start of
a few gates from the clock into a driver whose nets are short in the layout,
and a comparator clock through a replica of that driver. Until then the
rounding point is listed in signoff/pending, and delay_2ns and pulse_20ns
print it with its share of the error (rounding_lsb).
