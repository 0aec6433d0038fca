================
Pyrtic datasheet
================

Pyrtic is an on-die dead-time and edge-rate monitor for the gate drivers of a
multiphase buck converter, on IHP SG13G2 with 1.2 V sg13_lv MOS. A dual-slope
time-to-digital converter reads the delay, pulse width, or 10 to 90 percent
rise or fall time of two gate-drive signals as a 6-bit count.

1 Features
==========

- Delay vin1 to vin2, pulse width, rise time or fall time of vin1, chosen by two mode pins
- Fine range of 156.25 ps steps up to 4 ns, coarse range of 1.25 ns steps up to 40 ns
- Gain set by a current ratio and the 400 MHz clock alone
- Overrange flag on a time-out or a count above full scale
- Power-down by one enable pin, 1.93 uW average at 10 kS/s of 40 ns coarse conversions

2 Pins
======

The following table lists the pins of the top cell pyrtic.

=================  =========  ==========================================================================
Pin                Direction  Description
=================  =========  ==========================================================================
vdd, vss           supply     1.08 to 1.32 V
vdrv               supply     gate-driver supply, top of the reference ladder
vin1, vin2         in         gate-drive signals, 0 to vdrv
iref               in         5 uA reference current, sunk to vss
clk                in         400 MHz count clock
en                 in         1 converts, 0 powers down
mode1, mode0       in         00 rise time of vin1, 01 fall time, 10 pulse width, 11 delay vin1 to vin2
range              in         0 fine (80 uA / 5 uA), 1 coarse (8 uA / 4 uA)
count5 to count0   out        result
done               out        one-clock strobe of a new result
ovr                out        overrange, held until the next result
ready              out        armed for the next conversion
=================  =========  ==========================================================================

3 Block diagram
===============

Two continuous-time comparators turn the edges of vin1 and vin2 into start and
stop events. ctrl forms the charge window between them, and the core charges a
1 pF capacitor during the window. The capacitor is then discharged at a small
current while ctrl counts the clock, and cmp_eod ends the count. Outside the
window the currents flow into a hold node that a unity-gain buffer keeps at the
capacitor's rest voltage.

::

    vin1 vin2 vdrv              iref                      clk en mode1 mode0 range
      |   |    |                  |                        |  |    |     |     |
    +-v---v----v--+      +--------v--------+         +-----v--v----v-----v-----v--+
    | inmux       |      | core            |         | ctrl (kit cells on vddl)   |
    | 12 TGs      |      |  mirrors        |<-chg----|  wake, arm, window, hold,  |
    | rhigh ladder|      |  tvc, 1 pF      |<-dis----|  count, re-arm, time-out  |
    +--+------+---+      |  hold buffer    |<-rst----|                            |
       |start |stop      +---+--------+----+         +--+-----------+--------+----+
    +--v--+ +-v---+          | vcap   | vhold         ^ eod       ^ events | count done
    |cmp  | |cmp  |      +---v--------v----+          |           |        | ovr ready
    |_ct  | |_ct  |      | cmp_eod         |----------+           |   +----v-----------+
    +--+--+ +--+--+      +-----------------+                      |   | pwr: header,   |
       +--------+------------ start_evt, stop_evt ----------------+   | isolation, rst |
                                                                      +----------------+

4 Operation and timing
======================

When en rises, the header powers the logic rail and ctrl leaves reset once the
rail is up. ctrl samples mode and range, applies them at once and waits 40
clocks while the biases, the ladder and the hold buffer settle. It then arms
the event flip-flops and asserts ready. The start event opens the window and the
stop event closes it. After two clocks of hold the discharge starts on a falling
clock edge, and the count is the number of rising-edge samples that saw the
capacitor above the hold node. The result is given with a one-clock done pulse.

The converter re-arms while en stays high, after 16 clocks when the range is
unchanged and after 40 clocks when it changed. Mode and range are sampled at the
start of each re-arm, so the host sets them for the next conversion before done
and holds range steady while done is high. A window that stays open past full
scale is closed by a time-out and sets ovr, and so does a count above full
scale (26 fine, 32 coarse). ovr is held until the next result.

When en falls, the biases, the ladder and the input matrix switch off at once
and the logic rail is discharged, so the count must be read before en falls.

5 Electrical characteristics
============================

The following table gives every row of the specification's limits at the three
corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, passives wcs) and ff_hot
(ff, 1.32 V, 85 C, passives bcs). Every figure is on the whole circuit with the
core simulated from its extracted layout (capacitance only) and ctrl as its kit
cells. The run CI 70e1774 is the clean-clone CI run of revision 70e1774
(`signoff run signoff/pyrtic.toml`). The run sweep is
`make sweep-delay` on revisions acdbd23 and d822ddb, whose circuit and benches
are the same (record "Pyrtic delay sweep and hold node"). Its Section 3 reads
the same delay_2ns figures as CI 70e1774.

======================  ==================================  =================  =========================  =========  =========  ==============  ====================================
Row                     Parameter                           Limit              tt                         ss_cold    ff_hot     Run             Status
======================  ==================================  =================  =========================  =========  =========  ==============  ====================================
delay_2ns               2.0 ns delay, fine range            within 2 LSB       +0.2                       +1.2       +0.2       CI 70e1774,     met
                                                                                                                                sweep
delay_2ns_mismatch      2.0 ns delay, 10 fixed-seed         within 2 LSB       +0.2 to +2.2 (sample 5)                          CI 70e1774      not met, pending
                        samples at tt
pulse_20ns              20 ns pulse width, coarse range     within 1 LSB       +1.10                      +1.14      +1.06      CI 70e1774      not met, pending
rise_1ns                10 to 90 percent rise of 1 ns       within 3 LSB       +1.54                      -0.55      +1.55      CI 70e1774      met
ratio_mismatch          current ratio, 30 samples at tt     sigma/mean 1 %     fine 0.51 %, coarse 0.71 %                       CI 70e1774      met
power                   average at 10 kS/s, 40 ns coarse    at most 2.5 uW     1.93 uW                                          CI 70e1774      met
wake                    enable to a valid conversion        at most 150 ns     109.6 ns                   109.9 ns   106.9 ns   CI 70e1774      met
leakage                 power-down supply current           at most 500 nA                                           368.3 nA   CI 70e1774      met
hold_stability          hold buffer phase margin            at least 60 deg    75.2                       82.6       69.5       CI 70e1774      met
function_tt, function   four modes in turn, fine range      at most 3 LSB      1.54                       2.32       1.57       CI 70e1774      met
logic_bench             self-checking bench (Icarus)        0 failures         0                                                CI 70e1774      met
logic_reset             outputs unknown after reset         0                  0                                                CI 70e1774      met
model_agreement         model against transistors, 2 ns     at most 1 LSB      0                          0          0          CI 70e1774      met
flow_setup, flow_hold   slack, slow and fast corners        at least 0 ns      0.1556, 0.1118 ns                                CI 70e1774      met
flow_violations         violations after routing            0                  0                                                CI 70e1774      met, density rules off (pending)
delay_2ns_stretch       2.0 ns delay (stretch)              within 1 LSB       +0.2                       +1.2       +0.2       CI 70e1774      printed, ss_cold outside
model_inl               fine-range INL on the model         at most 1 LSB      0.18                       0.23       0.17       CI 70e1774      printed, met
                        (stretch)
core_area               converter core area (stretch)       reported           34,420 um2                                       CI 70e1774      printed
======================  ==================================  =================  =========================  =========  =========  ==============  ====================================

Three rows are not met. pulse_20ns reads 17 where 15.86 to 15.90 is true, +1.06
to +1.14 LSB against 1 LSB, and one mismatch sample of delay_2ns_mismatch reads
+2.2 LSB against 2 LSB. delay_2ns reads +1.2 LSB at ss_cold, outside the stretch
row's 1 LSB. The block DRC of the routed ctrl runs with the deck's density
rules off, because the chip's fill sets the density (pending list, flow_density).

6 Typical performance
=====================

The following table gives the fine-range count of a delay at tt (sweep,
Section 1). The run at 0.5 ns was voided by signoff sim because the idle gate of
the steering pair never crossed mid-supply, and its count is the one the bench
read at done.

===========  =====  ===========
tdelay (ns)  count  error (LSB)
===========  =====  ===========
0.5          2      -1.20
1.0          7      +0.60
1.5          10     +0.40
2.0          13     +0.20
2.5          17     +1.00
3.0          20     +0.80
3.5          23     +0.60
===========  =====  ===========

The following table gives the 2 ns delay at tt with vdd or the temperature
moved (sweep, Section 2). vdd is set alone, so vdrv stays at 1.2 V.

============  =====  ===========
condition     count  error (LSB)
============  =====  ===========
1.08 V, 27 C  13     +0.20
1.2 V, 27 C   13     +0.20
1.32 V, 27 C  13     +0.20
1.2 V, -40 C  14     +1.20
1.2 V, 85 C   13     +0.20
============  =====  ===========

The following table gives the hold node and the window at the three corners
against the budgets of the error terms (sweep, Sections 3 and 4). The
rounding interval is held to 1.25 ns within 60 ps. None of the delay_2ns
figures meets its budget, and they are on the pending list.

================  ======  ======  =======  ======
Figure            Budget  tt      ss_cold  ff_hot
================  ======  ======  =======  ======
vhold_drift_mv    1       3.43    3.76     2.74
reset_offset_mv   1       2.83    2.11     3.99
window_skew_ps    30      56.9    117.5    47.9
rounding_ns       1.25    0.246   -0.581   0.576
cmp_eod kick_mv   1       -0.565  +0.747   -0.237
cmp_eod lag_ns    0.3     0.262   0.296    0.254
================  ======  ======  =======  ======

7 Shortest delay and pulse
==========================

On the extracted core at tt, 1.0 ns is the shortest delay of the sweep read
within 1 LSB (7, +0.60 LSB), and 0.5 ns reads 2 (-1.20 LSB) in a run that
signoff sim voided (sweep, Section 1). On the core's schematic, 0.5 ns
reads 3, 2 and 3 at tt, ss_cold and ff_hot (-0.2, -1.2 and -0.2 LSB), and 0.2
ns reads 0 at every corner with no overrange, because the 127 to 162 ps window
between the comparator outputs never opens the steering pair (pending list,
short_delay). Fine-range pulses read within 1 LSB from 1.371 ns at the pin at
tt, 1.797 ns at ss_cold and 1.128 ns at ff_hot, against 0.5 ns (record
"Fine-range pulse widths", revision dbf9f8b). This row is not met.

8 Area
======

The converter core is 34,420 um2 (core.area_um2, clean-clone CI run of revision
70e1774).

9 Figures
=========

The core's layout is shown below, drawn from build/gds/core.gds.

.. image:: core_layout.png

The fine-range transfer at tt on transistors (sweep) and on the model (record
"Pyrtic model sweep"), with the ideal line and the error in LSB, is shown
below.

.. image:: transfer_fine.png

The 2 ns error against supply and temperature is shown below (sweep).

.. image:: error_supply_temp.png

The cmp_eod kick and the delay_2ns vhold drift and reset offset at the three
corners are shown below against their 1 mV budgets (sweep).

.. image:: hold_node.png

10 Model
========

The model (note "Pyrtic converter model") predicts the fine-range count from
block runs at the corner and is checked against the whole circuit by the
model bench at every corner. Every figure in this section is from the model
unless it is marked as a transistor figure. The following table gives the
model bench's figures (run CI 70e1774).

=====================================  ==========  ==========  ==========
Figure                                 tt          ss_cold     ff_hot
=====================================  ==========  ==========  ==========
model count, 2 ns                      13          14          13
model fractional code, 2 ns            13.438      13.915      13.043
transistor count, 2 ns                 13          14          13
transistor code_analog, 2 ns           13.479      13.952      13.028
model_agreement (LSB)                  0           0           0
model_inl, 0.2 to 3.9 ns (LSB)         0.18        0.23        0.17
gain against 1 code a LSB (%)          +1.83       +3.38       +1.08
jitter estimate from .noise (LSB rms)  0.064       0.066       0.063
=====================================  ==========  ==========  ==========

The jitter is an estimate from .noise, because ngspice has no periodic noise
analysis and its devices are silent in transient. It takes the input-referred
noise of the comparators and of the core over their bandwidth and divides it
by the slope that each one sees. The model's sweeps at the supply and
temperature ends and the jitter against the input edge rate are in the record
"Pyrtic model sweep". At 1.08 V the model reads 14 where the transistors read
13, 1 LSB apart.
