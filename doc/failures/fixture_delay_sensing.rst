==========================================
Event-driven bench delay late by one step
==========================================

1 Failure
=========

The first event-driven bench_delay was an adc_bridge at vdd/2 with delays of
1 ps, a d_buffer of td less 21 ps and a dac_bridge with 40 ps ramps. It
delayed a kit and2_1 edge by 3.1 to 8.1 ps more than td on rising edges and
6.1 ps more on falling ones at tt. The transmission line that it replaced
gave td within 0.5 ps in the same run. At the pins, behind the kit buffer of
bench_edge and 1 kOhm, the rising intervals scattered from -3.3 to +3.1 ps
around td.

The run was a check deck of the fixture alone, outside the repository: a
kit and2_1 launching three rising and three falling edges at odd instants
into bench_delay and the transmission line side by side (td 2 ns), each
followed by bench_edge with 60 fF on the pin. It ran through
``signoff sim`` at tt on a working copy of revision c64d98c.

2 Cause
=======

2.1 Sensing
-----------

adc_bridge compares its input with the threshold only at accepted time
points and queues its event at the first point past the crossing, without
interpolation. On a kit edge of 44 ps (10 to 90 percent) the solver's steps
are 3 to 8 ps, so the delay grew by an amount set by where the steps fell.

2.2 Ramp shape
--------------

The and2_1 output rises more slowly than it falls. A 40 ps linear ramp
switched the kit buffer of bench_edge 3 to 6 ps earlier than the and2_1's
rising edge did, and matched its falling edge within 0.5 ps.

3 Fix
=====

The adc_bridge now senses a 1 ps RC (10 ohm, 100 fF) behind a 5 mV wide
tanh threshold at vdd/2. The capacitor holds 0.12 pC, well above the charge
tolerance of the truncation control, so the solver cuts its steps to
resolve the RC's crossing. The buffer's delay is reduced by the RC's lag of
0.69 ps. In the check deck with 15 fF on each pin the delay at trig is now
td within -0.03 to +0.32 ps, and the deck takes 1,091 time points against
953 for the bare bridge, about 11 more for each edge.

The ramps were set by a sweep of the same deck. The following table gives
the interval at the pins less td for each pair of ramps.

========  ========  ===========  ===========
t_rise    t_fall    rising (ps)  falling (ps)
========  ========  ===========  ===========
55 ps     35 ps     -0.16        -2.00
60 ps     40 ps     +0.58        -0.10
65 ps     45 ps     +1.45        +1.66
70 ps     38 ps     +1.48        -0.85
========  ========  ===========  ===========

The element uses 60 and 40 ps. Note that ngspice's interpolation of the
slow pin edge scatters these readings by about a picosecond, and the
transmission line in the same deck read -1.8 to -1.6 ps rising and -0.9 ps
falling at the pins. The ramps match an and2_1 edge at tt, which launches
delay_2ns and pulse_20ns. Other launching cells and corners can see a few
picoseconds at the pins, which every bench reads at the pins itself.
