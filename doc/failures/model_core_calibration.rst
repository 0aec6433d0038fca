==================================================
Core terms of the model read across a moving vhold
==================================================

1 Failure
=========

The first model calibrated away from the 2 ns conversion read the core's
charge curve and discharge on vcap less vhold, and added the timing deck's
vhold drift from the window's opening to the crossing. At tt it put the
injection at 8.93 mV from the 1 ns core window and 3.03 mV from the 3 ns one,
where a constant term was expected. For the timing deck's own 3 ns events it
gave a ramp of 49.71 ns against the deck's 48.53 ns, and for the 2 ns delay a
crossing code of 13.77 (count 14), against the whole circuit's code_analog
of 13.48 (count 13) in the record "Pyrtic delay sweep and hold node". The
model's figures are from the block logs of signoff sim of the model bench at
tt on revision 72f8c70, whose whole-circuit run was stopped before it ended.

2 Cause
=======

vhold dips by up to 6 mV while a long window is open, because the charge
current disturbs the hold buffer, and it recovers within about 2 ns of the
close. A charge curve read on vcap less vhold during the window therefore
rose faster than the held charge, by more for longer windows, and the
injection from the two core windows came out unequal. The core ramp's
discharge, read on the same difference, already holds vhold's dip at the
sink's switching and its recovery during the ramp, so adding the timing
deck's drift over the ramp counted that movement twice. The sink's lag was
not the cause. In hand runs of both decks at tt the two discharges took
42.4 ns for their first 180 mV.

3 Fix
=====

The core ramp deck reads its charge curve on vcap alone. The timing deck
gives the change of vcap above vhold from the core windows deck's read
point, 4 ns after the gate closes, to the sink's switching (hold_shift_mv),
and that change replaces the drift over the ramp. In signoff sim of the
model bench at tt on revision 572bd61 the injection was then 11.5 and
10.1 mV for the 1 and 3 ns windows, the 3 ns check gave 48.59 against
48.53 ns, and the 2 ns crossing code was 13.43 (count 13) against the run's
own code_analog of 13.48 (count 13).
