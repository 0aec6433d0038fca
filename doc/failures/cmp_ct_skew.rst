=========================================================
Failure note: start and stop skew of cmp_ct on 1 ns edges
=========================================================

1 Failure
=========

With 1 ns ramps through 1 kOhm (bench cmp_ct), the fall-time pair of the
comparator (stop at r10 minus start at r90, slow_fall_skew_ps) reached 257 ps
at tt and 262 ps at ss_cold, against an aim of about 100 ps. The rise-time
pair (rise_skew_ps) was within 48 ps at tt, because the 1.5 to 1 tail ratio
had been tuned for it.

2 Cause
=======

After a crossing at r10 or r90 the input keeps moving, and the pair that did
not decide turns on and helps. This helps the start of both measurements
(the NMOS pair joins a rise through r10, the PMOS pair joins a fall through
r90) and neither stop. A tail ratio moves delay between the two modes, so the
sum of the rise and fall skews stays near 280 ps at ss_cold whatever the
ratio. The following table gives the ratios that were simulated at ss_cold,
all with the lighter bottom mirror of section 3.

======================  =========  =========  ===========  ===============
Tails NMOS / PMOS (uA)  rise (ps)  fall (ps)  pulse (ps)   slow pulse (ps)
======================  =========  =========  ===========  ===============
7.5 / 5                       4        328         300           -69
6.25 / 6.25                  98        179         114          -165
5 / 7.5                     221        103         -43          -273
======================  =========  =========  ===========  ===============

A falling input reaches y through the bottom mirror, while a rising one
drives y directly, so the pulse-mode pair also depends on the mirror's gate
node.

A tail hand-over was simulated and rejected. The NMOS tail fed the PMOS pair
through a switch and a PMOS mirror whenever both inputs were below a
reference near the NMOS pair's limit. On a fall through r10 the NMOS tail
node has to follow the input down before the switch conducts, and the mirror
gate line has to turn on, so the stop came late. With a 4 um by 0.5 um
mirror the fall-time skew was 1236 ps at ss_cold, and 501 ps with a
short-channel mirror. The pulse-mode skew also rose, to 557 ps and then 744 ps,
because the NMOS pair decides both r50 crossings alone at 5 uA.

3 Fix
=====

The tails were made equal at 6.25 uA each, which keeps the sum of both
tails at 12.5 uA, as much as one top source. The bottom mirror was
shortened to 1 um by 0.25 um. The following table gives the bench figures
after the change.

======================  ======  ========  ========
Figure                  tt      ss_cold   ff_hot
======================  ======  ========  ========
rise_skew_ps              80        98       124
slow_fall_skew_ps        143       179       171
slow_pulse_skew_ps      -104      -165       -84
pulse_skew_ps            112       114        66
delay_r90_ps             760       989       697
idd_ua                  35.9      27.9      43.3
idd_off_na               0.3      0.005     19.5
======================  ======  ========  ========

4 Open points
=============

The 1 ns skews are still above 100 ps, at most 179 ps, and the supply
current at ff_hot is 43 uA. A pair that cannot join in after its crossing
is still needed. A hand-over must act before the crossing for falling and
rising inputs alike, so it cannot wait for the tail node of the pair that
gives up its current.
