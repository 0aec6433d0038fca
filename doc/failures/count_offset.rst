==========================================
Count reading high at the slow corner
==========================================

1 Failure
=========

At ss_cold, with the whole circuit and the core extracted, a 2.0 ns delay
read 15 (+2.11 LSB, 2.014 ns at the pins), over the 2 LSB of the first row.
The delay_2ns bench had read 14 (+1.42 LSB) at ss_cold, because its 100 ps
maximum time step put the pins 49 ps closer together and the analog code
0.39 LSB lower than a 50 ps step did (signoff sim of delay_2ns at ss_cold with
tmax at 100, 50 and 25 ps, revision a06e8d8). The same offset set ovr at both
ends of the input range: at tt a 4.0 ns fine delay read 27 and a 40 ns coarse
delay 33 (range_end, same revision and step). A 2 ns high pulse between
200 ps edges read +2.22 LSB at ss_cold with 2.00 ns at the pin (pulse_2ns).

2 Cause
=======

The count sat 0.9 to 1.6 LSB above the interval at ss_cold, made of terms
that each stood near or over their budget.

- The rounding point. The discharge started on a falling clock edge, and the
  sink's driver in the drawn core took 1.16 ns at tt and 2.06 ns at ss_cold,
  so the first sample of cmp_eod came 0.23 ns after the sink at tt and
  0.58 ns before it at ss_cold, against half a period (+0.41 and +0.73 LSB).
- The window at the steering pair was 45 ps (tt) to 106 ps (ss_cold) longer
  than the interval of the comparator outputs. Each output of the steering
  pairs carries about 45 fF of the core's channel wiring, 20 to 24 fF of it
  to its own partner, against kit gates of one finger.
- The reset left vcap 3.3 to 3.8 mV above vhold as the window opened, and
  vhold drifted by 2.5 to 5.6 mV during the conversion.

3 Attempts
==========

Each attempt was run with delay_2ns at the three corners on a 50 ps step,
and the first and third with range_end and the pulse benches as well.

1. The discharge starts on the rising edge that enters the discharge, a
   whole period ahead of the first comparator clock, so the sink switches
   about half a period ahead of it. delay_2ns read +0.07, +1.08 and +0.23 LSB
   (tt, ss_cold, ff_hot) with the rounding interval at 1.47, 0.67 and
   1.83 ns, pulse_20ns +0.01, -0.05 and +0.01, and the fine 4.0 ns end read 26,
   27 with ovr and 25 (signoff sim of revision d296aad). Kept.
2. vss shields beside every track and spine of the steering, discharge and
   reset nets. The cross-coupling fell below 6 fF, but each net gained about
   15 fF to vss. The window grew to 159, 110 and 166 ps, the sink came later,
   and delay_2ns read +1.07, +1.07 and +1.27 LSB, about 1 LSB worse at tt and
   ff_hot. Taken out.
3. Two-finger NOR and NAND cells for the steering pairs, on attempt 1. The
   window fell to 33, 82 and 43 ps and the reset offset to 1.1 to 1.3 mV, and
   delay_2ns read +0.07, +1.08 and +0.28 LSB (analog codes 13.08, 13.79 and
   12.65 against 13.19, 13.97 and 12.75). Kept.

4 Result
========

With both kept attempts and the bench delay's fixed-width output edge, the
rows read as follows (signoff sim of revision f69adbc, 50 ps step, the
timed-out runs of range_end and pulse_2ns rerun from the decks that signoff
wrote, by ngspice without its time-out).

================  =================  =====  =======  ======
Row               Limit              tt     ss_cold  ff_hot
================  =================  =====  =======  ======
delay_2ns         within 2 LSB       +0.34  +1.42    +0.37
pulse_20ns        within 1 LSB       +0.11  +0.20    +0.07
pulse_2ns         within 3 LSB       +1.14  +2.51    +0.10
range_end, fine   no ovr             26     26       25
range_end, coarse no ovr             32     32       32
delay_fall        within 2 LSB       +1.18  +2.13    +0.32
================  =================  =====  =======  ======

The fine 4.0 ns end at ss_cold reads 26 with its analog code at 26.43, so
it holds by 0.07 LSB. delay_fall still misses at ss_cold, where its start and
stop comparators differ by +1.69 LSB (pending list). The window of the
steering pair (44, 90 and 45 ps), the rounding interval (1.62, 0.91 and
1.93 ns) and the hold node stay over their budgets and are on the pending
list.

5 Time step
===========

delay_2ns at ss_cold on revision a06e8d8 read an analog code of 14.158 at a
100 ps maximum step, 14.545 at 50 ps and 14.599 at 25 ps, so the benches
that read a code (the delay, pulse, rise, modes, lead, range_step and
supply_en benches) now run at 50 ps, and so does power, whose run at tt
stopped at 100 ps with a time step too small at the bench's done latch.
leakage reads no code and stays at 100 ps. At 50 ps delay_2ns at ss_cold took 11 min 33 s against 10 min
22 s at 100 ps.
