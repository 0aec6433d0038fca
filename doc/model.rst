==================================
Pyrtic converter model
==================================

The model in model/pyrtic_model.py predicts the count of a fine-range
delay from figures of the blocks at one corner. The command bench model
(model/bench.py) simulates those blocks through the sign-off header and
netlist at the corner it runs at, fits the model's parameters, predicts the
count of a 2 ns delay and compares it with a whole-circuit run of its own.
Every figure below is from the model unless it is marked as a transistor
figure.

1 Equations
===========

A delay T between the pins is converted as follows. The comparator delay d
depends on the slope S and the overdrive Vod at each comparator input.

=====================  ==========================================================
Quantity               Model
=====================  ==========================================================
event interval         Tev = T + (Tin - Tsrc) + d(S_stop) + load_stop - d(S_start)
charge window          Tw = Tev + skew_window, closed by the time-out at 3 clocks
held voltage           Vh = charge(Tw) + v_close + v_reset
ramp                   Tr = t_sink_lag + integral of dV / s_dis(V) from 0 to Vh + v_drift
decision               t_x = Tr + lag_eod - r
fractional code        code = t_x / Tclk + 1/2
count                  floor(code), saturated at 63, ovr above 26
=====================  ==========================================================

The comparator acts as a cascade of integrators of fractional order m. Its
output turns once S (t^(m+1) - (t - tr)^(m+1)) / Gamma(m + 2) reaches a flux
K, where tr = Vod / S ends the input ramp, and the delay is d0 plus that time.
charge(t) is the core's charge curve read every 0.1 ns from the window's
opening, so the slow opening of the steering pair and the fall of the charge
slope over the window are both in it. s_dis(V) is a straight fit of the
discharge slope against the level of vcap above vhold. lag_eod is the time
after the crossing from which a latch edge decides "below", and r is the
rounding interval from the sink's switching to the first counted edge.

2 Block runs
============

The bench runs the following decks at its corner, each on one thread, while
the whole-circuit 2 ns run (benches/delay_2ns.sp) goes beside them.

=============================  ==============================================================
Deck                           Parameters
=============================  ==============================================================
model/decks/cmp_ct_drive.sp    d0, m and K from steps of 10 to 300 mV and ramps of 0.48 to
                               9.6 V/ns, and load_stop from a stop comparator with its
                               lighter event load
model/decks/front.sp           Tin, S_start, S_stop and Vod, from the pins through inmux to
                               both comparators with ctrl's event loads
model/decks/timing.sp          skew_window, v_reset, v_drift, r and the charge over the
                               window, with ctrl's window and discharge-start cells around
                               the extracted core and cmp_eod
model/decks/core_ramp.sp       charge(t) and s_dis(V) of the extracted core
model/decks/eod_edge.sp        lag_eod and the latch delay against overdrive
model/decks/noise.sp           input-referred noise of cmp_ct, cmp_eod and the core (.noise)
benches/ratio.sp               fine and coarse current ratios of the extracted core
=============================  ==============================================================

The fits are as follows. d0, m and log K are fitted by least squares over the
nine comparator cases, from four starting orders. v_close is the charge over
the window of the timing run less charge(Tw) at that window. t_sink_lag is
the timing run's ramp less the integral of 1 / s_dis over the same voltage.
lag_eod is the midpoint between the latest crossing still read "below" and
the earliest read "above", in steps of 60 ps (failure note "Decision lag of
cmp_eod in the model"). The latch delay is fitted as a - tau ln(Vod) through
the cases that decided "below".

3 Jitter estimate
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

4 Results
=========

The model bench's figures at the three corners are given in the datasheet,
Section 10, and the model's sweeps at the supply and temperature ends in the
record "Pyrtic model sweep". At every corner the model's count equals the
transistors' count for the 2 ns delay, and its fractional code lies within
0.05 LSB of the whole circuit's code_analog (13.438 against 13.479 at tt,
13.915 against 13.952 at ss_cold, 13.043 against 13.028 at ff_hot). At
ff_hot both codes lie within 0.05 LSB of a rounding boundary, so a change of
either by that much can move one count and not the other.

5 Limits of the model
=====================

The model reads each term from its own block run, not from the whole
circuit, and the terms do not each match the whole circuit. The following
table compares them at tt, with the whole circuit's figures from the
CI run of revision 70e1774 and the differences in LSB of the count.

========================  ============  =============  ================
Term                      Block run     Whole circuit  Difference (LSB)
========================  ============  =============  ================
window skew               35.1 ps       56.9 ps        -0.14
reset offset              4.39 mV       2.83 mV        +0.14
vhold drift               1.17 mV       3.43 mV        -0.20
rounding interval         0.187 ns      0.246 ns       +0.02
start-to-stop events      1957 ps       1959 ps        -0.01
========================  ============  =============  ================

These differences add up to -0.19 LSB, and the reset and drift terms cancel
in part. The rest of the 0.04 LSB gap at tt is in the charge and discharge
terms, which the block runs read on the same extracted core. The model's
agreement at 2 ns is therefore not a check of each term. The hold-node terms
differ because the timing deck drives the core from a rebuilt copy of ctrl's
cells, without the logic's wake and sequencing, and the pending items
hold_node and window_skew record the whole circuit's figures.

The front-end deck biases the comparators from ideal 5 uA diodes, and its
events are 1941 ps apart for a 2 ns source where the model's comparator law
gives 1957 ps. The comparator law leaves an rms residual of 59 to 91 ps over
its nine cases, most of it on the slowest ramp and the largest step. The
model assumes that every window opens the steering pair, which a window
shorter than 127 to 162 ps never does on transistors (short_delay).
