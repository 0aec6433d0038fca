=================================================
Latch mismatch in a sample of the 2 ns delay
=================================================

1 Failure
=========

In the clean-clone CI run of revision 4ec0462, sample 5 of the ten
fixed-seed mismatch samples of delay_2ns at tt read 15 where 12.8 is true
(+2.2 LSB, against 2 LSB). Its analog code, the crossing of vcap and vhold
counted from the first decision, is 14.12, so the count lies 0.88 LSB above
it, where the nominal run at tt lies 0.48 LSB below its own (13.48 read as
13).

2 Cause
=======

Both decks of that run (sample 5 and the nominal tt run) were run again by
hand with ngspice 45 on one thread, with the internal nodes of cmp_eod
saved. The following table gives vcap - vhold and the output of the
preamplifier's second stage (p2a - p2b) at the clock edge that decided
"below", and at the edge before it.

=========  ======================  ======================  =====
Run        edge before (vd, p2)    deciding edge (vd, p2)  count
=========  ======================  ======================  =====
nominal    +10.56 mV, +27.56 mV    -0.40 mV, +1.99 mV      13
sample 5   -4.08 mV, -5.58 mV      -15.32 mV, -30.37 mV    15
=========  ======================  ======================  =====

In sample 5 the latch decided "above" with its input 5.6 mV on the "below"
side. The preamplifier is not the cause: its output crossed zero 0.30 ns
after vcap crossed vhold in sample 5 and 0.25 ns in the nominal run, about
0.2 mV at the input. The preamplifier gains only about 2, so the latch's own
offset reaches the input about halved.

The same sample 5 deck was run with the mismatch of some latch devices
switched off (mm_ok = 0 on those instances, which keeps every other draw of
the seed). Without the mismatch of the NMOS cross-coupled pair it read 14
(+1.2 LSB), deciding at -4.44 mV; without that of the PMOS latch devices
(inputs and cross-coupled pair) it read 14 as well. Neither part alone
holds the whole of the offset, and sample 5 lies at the edge: the nominal
run already reads its analog code 0.68 LSB high from the window and the
rounding point (record "Pyrtic conversion error terms", and the pending rows
window_skew and rounding_point), so little room is left for the latch.

3 Attempts
==========

Each attempt resized devices of the latch in cells/cmp_eod.spice. Sample 5
was read in the hand-run deck of that sample with the new sizes, and the
comparator's budgets in `signoff sim signoff/pyrtic.toml cmp_eod --corner
ss_cold` on revision 7473723 with the new sizes (extracted core). The
present design reads lag 0.296 ns, kick 0.747 mV, a 1 mV decision in
1.43 ns and an offset of -0.17 mV at ss_cold (record "Pyrtic block benches
at crossings", revision 0213787, same circuit).

==  ==================================================  ========  =======  =======  =========  ========
#   Sizes                                               sample 5  lag ns   kick mV  1 mV, ns   offset
==  ==================================================  ========  =======  =======  =========  ========
1   cross pairs PMOS 8u/0.25u, NMOS 8u/0.5u             14        0.308    0.751    6.55       -1.77
2   as 1, latch tail 8u/0.13u                           not run   0.334    0.840    6.53       -0.57
3   NMOS cross pair 4u/0.5u                             15        0.296    0.748    1.49       -0.57
4   PMOS cross pair 8u/0.25u                            15        0.300    0.751    1.59       -0.97
5   latch inputs 16u/0.25u                              14        0.379    0.778    1.47       -0.57
==  ==================================================  ========  =======  =======  =========  ========

Attempt 1 was also run as `signoff sim signoff/pyrtic.toml delay_2ns
--samples 10`: the ten samples read -0.8 to +1.2 LSB (sample 2 -0.8,
sample 5 +1.2), and the nominal runs +0.2, +1.2 and +0.2 at tt, ss_cold and
ff_hot, so the row was met. At ss_cold, though, the larger latch slowed its
regeneration and raised its systematic offset to -1.77 mV, so a 1 mV
overdrive took 6.55 ns to decide, past the edge that samples it, and the lag
broke its 0.3 ns budget; at tt and ff_hot the lag was 0.267 and 0.257 ns and
the kick -0.55 and -0.23 mV. Attempt 2 gave that latch twice the tail
current, which did not restore the 1 mV decision and added lag. Attempts 3
and 4, which keep the budgets, leave sample 5 at 15. Attempt 5 mends sample
5, but its larger gates load the second stage and the lag grows to 0.379 ns.
The hand-run deck with the sizes of attempts 1 and 5 together read 14 for
sample 5 and 13 for the nominal run at tt; it was not run at ss_cold.

All five were taken out; cells/cmp_eod.spice keeps its sizes.

4 Fix
=====

Not built. The latch's offset is divided by the preamplifier's gain of about
2, and that gain was held low so that the lag meets 0.3 ns at ss_cold
(design failure note "Offset spread of cmp_eod"). A latch large enough for
the mismatch row needs more gain-bandwidth ahead of it, and the count needs
the room that a matched rounding point and a shorter window give back. The
row delay_2ns_mismatch stays on the pending list with the figure of the CI
run of revision 4ec0462.
