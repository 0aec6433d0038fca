================
Pyrtic datasheet
================

Pyrtic is an on-die dead-time and edge-rate monitor for the gate drivers of a
multiphase buck converter, on IHP SG13G2 with 1.2 V sg13_lv MOS. A dual-slope
time-to-digital converter reads the 10 to 90 percent rise or fall time or the
high or low pulse width of the gate-drive signal vin1, or the delay from an
edge of one gate-drive signal to an edge of the other, as a 6-bit count. Three
edge pins choose the edges, so both dead times of a half bridge can be read
(Section 4.2).

1 Features
==========

- Rise time, fall time or pulse width of vin1, or delay between edges of vin1 and vin2, chosen by two mode pins
- Rising or falling edge of either input and either order in the delay mode, chosen by three edge pins
- A stop edge before the start never read as a count, and flagged as overrange in the delay mode
- Thresholds at 10, 50 and 90 percent of the gate-driver supply vdrv
- Fine range of 156.25 ps steps up to 4 ns, coarse range of 1.25 ns steps up to 40 ns
- Gain set by a current ratio and the 400 MHz clock alone
- Overrange flag on a time-out or a count above full scale
- Power-down by one enable pin, 2.12 uW average at 10 kS/s of 40 ns coarse conversions with en raised for each conversion and the edges arriving at ready; each nanosecond spent armed adds the armed power of Section 5.3 for that time

2 Pins
======

The following table lists the pins of the top cell pyrtic. Every output is
held low while en is low.

=================  =========  ==========================================================================
Pin                Direction  Description
=================  =========  ==========================================================================
vdd, vss           supply     1.08 to 1.32 V
vdrv               supply     gate-driver supply, top of the reference ladder, 1.08 to 1.32 V and at
                              most 19 mV above vdd (Section 5.1)
vin1, vin2         in         gate-drive signals, 0 to vdrv
iref               in         5 uA reference current into the pin, sunk to vss, from the source of
                              Section 5.1
clk                in         400 MHz count clock
en                 in         1 converts, 0 powers down
mode1, mode0       in         00 rise time of vin1, 01 fall time of vin1, 10 pulse width of vin1,
                              11 delay between edges of vin1 and vin2 (Section 4.2)
range              in         0 fine (80 uA / 5 uA), 1 coarse (8 uA / 4 uA)
fall1, fall2       in         falling edge of vin1 or vin2 in the delay mode; fall1 = 1 reads the
                              low pulse width in mode 10
swap               in         vin2's edge starts and vin1's edge stops in the delay mode
count5 to count0   out        result
done               out        one-clock strobe of a new result
ovr                out        overrange, held until the next result
ready              out        armed, edges are read from its rise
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
    | 16 TGs      |      |  mirrors        |<-chg----|  wake, arm, window, hold,  |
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

4.1 Conversion
--------------

When en rises, the header powers the logic rail and ctrl leaves reset once the
rail is up. ctrl samples mode and range, applies them at once and waits 40
clocks while the biases, the ladder and the hold buffer settle. The edge pins
are sampled with mode and range. It then arms
the event flip-flops and asserts ready. The start event opens the window and the
stop event closes it. After two clocks of hold the discharge starts on a rising
clock edge, and the count is the number of samples, one on each later rising
edge, that saw the capacitor above the hold node. The sink's driver takes 0.7
to 1.9 ns, so the sink switches about half a period ahead of the first sample
and the count rounds to the nearest code. The result is given with a one-clock
done pulse.

Raise en only once vdd, vdrv and the reference current are within their
operating range. With en held high while the supply ramps up, the first result
is wrong, and later results are right.

The converter re-arms while en stays high, after 16 clocks when the range is
unchanged and after 40 clocks when it changed. Mode and range are sampled at the
start of each re-arm, so the host sets them for the next conversion before done
and holds range steady while done is high. A window that stays open past full
scale is closed by a time-out and sets ovr, and so does a count above full
scale (26 fine, 32 coarse). ovr is held until the next result.

When en falls, the biases, the ladder and the input matrix switch off at once
and the logic rail is discharged, so the count must be read before en falls.

The charge and discharge currents, the comparators and the clocked logic draw
their full current for as long as en is high, whether or not a window is open.
The average power of Section 5.2 therefore depends on the timing of en and of
the edges given there, and the current with en held high is given in Section
5.3.

4.2 Measurement modes
---------------------

ctrl decodes mode1, mode0 and the edge pins into the selects of the input
matrix, whose sixteen transmission gates connect each comparator input to
vin1, vin2 or a reference tap. Every gate has the same size and driver. The
taps r10, r50 and r90 are the first, fifth and ninth nodes of a ladder of ten
equal rhigh units from vdrv to vss, so every threshold is a fixed share of vdrv
and not of the swing of the input. A gate-drive signal must swing from vss to
vdrv for the thresholds to fall at 10, 50 and 90 percent of its edge. Each
comparator's output rises when its + input comes above its minus input, so the
start and stop events are rising edges in every mode. The following table
gives the comparator inputs of each mode with the edge pins low and the edge
that each event reads.

=====  =================  =======  =======  =======  =======  ======================  ======================
mode   Measurement        start +  start -  stop +   stop -   Start event             Stop event
=====  =================  =======  =======  =======  =======  ======================  ======================
00     rise time          vin1     r10      vin1     r90      vin1 rises through r10  vin1 rises through r90
01     fall time          r90      vin1     r10      vin1     vin1 falls through r90  vin1 falls through r10
10     high pulse width   vin1     r50      r50      vin1     vin1 rises through r50  vin1 falls through r50
11     delay              vin1     r50      vin2     r50      vin1 rises through r50  vin2 rises through r50
=====  =================  =======  =======  =======  =======  ======================  ======================

The edge pins act in modes 10 and 11 and are ignored in the others. A falling
edge is read by exchanging the two inputs of its comparator, so it passes the
same gates and the same comparator as a rising one. The following table gives
the edges that the pins select.

=====  =====  =====  ====  ==============================  ==============================
mode   fall1  fall2  swap  Start event                     Stop event
=====  =====  =====  ====  ==============================  ==============================
10     0      x      x     vin1 rises through r50          vin1 falls through r50
10     1      x      x     vin1 falls through r50          vin1 rises through r50
11     f1     f2     0     vin1 rises (f1 = 0) or falls    vin2 rises (f2 = 0) or falls
11     f1     f2     1     vin2 rises (f2 = 0) or falls    vin1 rises (f1 = 0) or falls
=====  =====  =====  ====  ==============================  ==============================

With an NMOS high side's gate on vin1 and the low side's on vin2, the two dead
times are read with fall1 = 1 (vin1 falling to vin2 rising) and with swap = 1
and fall2 = 1 (vin2 falling to vin1 rising). A PMOS high side's gate moves with
the low side's, so its dead times are read with all three pins low and with
all three high.

Edges are read from the rise of ready on. An edge that has already passed when
ready rises is not read, and the converter waits for the next one. The order
of the raw start and stop events is decided by a cross-coupled gate pair ahead
of the window flip-flops. In the delay mode a stop edge that comes between
ready and the start edge sets ovr, because with edge selection it means
shoot-through, and the time-out then ends the conversion (the count reads 63
on the fine range). In the other modes such a stop edge is ignored and the
window waits for the next stop edge. Edges too close to be ordered are read as
stop first: a stop up to about 52 ps after the start at tt (93 ps at ss_cold,
31 ps at ff_hot) is taken as the earlier edge (kit transistors of the ordering
cells, note "Control logic edge selection and event order").

5 Electrical characteristics
============================

5.1 Operating conditions
------------------------

The following table gives the range in which the monitor may be operated. The
sign-off corners set vdrv equal to vdd, and Section 5.4 gives the bound on
the inputs.

===========  =======  ===================  ==========================================================
Parameter    Min      Max                  Note
===========  =======  ===================  ==========================================================
vdd          1.08 V   1.32 V
vdrv         1.08 V   1.32 V, vdd + 19 mV  top of the ladder, equal to vdd in every corner run
vin1, vin2   0 V      vdrv                 at most 19 mV above vdd (Section 5.4)
temperature  -40 C    85 C
iref         5 uA     5 uA                 5 uA from a current source on vdd, such as the kit PMOS
                                           mirror of every testbench, with no capacitance on the pin
                                           beyond the source's own. Capacitance on the pin delays
                                           the settling after en rises and raises the average power.
clk          400 MHz  400 MHz
===========  =======  ===================  ==========================================================

5.2 Specification rows
----------------------

The following table gives every row of the specification's limits at the three
corners, and the project's own rows after them: tt (1.2 V, 27 C), ss_cold (ss,
1.08 V, -40 C, passives wcs) and ff_hot (ff, 1.32 V, 85 C, passives bcs).
Every figure is on the whole circuit with the core simulated from its
extracted layout (capacitance only) and ctrl as its kit cells, at a 50 ps
step. CI 82c7934 is the clean-clone CI run of revision 82c7934.

======================  ==================================  =================  ==========================  ============  ============  =============  ====================================
Row                     Parameter                           Limit              tt                          ss_cold       ff_hot        Run            Status
======================  ==================================  =================  ==========================  ============  ============  =============  ====================================
delay_2ns               2.0 ns delay, fine range            within 2 LSB       -0.67                       +0.42         -0.63         CI 82c7934     met
delay_2ns_mismatch      2.0 ns delay, 10 fixed-seed         within 2 LSB       -1.57 to +0.37                                          CI 82c7934     met
                        samples at tt
pulse_20ns              20 ns pulse width, coarse range     within 1 LSB       +0.11                       +0.20         +0.07         CI 82c7934     met
rise_1ns                10 to 90 percent rise of 1 ns       within 3 LSB       +1.50                       +1.35         +1.53         CI 82c7934     met
ratio_mismatch          current ratio, 30 samples at tt     sigma/mean 1 %     fine 0.61 %, coarse 0.82 %                              CI 82c7934     met
power                   average at 10 kS/s, 40 ns coarse,   at most 2.5 uW     2.12 uW                                                 CI 82c7934     met
                        en raised for each conversion
wake                    enable to a valid conversion        at most 150 ns     109.8 ns                    110.3 ns      107.0 ns      CI 82c7934     met
leakage                 power-down supply current           at most 500 nA                                               414.9 nA      CI 82c7934     met
hold_stability          buffer phase margin, extracted      at least 60 deg    68.57                       73.59         63.94         CI 82c7934     met
                        core, every state
function_tt, function   four modes in turn, fine range      at most 3 LSB      1.52                        2.34          1.52          CI 82c7934     met
logic_bench             self-checking bench (Icarus)        0 failures         0                                                       CI 82c7934     met
logic_reset             outputs unknown after reset         0                  0                                                       CI 82c7934     met
model_agreement         model against transistors, 2 ns     at most 1 LSB      0                           0             1             CI 82c7934     met
flow_setup, flow_hold   slack, slow and fast corners        at least 0 ns      0.0329, 0.1045 ns                                       CI 82c7934     met
flow_violations         violations after routing            0                  0                                                       CI 82c7934     met, density rules off (pending)
delay_2ns_stretch       2.0 ns delay (stretch)              within 1 LSB       -0.67                       +0.42         -0.63         CI 82c7934     printed, met
model_inl               fine-range INL on the model         at most 1 LSB      0.62                        1.70          0.25          CI 82c7934     printed, ss_cold outside
                        (stretch)
core_area               converter core area (stretch)       reported           46,413 um2                                              CI 82c7934     printed
range_end (own)         4.0 ns fine, 40 ns coarse           no ovr             26, 32                      26, 32        25, 32        CI 82c7934     met
delay_fall (own)        2.0 ns, vin1 falling to vin2        within 2 LSB       +0.89                       +2.14         +0.16         CI 82c7934     not met, pending
                        rising, fine range
pulse_2ns (own)         2 ns high pulse, 200 ps edges       within 3 LSB       +0.14                       +2.51         +0.07         CI 82c7934     met
ratio_error (own)       current ratio, nominal              within 1 %         fine +0.21,                 fine +0.29,   fine +0.22,   CI 82c7934     met
                                                                               coarse -0.09 %              coarse +0.04  coarse -0.74
current_error (own)     charge and discharge currents       within 5 %         0.45 %                      3.80 %        3.35 %        CI 82c7934     met
cmp_pair_mismatch       stop less start delay of a          mean and 3 sigma   139.1 ps                                                CI 82c7934     not met, pending
                        cmp_ct pair, 30 samples at tt       at most 60 ps
                        (own)
======================  ==================================  =================  ==========================  ============  ============  =============  ====================================

Two rows are not met. delay_fall reads +2.14 LSB at ss_cold, because a
falling input decides sooner in the start comparator than a rising one in the
stop comparator, and the start and stop comparators of a matched pair differ
by 139.1 ps at the mean and three sigma, against 60 ps. The 4.0 ns fine end
reads without ovr at every corner (analog codes 25.61, 25.79 and 24.84). The
block DRC of the routed ctrl runs with the deck's density rules off, because
the chip's fill sets the density (pending list, flow_density).

The power row holds with en raised for each conversion and the edges arriving
at ready; each nanosecond spent armed adds the armed power of Section 5.3 for
that time. The power bench raises en, waits through the wake, converts one 40
ns coarse delay and drops en on done. Its 2.12 uW is the energy of that whole
interval (209.5 pJ, wake included) at 10 kHz, plus the idle power in power-down
between conversions (24.0 nW). With en held high the monitor draws the enabled
current of Section 5.3 all the time.

5.3 Supply current with en held high
------------------------------------

The supply_en testbench runs the whole circuit in the delay mode with en held
high and the clock running, with the core from its extracted layout and ctrl
as its kit cells. The first rise of ready launches one pair of edges, 2 ns
apart in the fine range (as delay_2ns) and 40 ns apart in the coarse range (as
the power bench), and both inputs fall again before the re-arm. The bench
averages the currents of vdd and vdrv over three intervals:

- wake, from en rising to the first ready;
- conversion cycle, from the first ready to the next (window, hold, discharge,
  result and re-arm);
- armed, twelve clocks of waiting for an edge, from 10 ns after the next ready,
  with both inputs low. Its drift is the second half's vdd current less the
  first half's.

The 5 uA of iref and the clock's own driver are supplied by the host and are
not included. The figures are from revision 5dbb8e9, built with ``make ctrl
layout`` and run with ``signoff sim signoff/pyrtic.toml supply_en --corner
tt,ss_cold,ff_hot --samples 0 --at coarse=0,1 -j 3``. The following table gives them for each range at each corner.

===========================  =======  =========  ============  ==============  ===========  =============
Figure                       tt fine  tt coarse  ss_cold fine  ss_cold coarse  ff_hot fine  ff_hot coarse
===========================  =======  =========  ============  ==============  ===========  =============
wake, vdd (uA)               748.1    656.8      553.6         488.7           964.7        852.9
wake, vdrv (uA)              6.19     6.19       4.34          4.34            9.33         9.33
conversion cycle, vdd (uA)   776.0    689.1      653.4         568.9           918.2        824.2
conversion cycle, vdrv (uA)  4.56     4.56       2.83          2.83            7.62         7.61
armed, vdd (uA)              654.5    574.3      555.4         478.6           765.2        684.1
armed, vdrv (uA)             4.56     4.56       2.83          2.83            7.64         7.63
armed, drift of vdd (uA)     -0.49    -0.38      +0.00         +0.03           +0.48        +0.42
armed power (uW)             790.9    694.6      602.9         519.9           1020.1       913.1
cycle power (uW)             936.6    832.3      708.7         617.5           1222.1       1098.0
cycle length (ns)            102.5    187.5      102.5         190.0           97.5         185.0
cycle energy (pJ)            96.0     156.1      72.6          117.3           119.2        203.1
wake, en to ready (ns)       109.6    109.6      110.0         110.0           106.9        106.9
delay at the pins (ns)       1.998    40.214     1.987         40.473          1.995        40.150
count read                   14       33         14            33              13           32
ovr                          0        1          0             1               0            0
===========================  =======  =========  ============  ==============  ===========  =============

The armed current is the one that an integrator sees for most of the time with
en held high. It differs between the ranges by the charge current, which flows
into the dump node whenever it is not on the capacitor. The 40 ns coarse delay
is at full scale, so it reads 33 with ovr set at tt and ss_cold and 32 at
ff_hot. The counts are given to show that each conversion ran, and they are
not accuracy figures.

The mirror bank holds its currents within 3.8 percent of nominal at every
corner (ratio bench, Section 5.2), so these figures scale little with the
process corner beyond the logic's own current. The wake current lies 94 uA
above the armed current at tt and 200 uA above it at ff_hot in the fine
range, and at ss_cold within 10 uA of it. The iref pin comes down from the bench supply after enable
and holds nbias above its final level for the first few tens of
nanoseconds, so every bias leg runs high then.

The average power at a conversion rate f follows from these figures. With en
held high, the monitor draws the armed power between conversions and the cycle
energy for each, so the average is P_armed + f (E_cycle - P_armed t_cycle).
Converting continuously, with each pair of edges arriving at ready, it draws
the cycle power at f = 1 / t_cycle. The following table gives both for each
range at each corner, for the conversions of the table above. With en raised
for each conversion instead, the average at 10 kS/s of 40 ns coarse
conversions is the power bench's 2.12 uW at tt (Section 5.2).

=======  =============  ==========================  ===============  ======================
Corner   Range, delay   en held high, 10 kS/s (uW)  continuous (uW)  continuous rate (MS/s)
=======  =============  ==========================  ===============  ======================
tt       fine, 2 ns     791.1                       936.6            9.76
tt       coarse, 40 ns  694.9                       832.3            5.33
ss_cold  fine, 2 ns     603.0                       708.7            9.76
ss_cold  coarse, 40 ns  520.1                       617.5            5.26
ff_hot   fine, 2 ns     1020.3                      1222.1           10.26
ff_hot   coarse, 40 ns  913.4                       1098.0           5.41
=======  =============  ==========================  ===============  ======================

5.4 Input range
---------------

The PMOS bulks of the matrix's transmission gates, and the PMOS gates of every
opened switch, sit at vdd. An input above vdd therefore leaks through its
opened gates into the reference tap that a closed gate holds on the same
comparator input, and moves every tap of the ladder. The inmux_range testbench
drives both inputs of the matrix (schematic, ladder enabled, selects of one
mode) through 1 kOhm from a source swept from 0.3 V below vdd to 0.6 V above
it, and finds the overshoot at the pins at which a tap has moved by 1 mV and
by 10 mV from its value with the inputs at vdd. The 1 mV is the ladder's own
settling tolerance at ready. A copy with en low gives the pins' current in
power-down.

The bench has no row, so ``signoff run`` leaves it out. It was run at
revision db85c6e with ``signoff sim CONFIG inmux_range --corner CORNER
--samples 0 --at mode=0,1,2,3 -j 1``, where CONFIG included
signoff/pyrtic.toml and added the bench benches/inmux_range.sp, which
signoff/pyrtic.toml now lists itself. The matrix and ladder are unchanged
since. The run marked vdd 1.08 V adds ``--at vdd=1.08``
at ff_hot, so vdrv stays at 1.32 V there. The following table gives the worst
mode at each corner, which is the pulse mode (10), whose three opened gates
lead to r50. The shift at vdd is the worst tap's move with the inputs at vdd
against the inputs 0.3 V below vdd. The overshoots (over) are those at the
pins at which the worst tap has moved 1 mV and 10 mV beyond its value with the
inputs at vdd. The pin currents are those into both pins together, at vdd and
at the 1 mV overshoot, and into the pins of the copy with en low (off) at vdd.
A negative current flows out of the pins.

==================  =======  ========  ====  =================  ===============  ================  ==============  ===============  =============
Corner              vdd (V)  vdrv (V)  Mode  Shift at vdd (mV)  Over, 1 mV (mV)  Over, 10 mV (mV)  Pins, vdd (nA)  Pins, 1 mV (nA)  Off, vdd (nA)
==================  =======  ========  ====  =================  ===============  ================  ==============  ===============  =============
tt                  1.2      1.2       10    0.02               118              189               0.6             19.5             0.34
ss_cold             1.08     1.08      10    0.00               266              321               0.0             13.0             0.01
ff_hot              1.32     1.32      10    1.51               19               76                43.8            72.5             27.26
ff_hot, vdd 1.08 V  1.08     1.32      10    1.57               22               83                -105.5          -76.2            19.81
==================  =======  ========  ====  =================  ===============  ================  ==============  ===============  =============

An input may therefore exceed vdd by at most 19 mV, a bound that the ff_hot
corner sets. vdrv, the input's high level, is held to the same bound, so vdrv and vdd
should come from one rail. At ss_cold the bound is about 266 mV, and the
crossing run of delay_2ns at ss_cold with vdrv at 1.32 V read +1.2 LSB, as at
ss_cold itself (record "Pyrtic block benches at crossings", revision 0213787).
At ff_hot with vdd at 1.08 V and vdrv at 1.32 V, an input at vdrv is 240 mV
above vdd, far beyond the 22 mV found there. Note that even with the inputs
at vdd, the opened gates at ff_hot hold r50 1.5 mV above its value with the
inputs 0.3 V lower, which every sign-off run at ff_hot includes.

6 Typical performance
=====================

The following table gives the fine-range count of a delay at tt (record "Pyrtic
delay sweep and hold node", Section 1, `make sweep-delay` on revisions
5dbb8e9, df50265 and 5368336, whose circuit, benches and configuration are the
same, and whose circuit and benches are those of CI d257803; this is the run
sweep below). The run at
0.5 ns was voided by signoff sim because the idle gate of the steering pair
never crossed mid-supply, and its count is the one the bench read at done.

===========  =====  ===========
tdelay (ns)  count  error (LSB)
===========  =====  ===========
0.5          2      -1.23
1.0          7      +0.64
1.5          11     +1.40
2.0          14     +1.10
2.5          17     +1.00
3.0          20     +0.74
3.5          23     +0.55
===========  =====  ===========

The following table gives the 2 ns delay at tt with vdd or the temperature
moved (sweep, Section 2). vdd is set alone, so vdrv stays at 1.2 V.

============  =====  ===========
condition     count  error (LSB)
============  =====  ===========
1.08 V, 27 C  14     +1.16
1.2 V, 27 C   14     +1.10
1.32 V, 27 C  14     +1.14
1.2 V, -40 C  14     +1.09
1.2 V, 85 C   14     +1.25
============  =====  ===========

The two tables above are of revisions 5dbb8e9 to 5368336, whose discharge
started on the falling clock edge and whose benches ran on a 100 ps step;
they are not redone for this revision, whose 2 ns delay reads 12 (-0.67 LSB)
at tt (delay_2ns, CI 82c7934).

The following table gives the hold node and the window at the three corners
against the budgets of the error terms (delay_2ns, CI 82c7934), with cmp_eod's kick and lag from its own bench in the sweep (Section 4).
The rounding interval is held to 1.25 ns within 60 ps. The window is within
its budget at every corner (negative: shorter than the comparator outputs'
interval), but only as the sum of a core share of +25 to +54 ps and a ctrl
share of -45 to -79 ps, each over the budget (pending list, window_skew);
the other delay_2ns figures miss theirs and are on the pending list, and
cmp_eod's meet theirs.

================  ======  ======  =======  ======
Figure            Budget  tt      ss_cold  ff_hot
================  ======  ======  =======  ======
vhold_drift_mv    1       4.10    4.98     8.05
reset_offset_mv   1       0.82    2.20     1.01
window_skew_ps    30      -16.9   -14.9    -2.6
rounding_ns       1.25    1.73    1.15     1.99
cmp_eod kick_mv   1       -0.573  +0.850   -0.226
cmp_eod lag_ns    0.3     0.274   0.293    0.254
================  ======  ======  =======  ======

7 Shortest delay and pulse
==========================

On the extracted core at tt, 1.0 ns is the shortest delay of the sweep read
within 1 LSB (7, +0.64 LSB), and 0.5 ns reads 2 (-1.23 LSB) in a run that
signoff sim voided (sweep, Section 1). Before the edge selection, on the
core's schematic, 0.5 ns read 3, 2 and 3 at tt, ss_cold and ff_hot (-0.2, -1.2
and -0.2 LSB), and 0.2 ns read 0 at every corner with no overrange, because
the 127 to 162 ps window between the comparator outputs never opens the
steering pair (pending list, short_delay). Fine-range pulses read within 1 LSB
from 1.351 ns at the pin at tt, 1.780 ns at ss_cold and 1.100 ns at ff_hot,
against 0.5 ns (record "Fine-range pulse widths", `make sweep-pulse` on
revision e0e6991, before the discharge start moved to the rising edge). Those
pulses have the edges of the delay benches' kit buffer, about 540 ps at the
pin, and this row is not met. With 200 ps edges a 2 ns high pulse reads
+0.14, +2.51 and +0.07 LSB at tt, ss_cold and ff_hot (pulse_2ns, CI
82c7934), because the stop comparator's second decision comes late after a
fast edge (comparator term +1.66 LSB at ss_cold).

8 Area
======

The converter core is 46,413 um2 (core.area_um2, clean-clone CI run of revision
82c7934).

9 Figures
=========

The core's layout is shown below, drawn from build/gds/core.gds of revision
82c7934 by `make layout-plot`. The hold buffers' three rows are at the bottom.

.. image:: core_layout.png

The three plots below are not yet redrawn from the present sweeps. `make
plots` draws them from doc/delay_sweep.csv and doc/model_transfer.csv, and
needs matplotlib, which this machine lacks; they show the delay sweep of
revisions acdbd23 and d822ddb and the model sweep of revision d3ee81e, before
the edge selection, when the 2 ns delay read 13 at tt. The tables of Sections
6 and 10 give the present figures.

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
model bench's figures (run CI 82c7934). The model reads 0.75, 0.37 and
0.85 LSB below the transistors' analog code at tt, ss_cold and ff_hot, and
the counts differ by 0, 0 and 1.

=====================================  ==========  ==========  ==========
Figure                                 tt          ss_cold     ff_hot
=====================================  ==========  ==========  ==========
model count, 2 ns                      12          13          11
model fractional code, 2 ns            11.719      12.537      11.378
transistor count, 2 ns                 12          13          12
transistor code_analog, 2 ns           12.467      12.906      12.231
model_agreement (LSB)                  0           0           1
model_inl, 0.2 to 3.9 ns (LSB)         0.62        1.70        0.25
gain against 1 code a LSB (%)          +3.91       +8.85       +2.37
jitter estimate from .noise (LSB rms)  0.062       0.055       0.069
=====================================  ==========  ==========  ==========

The INL and the gain are those of a straight line through the model's codes
from 0.2 to 3.9 ns. Windows shorter than the steering pair's opening read
low, and at ss_cold the pair opens fully only from about 1 ns, so the line
through that span is steep and its INL large (note "Pyrtic converter model",
Section 6).

The jitter is an estimate from .noise, because ngspice has no periodic noise
analysis and its devices are silent in transient. It takes the input-referred
noise of the comparators and of the core over their bandwidth and divides it
by the slope that each one sees. The model's sweeps at the supply and
temperature ends and the jitter against the input edge rate are in the record
"Pyrtic model sweep". At 85 C the model reads 13 where the transistors read
14, 1 LSB apart.
