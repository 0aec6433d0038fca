=====================================
CI run time over CI's own limit
=====================================

1 Failure
=========

The clean-clone CI run of revision e968446 took 128 minutes 17 seconds on
8 cores, over CI's own limit of 120 minutes, and that of revision 89f5c12,
with the same circuit and benches, 106 minutes 10 seconds. The project's
limit is 45 minutes and the specification aims at 30.

2 Cause
=======

The whole-circuit runs take nearly all of the time, and their time goes
into device evaluation. A copy of the delay_2ns deck of the e968446 run
at tt, run with ngspice on one thread with ``rusage all`` while other runs
shared the machine, took 601 s: 4,868 timepoints (253 rejected), 18,911
Newton iterations and 524 s of loading the devices, about 28 ms an
iteration. The circuit has about 3,300 transistors, each a PSP instance
that is evaluated at every iteration, and 2,196 of them are the kit cells
of ctrl. So a whole-circuit run costs what its timepoints cost, whatever
moves in them.

The timepoints are spread evenly, 264 in every 10 ns, and 54 percent of the
steps are at the 50 ps maximum step. The wake before ready at 111.9 ns
holds 2,981 of the 4,615 accepted timepoints, 65 percent, so most of each
run simulates the 40-clock wake that every conversion starts from.

Every row is measured at each of its corners on its own run: 38
whole-circuit runs in the specification group (modes, power, pulse_20ns,
delay_2ns with its ten mismatch samples, rise_1ns, range_end, delay_fall,
pulse_2ns, the model's own 2 ns conversion and the leakage), one more
for make's count on a fresh clone, and the fault's leakage run. A count
from the runs' times in the e968446 run puts them at nearly two thirds of
its CPU time.

3 Attempts
==========

Each trial below is a copy of the e968446 deck, run with ngspice on one
thread, against the 50 ps deck of the same corner.

================================================  ==========  ==========  ==============  ========
trial                                             timepoints  iterations  analog code     kept
================================================  ==========  ==========  ==============  ========
tt, 50 ps step, as signed off                     4,868       18,911      12.978          yes
tt, abstol 1e-10 and vntol 1e-5                   4,868       18,270      12.978          no
tt, 100 ps step and trtol 2                       7,279       28,111      12.992          no
tt, clock from a smooth source, 50 ps step        4,172       17,389      12.892          no
ss_cold, 50 ps step, as signed off                4,714       19,067      13.679          yes
ss_cold, 100 ps step                              3,670       17,283      13.797          no
ss_cold, 100 ps step, RC on the bench delay       3,674       17,307      13.743          no
ss_cold, as above and smooth clock                2,786       14,951      13.730          no
================================================  ==========  ==========  ==============  ========

- Looser Newton tolerances saved 3 percent of the iterations. A longer step
  needs more iterations at each timepoint, so the 100 ps step saved only 9
  percent at ss_cold, and it moved the analog code by +0.12 LSB there, as
  the halving check of the 50 ps step (design failure note "Count reading
  high at the slow corner") found for the earlier circuit. The 50 ps step
  stays. A 1 kOhm and 2 fF filter on the output of the bench's delay
  element, whose B-source edge has no truncation check of its own, moved
  the code by -0.05 LSB at the 100 ps step and saved nothing; with the
  smooth clock below as well, the 100 ps step saved 22 percent at ss_cold.
- The smooth clock, the tanh of a sine through the same kit buffer with
  the same crossing times, removes the pulse source's four breakpoints in
  each period. It saved 8 percent of the iterations at tt, but it moved the
  analog code by -0.085 LSB through the ramp term (0.238 against 0.330 LSB), so
  the clock's edge shape reaches the discharge. The pulse clock stays;
  that sensitivity is not yet explained.
- The core-alone benches held the core in reset for 300 ns, far longer than
  its hold node needs, at a 50 ps step. The ratio bench, run 66 times in
  each of the two configurations, now releases the reset at 180 ns with a
  100 ps step: at both ranges and every corner the ratio moves by at most
  0.015 percent and the window error by at most 6 ps (signoff sim of the
  ratio bench at the three corners, extracted core), and ratio_mismatch
  reads 0.396 and 0.589 percent against 0.397 and 0.589. A nominal run
  takes 30 s of CPU instead of 69 s. Kept.
- The comparator pair's mismatch row took 30 samples of the whole cmp_ct
  testbench, twelve comparators. The pair now has a deck of its own,
  cmp_pair, at 7 s a sample. Kept.
- The model's core_windows deck with its first reset at 180 ns and a 100 ps
  step moved the fitted window terms by up to 3 mV and 100 ps at ss_cold
  (close_first_mv 15.12 against 12.18, pair_first_ps -330.5 against
  -226.5), so the deck stays as it was.

4 Fix
=====

Not fixed. The two kept changes take CPU time off the core-alone and
comparator rows only. The clean-clone CI run of revision fa5d770, with
them, took 112 minutes 20 seconds: specification group 6,213 s against
7,168 s in the e968446 run, whose first hour it matched, and faults 496 s.
Its last long runs, the three pulse_2ns runs, started 5,077 to 5,200 s in,
after the locked rows and the range_end and delay_fall runs, and ended the
group 6,209 s in, with fewer than eight runs on the machine for its last
700 s.

Revision 77e0db5 then stopped pulse_20ns, pulse_2ns and rise_1ns where done
falls, as the delay benches already did (identical figures at ss_cold; its
pulse_2ns run there took 845 s against 946 s for the CI run's own beside
it), and cut the leakage run from 120 to
60 ns, since the power-down current is flat from 10 ns on (414.9 nA against
414.8 nA at ff_hot; the header fault still reads 837,089 nA). That halves
the fault run at the end of CI. No whole CI run was made of it.

Shorter whole-circuit runs need a cheaper wake or fewer transistors in
ctrl, both design changes not made here.
