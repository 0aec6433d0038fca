=================================================
Event-driven bench delay that did not save time
=================================================

1 Failure
=========

bench_delay's transmission line was replaced by an event-driven element,
because the line sets a breakpoint td after every small slope change at its
input and a clamp on that input had halved delay_2ns at tt. With the new
element delay_2ns took 715.6 s of CPU at tt on the extracted core, against
642.8 s with the line, run side by side on one thread each (signoff sim of
revisions 35c2fb1 and c64d98c). The counts and pin intervals were the same
within 0.7 ps.

2 Cause
=======

The line's breakpoints are gone. Copies of both decks with ngspice's
counters took 7,503 accepted time points with the element and 10,684 with
the line, but the element's run rejected 2,516 time points where the line's
rejected 320, and needed 37,046 Newton iterations against 34,367.

The rejections come with the XSPICE instances themselves. The same deck with
the bare bridges, without the sensing RC, took 7,580 accepted and 2,564
rejected points, and with trig2 from a PWL source instead (no XSPICE
instance at all) it took 3,730 accepted and 546 rejected points and 330 s.
The modes bench took 1,661 s with the element where its slewed node had
taken 862 s, and lead did not finish within 30 minutes at tt. In a check
deck of the fixture alone, an adc_bridge or a dac_bridge alone
raised the rejected points from 24 to 87 and 97. Where ngspice's transient
loop rejects these points is not traced.

3 Fix
=====

Not fixed. modes keeps its slewed node. The element is kept for the other
benches, because it gives td within a picosecond at trig, matches the line
within a picosecond at the pins and sets no breakpoints of its own. The next step is to find which part of ngspice's XSPICE handling
rejects the steps, or to make the delay with analog elements that set no
breakpoints. The figures are in the record "Pyrtic bench delay element".
