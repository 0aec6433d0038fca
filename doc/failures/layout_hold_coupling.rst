==========================================
Coupling onto vhold in the drawn core
==========================================

1 Failure
=========

With the extracted core, delay_2ns at ss_cold gave no result: vcap was still
above vhold when the run ended. Tracing that run, the extracted netlist held 43.5 fF between
vhold and vdump, 9.3 fF between vhold and vcap and 7.0 fF between vbase and
the fine source node srcf, against about 0.55 pF on vhold and 0.1 pF on
vbase.

2 Cause
=======

The layout script joins every net that has more than one channel track on a
Metal4 spine left of the rows, at a 500 nm pitch. The spines of vhold and
vdump lay side by side over the full height of the core (about 220 um), and
their channel tracks were neighbours in three channels. vbase's spine lay
next to srcf's. Every step of vdump at the window's edges therefore reached
vhold, and every step of srcf reached the reference of both buffers.

3 Fix
=====

vhold and vbase are shielded: a vss track runs on both sides of each of their
channel tracks, and a vss line on Metal4 on both sides of each of their
spines. The vss tracks reach across to the shield lines. In the extracted
netlist the coupling fell to 0.73 fF (vdump), 3.4 fF (vcap) and below 0.1 fF
(srcf), and the core grew from 29,884 to 31,485 um2. DRC stays clean and LVS
matches. The whole-circuit run at ss_cold still missed its result after this
fix. Its main cause is described in the design failure note "Hold level not
settled at ready", and the share of the coupling in the failed run was not
isolated. The shield lines add about 0.1 pF to vbase beside its own 0.1 pF
capacitor, which slows vbase's settling at wake (listed in signoff/pending).

4 Kicks through the hold buffer's bias
=======================================

With vhold shielded, pulse_20ns at tt still moved vhold by -4.3 mV as the
window opened and by +5.6 mV as it closed, while vbase stayed within 0.5 mV
(a copy of the bench with the bias lines written out, revision 4a03b13).
phold, the hold buffer's bias line, stepped by +12 mV and -6 mV at the same
edges. In the extracted netlist phold ran beside gidl, one of the two gates of
the charge pair, with 4.3 fF between them, so each 1.2 V gate edge changed the
buffer's bias current for some nanoseconds.

Shielding phold as vhold is shielded cut that coupling below 0.3 fF, and
pulse_20ns at tt read 16 (+0.10 LSB, vhold drift 4.2 mV). The shield added
0.1 pF to phold, which slewed down from vdd at enable later, and delay_2ns
at ss_cold read 15 (+2.2 LSB) with vcap 10.8 mV above vhold as the window
opened. The shield was taken out again. The window-driver routes were moved
onto short Metal4 jumpers beside their cells afterwards (design failure note
"Charge window lengthened by the drawn core"), which brought the coupling between phold
and gidl to 0.72 fF without a shield.

5 Kicks through the hold buffer's gain node
===========================================

With the bias lines pbias, nbias and ncas shielded (design failure note
"Current ratio on the extracted core"), delay_2ns at tt still moved vhold by
about +4 mV as the window closed. The waveforms show the hold buffer's first
stage output out1, the gate of its output device, stepping by +7 mV at the
same edge, while the mirror node of the dump buffer stepped by +28 mV. The
extracted netlist holds 29.7 fF between those two nodes, because both
buffers' devices share the rows and their nets share the channels.

Shielding out1, the hold buffer's mirror node and phold took that coupling
below 0.5 fF and kept core_wake at ss_cold within its budget (108.5 ns,
vhold 0.17 mV off at ready). pulse_20ns at tt then read 16 (+0.10 LSB), but
the reset offset of the whole circuit at ss_cold rose to 18.0 mV (delay_2ns,
count 15, +2.2 LSB) and 12.4 mV (pulse_20ns, count 18, +2.13 LSB). In the
pulse run vhold fell by 5.8 mV between the reset's release and the window's
opening, so the buffer was still settling with the integrator on vhold.
core_wake holds vcap with a source and keeps the reset switch open, so it
does not see that settling.
The shields were taken out again (`signoff sim` runs on a branch of revision
dbf9f8b with the bias lines shielded). Keeping the two buffers' nets apart
needs a placement of their own, which this channel layout does not give.
