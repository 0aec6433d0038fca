==========================
Pyrtic bench delay element
==========================

Every whole-circuit bench takes its second edge, or a stop copy of a step,
from bench_delay in benches/fixture.spice. The element is a node slewed at
vdd / (2 td) from the crossing of its input, which crosses vdd/2 exactly td
later, and a tanh that turns it back into an edge (Section 5). It has no
transmission line and no XSPICE instance. It replaced a matched 50 ohm
transmission line, the modes bench's own slewed node and the local
event-driven buffer that the power and supply_en benches carried.

An event-driven element (adc_bridge, d_buffer, dac_bridge) was built first,
as the plan proposed. It was exact but did not save CPU, so it was replaced.
Sections 1 to 4 describe it and its runs.

1 Event-driven element
======================

The following table gives the parts of the element in signal order.

==============  ===========================  ======================================
Part            Value                        Purpose
==============  ===========================  ======================================
bsharp          tanh of trig, 5 mV wide      step at the crossing of vdd/2
rlag, clag      10 ohm, 100 fF (1 ps)        crossing resolved by truncation control
asense          adc_bridge at vdd/2, 1 ps    digital copy of the edge
ahold           d_buffer                     td less the other delays
adrive          dac_bridge, 60 / 40 ps       rising and falling ramps, 0 to vdd
==============  ===========================  ======================================

The buffer's rising delay is td less 1 ps (bridge), 0.69 ps (RC lag) and
30 ps (half of the rising ramp), and its falling delay is td less 1 ps,
0.69 ps and 20 ps. td must therefore exceed about 32 ps. The ramps switch
the kit buffer of bench_edge as an and2_1 edge does at tt (design failure
note "Event-driven bench delay late by one step").

The following table lists the users.

==========  ====================  ==================================
Bench       td                    Input
==========  ====================  ==================================
delay_2ns   tdelay, 2 ns          and2_1 launch gate
pulse_20ns  twidth, 20 ns         and2_1 launch gate
power       tdelay, 40 ns         bench start latch
supply_en   tback and tdelay      bench start latch, nor2b_1 pulse
lead        tlead, 2 ns           bench start latch
range_step  50, 20, 2 and 20 ns   bench stages and smooth B-sources
==========  ====================  ==================================

2 Accuracy
==========

The following table gives the interval of the two edges less 2 ns in
delay_2ns at tt, read at vdd/2 (equal to vdrv/2 at tt) from time points
written by copies of the two runs of Section 3. The copies add the saved
nodes, the counters and a raw file to the deck and were run by ngspice
directly in each run's folder.

================================  ==================  ==============
Node                              Transmission line   bench_delay
================================  ==================  ==============
trig (fixture output)             +2.57 ps            +0.14 ps
drv (kit buffer, before 1 kOhm)   -16.77 ps           -17.17 ps
pin (vin2 less vin1)              -24.86 ps           -25.48 ps
================================  ==================  ==============

The line's own delay is exact, and its +2.57 ps is the interpolation
between its 20 to 30 ps steps at trig2. The element's sensing RC forces
steps of 0.05 ps around the crossing of trig1.

The interval at the pins is 1.975 ns with either element, and pin_lsb reads
-0.159 LSB with the line and -0.163 LSB with bench_delay. The 25 ps is not
the fixture's. bench_delay feeds the two bench_edge instances edges within
0.2 ps of 2 ns apart, but vin1 and vin2 load them differently. vin1 rises in 548.7 ps and
vin2 in 527.4 ps (10 to 90 percent of vdrv), against 550.0 and 528.6 ps with
the line, and drv follows its pin through the 1 kOhm resistor. Both edges
take about 530 to 550 ps at the pins with the monitor's inputs on them, not
the 200 ps of bench_edge's own comment. The second edge has the shape of the
first within the same 21 ps difference that the line gave.

In a check deck of the fixture alone, with 15 fF on each pin, bench_delay
read td within -0.03 to +0.32 ps at trig and -1.2 to -0.7 ps at the pins on
three rising and three falling edges, and the line -1.8 to -0.9 ps at the
pins. That deck is outside the repository and is described in the design
failure note.

3 Run time
==========

delay_2ns ran at tt on the extracted core once for each fixture, side by
side on one thread each, with
``signoff sim signoff/pyrtic.toml delay_2ns --corner tt --samples 0 -j 1``
and ``--out build/d2_before`` in a worktree of revision c64d98c (line) and
``--out build/d2_after`` at revision 35c2fb1 (bench_delay). CPU times are
the user time of ``/usr/bin/time`` around signoff sim, and the counters
come from the copies of Section 2, also run side by side. The following
table gives the results, with a third and fourth copy of the deck run
side by side afterwards. In the third, trig2 comes from a PWL source at a
fixed time, which no real bench can use, and in the fourth from the bare
bridges without the sensing RC.

=====================  ===========  ===========  ==========  ===========
Figure                 line         bench_delay  PWL source  bare bridges
=====================  ===========  ===========  ==========  ===========
CPU of signoff sim     642.8 s      715.6 s      --          --
analysis time, copy    611.0 s      676.9 s      329.9 s     630.0 s
accepted time points   10,684       7,503        3,730       7,580
rejected time points   320          2,516        546         2,564
Newton iterations      34,367       37,046       19,237      37,476
count                  13           13           13          14
error_lsb              +0.2         +0.2         +0.2        +1.2
pin_lsb                -0.159       -0.163       --          -0.120
skew_ps                -24.80       -25.50       --          -18.80
window_skew_ps         46.15        57.15        52.20       57.55
code_analog            13.388       13.454       --          --
wake_ns                109.573      109.566      --          --
=====================  ===========  ===========  ==========  ===========

The event-driven element does not make delay_2ns faster. It takes 30
percent fewer accepted time points than the line, but eight times as many
are rejected, and the run costs 11 percent more CPU. The bare bridges cost
the same, so the sensing RC is not the cause. With no XSPICE instance in
the circuit the run takes half the CPU, so the line and the XSPICE bridges
each double the run time at this revision. In the check deck of the fixture
alone, an adc_bridge or a dac_bridge alone raises the rejected points from
24 to 87 and 97 (126 with both). The mechanism inside ngspice is not found.
window_skew_ps moves by 11 ps between the runs, within the 15 ps by which
it follows the placing of the time points (pending item run_time).

The following table gives pulse_20ns and modes at tt on the extracted core
at revision c1751f6, where modes used bench_delay, run side by side on one
thread each with
``signoff sim signoff/pyrtic.toml BENCH --corner tt --samples 0 -j 1``,
beside the old figures.

==================  ================  ====================================================
Figure              bench_delay       Old figure and its source
==================  ================  ====================================================
pulse_20ns CPU      734.5 s           9 to 18 minutes for delay_2ns and pulse_20ns
                                      (pending item run_time, revision 4c8baef)
pulse_20ns error    +1.10 LSB (17)    +1.10 LSB (17), results table of README.md
                                      (clean-clone CI of revision 70e1774)
width_ns            19.874            19.83 to 19.87 (15.86 to 15.90 LSB true at
                                      every corner, pending row pulse_20ns)
window_skew_ps      38.55             31.1 (record "Pyrtic conversion error terms",
                                      revision 11d487d)
modes CPU           1,661 s           862 s alone, slewed node (design failure note
                                      "Four-conversion run beyond its time-out")
max_abs_error_lsb   1.56              1.54, results table of README.md (CI of 70e1774)
codes               8, 8, 13, 14      8, 8, 13, 14 (same design failure note)
==================  ================  ====================================================

modes took about twice the CPU of its slewed node, so it would not stay
inside its 45-minute time-out with eight runs sharing the machine. modes
therefore keeps its slewed node from revision 1904b70 on, and the row above
is the only run of modes with bench_delay. Its pins read a 2.014 ns pulse
and a 1.990 ns delay, read at the pins as before. No time-out of the
sign-off configuration can come down.

4 Not run
=========

lead ran once at tt with bench_delay (revision c1751f6, beside modes) and
did not finish within its 30-minute time-out, so it gave no figure. How long
it takes with the line at this revision was not measured, and the cause is
not traced. No row of the specification uses lead. range_step, power and
supply_en were not run with the new element, and no bench was run at
ss_cold or ff_hot. The ramps match an and2_1 edge at tt,
so at the other corners and behind the start latch or nor2b_1 the pins can
see a few picoseconds more or less than td. Every bench reads its true
intervals at the pins. The local buffer of power and supply_en added 26 ps
to td (1 ps of bridge and half of a 50 ps ramp), which bench_delay takes
off, so supply_en's pins_ns is expected to read about 26 ps less.

5 Slewed node
=============

bench_delay now drives a 1 pF integrator from a tanh of its input with
1 pA x vdd / (2 td) per volt of error, limited by a 10 mV tanh, and a second
tanh turns the integrator's crossing of vdd/2 into the output edge. The
second tanh spans 10 ps of the integrator's slew at any td. With a fixed
20 mV width its edge took 0.6 ns at td = 4 ns and 3 ns at 20 ns, and the
slow edge put the pins 63 ps further apart than 4 ns at ss_cold. Its input must stay put for 2 td after each edge, which every
launching latch and pulse of the benches does (supply_en's pulse was
lengthened to 2 tdelay + 20 ns for this). The delay benches pass both edges
through a kit and2_1 of their own after the launch gate and the delay, so
both pin edges leave the same cell.

The following table gives the whole-circuit runs at tt with the slewed node,
each on one thread, with
``signoff sim signoff/pyrtic.toml BENCH --corner tt --samples 0 -j 1`` and
``/usr/bin/time``, beside the runs of Section 3. The CPU of the transmission
line is from Section 3 for delay_2ns and pulse_20ns. For modes and power the
old figures are the clean-clone CI run of revision c64d98c, wall time of
each run with eight runs sharing the machine, so they are not CPU times.

==========  ===============  ==================================  ==========
Bench       Slewed node      Old figure                          Revision
==========  ===============  ==================================  ==========
delay_2ns   348.7 s          642.8 s line, 715.6 s XSPICE        2b3f3de
pulse_20ns  425.2 s          734.5 s XSPICE                      2b3f3de
modes       969.7 s          1,661 s XSPICE alone, 1,385 s CI    e6c7594
power       770.2 s          1,913 s in CI (XSPICE buffer)       2b3f3de
==========  ===============  ==================================  ==========

With both edges through their own and2_1, delay_2ns reads 2.0164 ns at the
pins at tt and 1.9652 ns at ss_cold, against td = 2 ns, and counts 14 at
both (error_lsb +1.10 and +1.42 against the interval at the pins, revision
020dbdf, the same command with ``--corner tt`` and ``--corner ss_cold``). The
difference comes from the monitor's own loads on vin1 and vin2. Without the
second and2_1 the tanh edge reached the pins 2.0296 ns apart at ss_cold and
the count read 15 (+2.01, revision 2b3f3de). These figures were taken with
the 20 mV output tanh and a 100 ps step. With the fixed-width edge and a
50 ps step the pins are 21, 34 and 27 ps closer than td at tt, ss_cold and
ff_hot (delay_2ns, signoff sim of revision f69adbc), since the second edge
now reaches its and2_1 faster than the first.
