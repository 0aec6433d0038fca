==========================================
Power bench that stopped and read a tail
==========================================

1 Failure
=========

The power bench runs one 40 ns coarse conversion at tt on the extracted
core. Under the sign-off configuration (KLU) it stopped at 167.4 ns with
'timestep too small' in the output branch of the bench's delay element, so
the power row had no figure. A copy of the deck on Sparse 1.3 read 4.49 uW
against 2.5 uW, of which 2.61 uW was idle power (2.17 uA from vdd, read 20 to
80 ns after en fell). The leakage bench reads 28.8 nA at tt, so a static
2.17 uA was not expected.

2 Cause
=======

2.1 Stop in the delay element
-----------------------------

The fixture delays the second edge with an ngspice transmission line. After
each accepted time point the line compares the slope of its input with the
slope at the point before. When the two differ by more than the larger one
plus 1 V/s, which happens whenever the slope changes sign, it sets a
breakpoint one delay later. The first edge (trig1) rose at 111.9 ns and then
sat at 1.2 V with a ripple of microvolts, whose slope changes sign at almost
every point. Every
busy stretch of the conversion therefore came back 40 ns later as a crowd of
breakpoints. The run had 112 time points in the nanosecond from 127 ns and
87 in the one from 166 ns, and it stopped at 167.4 ns with a step of
1.25e-22 s. The same deck without the line finishes on KLU.

2.2 Current after en falls
--------------------------

The current is a tail, not a static draw. An exploratory copy of the bench
fed each block from vdd through its own zero-volt source (Sparse 1.3, the
delay element of section 3, run to 900 ns). The following table gives the
average current of each block over whole clock periods after en falls.

============  =======  =======  =======  =======  =======  =======  =======
After en      pwr      inmux    start    stop     core     cmp_eod  vdd
============  =======  =======  =======  =======  =======  =======  =======
20-40 ns      22.6 nA  171 nA   41 nA    41 nA    2933 nA  63 nA    3271 nA
60-80 ns      5.7 nA   60 nA    12 nA    12 nA    1176 nA  25 nA    1292 nA
100-120 ns    4.0 nA   24 nA    7.0 nA   7.1 nA   490 nA   16 nA    548 nA
200-220 ns    3.0 nA   4.9 nA   3.8 nA   3.8 nA   65 nA    8.9 nA   89 nA
300-320 ns    3.1 nA   3.0 nA   2.8 nA   2.8 nA   17 nA    6.4 nA   35 nA
600-620 ns    2.8 nA   2.5 nA   1.9 nA   1.9 nA   8.2 nA   3.7 nA   21 nA
============  =======  =======  =======  =======  =======  =======  =======

Nearly all of it is the core recharging vbase. In power-down xvbsw opens the
bottom of the vbase divider, and the 95 um rhigh top resistor then charges
vbase from 0.42 V to vdd. vbase reads 0.66, 0.85, 1.06, 1.17 and 1.20 V at
20, 40, 80, 150 and 250 ns after en falls (KLU run of the bench with the delay
element of section 3, to 600 ns), a time constant of 45 ns. From 20 to 120 ns the core's
current is vdd minus vbase over 151 kOhm within 2 percent, which is the top
resistor. The node therefore holds about 0.3 pF: its 0.1 pF capacitor,
0.11 pF of extracted wiring to vss, the gates of both hold buffers and the
coupling to its shield. The charge is about 0.23 pC, or 0.28 pJ. The old
bench read this tail 20 to 80 ns after en fell and counted it as idle power
for the whole 100 us period.

The remaining 21 nA at 600 ns still falls by about 1 nA every 50 ns. Every
block draws a few nA more than in power-down before the conversion, the core
most, and nodes left floating by the power-down switches still drift (the
hold buffers' tail nodes fall from 0.90 V to 0.57 V within 340 ns). This
part is not traced to single devices. Before the conversion, from the
power-down operating point with the clock running, the same deck draws
7.5 nA. The leakage deck, set to this bench's pins, draws 29 nA at tt from
its own operating point. The two operating points differ in the floating
nodes, so the idle current at tt lies between about 7 and 29 nA, depending
on their history. No device draws a static current, and pwr is unchanged.

3 Fix
=====

The power bench makes its second edge with an event-driven buffer between
two XSPICE bridges, which sets no breakpoints of its own. The shared
fixture is unchanged, so no other bench changes.

The bench now reads idle power from 21 to 1 ns before en rises, where the
supply current has settled within 10 ns of the first clock edge (ten is
60 ns). It integrates the conversion energy from 1 ns before en rises until
150 ns after en falls. At that point the tail still draws about 0.3 uW, but
only about 0.02 pJ of its energy is left. Idle power read after the
conversion would need several hundred nanoseconds more of the run, which the
bench's time-out does not hold, and the level there still drifts.

The following table gives the figures of the bench at tt on the extracted
core (signoff sim of revision 2797391, sign-off configuration with KLU).

=======================  ===========  ===========
Figure                   Before       After
=======================  ===========  ===========
energy_pj                188.8        189.04
idle_nw                  2610         5.9
tail_nw                  (none)       355
average_uw               4.49         1.90
run time                 50 min       21 min
=======================  ===========  ===========

The figures before come from the copy on Sparse 1.3. In power-down each
clock edge moves vddl by about 10 mV, and the supply carries up to 0.6 uA of
displacement current between edges, so an average cut at the nearest time
points reads the idle current about 3 nA low (4.8 nA where the running supply
integral read at the window's exact ends gives 7.5 nA, or 5.9 against 9.1
nW). average_uw is 1.90 uW either way. The exact-end reading was run and is
not in this revision. With 29 nA of idle current, the highest level seen in
power-down at tt, the average would be 1.93 uW.
