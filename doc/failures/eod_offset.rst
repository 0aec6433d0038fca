========================
Offset spread of cmp_eod
========================

1 Failure
=========

With the first two-stage preamplifier (second stage 4u/0.5u, latch inputs
6u/0.18u, cross-coupled pair at minimum length) the offset of cmp_eod over
20 fixed mismatch seeds at tt had a sigma of 3.7 mV (mean 0.3 mV), against
about 2 mV aimed at and the 5 mV of the error budget. The offset was read in
a hand-run deck of cmp_eod alone with the kit's mismatch sections, as the
first sampled "below" decision on a fall of 0.1 mV/ns. With mismatch left on
the latch alone the spread was about the same (sigma 3.9 mV over 8 seeds).

2 Cause
=======

The preamplifier gained only 2.3, because its second stage ran in strong
inversion and gained about 1. The latch's own offset therefore reached the
input almost undivided. In the latch the cross-coupled pair at 0.13 um
(10.8 mV of threshold sigma for each 1u NMOS) and the short inputs, whose
length mismatch of 2 nm is not reduced by width, dominate.

3 Fix
=====

The second stage was moved near weak inversion (8u/0.25u), the latch inputs
grew to 8u/0.25u and the cross-coupled pair to 4u/0.25u (PMOS) and 2u/0.5u
(NMOS). The following table gives the sigma over the same seeds at tt.

=========================================  =====  =======  ==============
Design                                     Seeds  Sigma    Lag at ss_cold
=========================================  =====  =======  ==============
first two-stage design                     20     3.7 mV   0.29 ns
second stage 8u/0.25u, 6.4 kOhm loads      10     2.6 mV   0.31 ns
and the larger latch                       10     2.1 mV   0.34 ns
and 4.3 kOhm second-stage loads (present)  16     3.1 mV   0.28 ns
=========================================  =====  =======  ==============

The lag is the sampled lag of the same hand-run deck on a 5 mV/ns ramp,
except for the present design, whose figure is from the cmp_eod bench. The
larger second-stage loads halve the latch's share but break the 0.3 ns lag
budget at ss_cold, so the present design keeps the lag and misses the
offset aim.

4 Open points
=============

An offset sigma of about 2 mV together with 0.3 ns of lag needs more
gain-bandwidth ahead of the latch (more first-stage current, or less
capacitance on the first stage's outputs) or a latch whose inputs run at
less gate drive, so that their length mismatch costs less.
