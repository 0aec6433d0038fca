==================================
Pyrtic converter model
==================================

The model in model/pyrtic_model.py predicts the count of a fine-range
delay from figures of the blocks at one corner. The command bench model
(model/bench.py) simulates those blocks through the sign-off header and
netlist at the corner it runs at, takes the model's parameters from them,
predicts the count of a 2 ns delay and compares it with a whole-circuit run
of its own (benches/delay_2ns.sp). No block run is a 2 ns conversion, so the
2 ns count is a prediction. Every figure below is from the model unless it is
marked as a transistor figure.

1 Equations
===========

A delay T between the pins is converted as follows. The comparator delay d
depends on the slope S and the overdrive Vod at each comparator input.

=====================  ==========================================================
Quantity               Model
=====================  ==========================================================
event interval         Tev = T + (Tin - Tsrc) + d(S_stop) + load_stop - d(S_start)
gate window            Tg = Tev + skew_gate
charge window          Tw = Tg + skew_pair(Tg), closed by the time-out at 3 clocks
held rise, long        rise = charge(Tw) + v_close(Tg), for Tg from Tg1 up
held rise, short       rise = held(Tg), below Tg1 (steering pair left part way)
held voltage           Vh = v_reset + rise
ramp                   Tr = t_sink_lag + integral of dV / s_dis(V) from 0 to Vh + v_hold
ramp, first mV         Tr = start(Vh + v_hold) below 16 mV, and 0 at or below vhold
crossing               t_c = Tr - r
decision               t_x = t_c + lag_eod
fractional code        code = t_x / Tclk + 1/2
count                  round(code), that is floor(code + 1/2), saturated at 63
=====================  ==========================================================

The comparator acts as a cascade of integrators of fractional order m. Its
output turns once S (t^(m+1) - (t - tr)^(m+1)) / Gamma(m + 2) reaches a flux
K, where tr = Vod / S ends the input ramp, and the delay is d0 plus that time.
The gate window is the window at the inputs of ctrl's window gate (start_seen
rising to stop_open falling), and the charge window that of the steering
pair, between the midpoints of its two gate edges. charge(t) is the core's
charge curve read every 0.1 ns from the pair's opening, so the slow opening
of the pair and the fall of the charge slope over the window are both in it.
held(Tg) is the rise of vcap held after the core windows that leave the
steering pair part way, that is, in which one of its gates does not pass its
midpoint. Tg1 is the gate window of the shortest core window that switches
the pair, and between the longest window left part way and Tg1 the rise is
the straight line between the two.
s_dis(V) is a straight fit of the discharge slope against the level of vcap
above vhold, and start() the time that the sink takes for its first
millivolts. lag_eod is the time after the crossing from which a latch edge
decides "below", and r the rounding interval from the sink's switching to
the first counted edge.

The whole circuit's code_analog is read at the crossing, (t_c / Tclk + 1/2)
in this notation, and its count is the rounded code. The bench prints the
model's crossing code (model_crossing_code) beside it, and the model's code
with the lag (model_code), whose rounding is the model's count.

2 Block runs
============

The bench runs the following decks at its corner, two at a time, each on one
thread, while the whole-circuit 2 ns run goes beside them.

=============================  ==============================================================
Deck                           Parameters
=============================  ==============================================================
model/decks/cmp_ct_drive.sp    d0, m and K from steps of 10 to 300 mV and ramps of 0.48 to
                               9.6 V/ns, and load_stop from a stop comparator with its
                               lighter event load
model/decks/front.sp           Tin, S_start, S_stop and Vod, from the pins through inmux to
                               both comparators with ctrl's event loads, for 3 ns between
                               the pins
model/decks/timing.sp          skew_gate, v_reset, v_hold and r, with ctrl's
                               window and discharge-start cells around the extracted core
                               and cmp_eod, for events 3 ns apart
model/decks/core_ramp.sp       charge(t), s_dis(V), start() and t_sink_lag of the extracted
                               core, from a 3.2 ns window
model/decks/core_windows.sp    held(Tg), skew_pair and v_close from gate windows of 0 to
                               0.7 ns and of 1, 1.5 and 3 ns, on the extracted core
model/decks/eod_edge.sp        lag_eod and the latch delay against overdrive
model/decks/noise.sp           input-referred noise of cmp_ct, cmp_eod and the core (.noise)
benches/ratio.sp               fine and coarse current ratios of the extracted core
=============================  ==============================================================

3 Calibration
=============

d0, m and log K are fitted by least squares over the nine comparator cases,
from four starting orders. lag_eod is the midpoint between the latest
crossing still read "below" and the earliest read "above", in steps of 60 ps
(failure note "Decision lag of cmp_eod in the model"). The latch delay is
fitted as a - tau ln(Vod) through the cases that decided "below".

The core terms come from core runs alone, away from the 2 ns point.
charge(t) is read on vcap alone, because vhold dips by up to 6 mV while a
long window is open and recovers within about 2 ns of its close (failure
note "Core terms of the model read across a moving vhold"). t_sink_lag is
the core ramp's time from the sink's switching to 20 mV above vhold, less
the integral of 1 / s_dis over the same levels, and start() is read on the
same discharge at drops of 0.5 to 16 mV. Both are read on vcap less vhold,
so vhold's movement during the discharge is in them. The core ramp's window
is 3.2 ns, so its discharge starts no higher than a full-scale conversion's.

The core windows deck runs ten windows after resets of their own, each
released 6.6 ns before its window as in the timing deck and held for over
130 ns, because the reset of a charged vcap kicks vhold by up to 80 mV. The
held rise is read on vcap less vhold from 0.2 ns before the window gate
opens to 4 ns after it closes. Each window of 1 ns or longer that switches
the pair gives two terms at its gate window: skew_pair, its charge window
less its gate window, and v_close, its held rise less charge() at its charge
window, which holds both gate edges' injection and vhold's net shift. Both
are interpolated in the gate window between those windows and held at the
nearest one outside them. The pair's window grows faster than the gate
window over the first nanoseconds (skew_pair is -55.5 ps at 1 ns and
+44.5 ps at 3 ns at tt), so a skew taken from one length does not serve
another. A 1 ns window leaves the pair part way at ss_cold, so there it
joins the short windows, and the long terms come from the 1.5 and 3 ns
windows.

The timing deck runs events 3 ns apart and gives only the window forming and
hold-node terms: skew_gate against its events, v_reset as
vcap above vhold 0.2 ns before start_seen rises, v_hold as the change of
vcap above vhold from the core windows deck's read point (4 ns after the
gate closes) to the sink's switching, and r. Its held level and ramp are not
used, and the bench prints them beside the model's figures for the same
events as a check at 3 ns (check_3ns_held_mv against timing_3ns_held_mv, and
check_3ns_ramp_ns against timing_3ns_ramp_ns).

4 Jitter estimate
=================

ngspice has no periodic noise analysis, and its devices are silent in
transient, so the jitter is an estimate from .noise. Each comparator is held
at its trip point and its output noise up to 1 GHz is referred to its input.
cmp_eod is held with both stages on and the latch clock low, and its output
noise is divided by its gain. The core's noise is that of vcap in reset. The
comparators' noise moves each event by noise over the slope at its input, and
cmp_eod's and the core's noise move the crossing by noise over the discharge
slope. The .noise run uses Sparse 1.3, because KLU breaks .noise.

The poly resistors of the reference ladder make noise in that run. At the r50
tap the ladder gives 34.4 nV/rtHz at 1 MHz against 33.6 nV/rtHz for 4kT times
the tap's 68.2 kOhm at tt (tap_noise_ratio 1.02).

5 Results
=========

The following table gives the model bench's figures at the three corners,
from the clean-clone CI run of revision d257803 (`signoff run
signoff/pyrtic.toml`, the model bench at each corner), whose model, decks and
benches are those of this revision. The transistor figures are from each
run's own whole-circuit delay_2ns run on the extracted core. Codes at the
crossing leave out cmp_eod's lag, and each count is its code rounded.

===================================  ==========  ==========  ==========
Figure                               tt          ss_cold     ff_hot
===================================  ==========  ==========  ==========
model count, 2 ns                    14          14          13
model code with the lag              13.538      14.078      13.275
model code at the crossing           13.512      14.014      13.234
transistor count                     14          14          13
transistor code_analog               13.739      14.158      13.023
agreement_lsb                        0           0           0
crossing_gap_lsb                     -0.227      -0.145      +0.211
inl_lsb, 0.2 to 3.9 ns               1.236       1.497       1.229
jitter_lsb (estimate)                0.063       0.056       0.070
===================================  ==========  ==========  ==========

The following table gives the calibrated terms of the same runs.

===================================  ==========  ==========  ==========
Term                                 tt          ss_cold     ff_hot
===================================  ==========  ==========  ==========
t_sink_lag (ns)                      1.257       1.091       1.243
first long window, gate (ns)         0.998       1.497       1.000
v_close there (mV)                   11.73       10.58       12.31
v_close at 3 ns (mV)                 10.21       11.66       8.65
skew_pair there (ps)                 -59.0       -55.0       +14.5
skew_pair at 3 ns (ps)               +46.0       +120.0      +32.0
held rise at 0.4 ns gate (mV)        8.82        0.14        20.84
skew_gate (ps)                       -3.5        +34.4       -2.7
v_reset (mV)                         -0.37       -1.76       -0.45
v_hold (mV)                          -1.45       -0.00       -1.79
r (ns)                               0.179       -0.606      0.549
lag_eod (ps)                         66.0        160.7       101.4
Tev at 2 ns (ps)                     1973.3      1967.4      1981.1
held level at 3 ns, model (mV)       208.8       191.9       229.6
held level at 3 ns, timing (mV)      208.8       191.0       229.6
ramp at 3 ns, model (ns)             48.64       50.60       48.02
ramp at 3 ns, timing (ns)            48.47       50.16       47.90
===================================  ==========  ==========  ==========

The model's count equals the transistors' at every corner. Its code at the
crossing lies within 0.23 LSB of code_analog, and its ramp for the timing
deck's own 3 ns events within 0.45 ns of that deck's. Before the edge selection
and the event order (revisions b66c9f9, 5ffb86c and 4e0338e), the same bench
read 13, 14 and 13 on both sides.

6 Limits of the model
=====================

The following table compares the model's fine-range transfer at tt with
the transistor delay sweep (record "Pyrtic delay sweep and hold node", runs
of revisions 5dbb8e9, df50265 and 5368336, whose circuit and benches are
those of the CI run above). The model's codes are from `make model-sweep` on
revision e7d3f55, whose model and decks are those of the runs above (record
"Pyrtic model sweep"). Both codes are given at the crossing, without
cmp_eod's lag: the model's transfer holds the lag, and its 0.026 LSB at tt
(model code less crossing code in the table of Section 5) is taken off every
point. The counts are the rounded codes with the lag, as count() and the
benches compute them.

===========  ==========  ===========  ===========  ==========
Delay (ns)   Model code  Model count  code_analog  Transistor
                                                   count
===========  ==========  ===========  ===========  ==========
1.0          6.586       7            6.763        7
1.5          10.284      10           10.640       11
2.0          13.512      14           13.739       14
2.5          16.727      17           16.713       17
3.0          19.782      20           20.138       20
3.5          22.480      23           22.958       23
===========  ==========  ===========  ===========  ==========

Over these six delays the model's INL is 0.37 LSB and the transistors' 0.36
LSB, and both gains lie within 0.8 percent of one code a LSB (-0.7 and +0.4
percent). The model reads 0.01 to 0.48 LSB below the transistors, most at
1.5, 3.0 and 3.5 ns, and its count differs at 1.5 ns, where the
transistors' code lies 0.14 LSB above the rounding point. The whole
circuit's window skew does not grow steadily with the delay (65.0 ps at 1.5
ns, 53.0 ps at 2 ns and 81.7 ps at 3.0 ns in the record), while the model
holds the core windows' trend, so a sweep point can differ by up to about
0.5 LSB from the model while the 2 ns point agrees.

Below 1 ns the model follows the core windows deck. At tt it reads 0.2 and
0.3 ns as 0 and 0.5 ns as 2, as the transistors do (0.2 ns on the
schematic, 0.5 ns on the extracted core, where the run's window measure
found no opening). Between the longest window that leaves the steering
pair part way (0.7 ns at tt, 1 ns at ss_cold, 0.5 ns at ff_hot) and the
shortest that switches it, no core window was run, and the model draws a
straight line. model_inl over 0.2 to 3.9 ns is 1.23 to 1.50 LSB, most of it
from the dead zone of the short windows, and the stretch limit of 1 LSB is
missed at each corner run.

The timing deck drives the core from a rebuilt copy of ctrl's window and
discharge-start cells, without the logic's wake and sequencing, so its
hold-node terms are not the whole circuit's. The pending items hold_node and
window_skew record the whole circuit's figures. The front-end deck biases the
comparators from ideal 5 uA diodes, and the comparator law leaves an rms
residual of 68 (tt), 91 (ss_cold) and 59 ps (ff_hot) over its nine cases, most of it on
the slowest ramp and the largest step.
