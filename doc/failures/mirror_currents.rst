=====================================
Mirror bank currents over corners
=====================================

1 Failure
=========

With the bench's 5 uA reference, the charge and discharge currents of both
ranges moved with process, supply and temperature by up to 18 percent while
their ratio held. The following table gives the currents of revision ef69957,
read by the ratio testbench of revision ccbf796 (vcap held half a full scale
above vhold, extracted core, `signoff sim ... ratio --at coarse=0,1`).

=======  =========  ========  ========  =========  ==========
Range    Current    ss_cold   tt        ff_hot     Nominal
=======  =========  ========  ========  =========  ==========
fine     Ich        65.17 uA  79.84 uA  92.69 uA   80 uA
fine     Idis       4.079 uA  4.998 uA  5.810 uA   5 uA
coarse   Ich        6.639 uA  8.083 uA  9.348 uA   8 uA
coarse   Idis       3.323 uA  4.048 uA  4.696 uA   4 uA
=======  =========  ========  ========  =========  ==========

Full scale on the capacitor follows the currents, and the coarse discharge
slope fell to 3.3 mV/ns at ss_cold, which lengthens the decision lag of
cmp_eod.

The ratio testbench had read these currents as the slope of vcap times the
capacitance of a gauge cap_cmim alone. On the extracted core that reading was
11 percent low at tt (71.0 against 79.8 uA), because vcap carries about
0.12 pF of wiring and device capacitance beside the 1 pF capacitor, so the
first account of this failure overstated it at tt and understated it at the
two other corners.

2 Cause
=======

The pre-mirror copy (8 fingers of the reference diode) had its drain at the
gate of the selected PMOS line diode less the drop of a 0.5 um range switch,
while the reference diode sat at its own gate voltage. The copy's drain
therefore followed vdd and the PMOS threshold: 0.17 V at ss_cold against the
reference's 0.37 V, and 0.48 V at ff_hot against 0.23 V. The kit's sg13_lv
NMOS at 1 um carries several percent more current for each 0.1 V of drain
voltage in weak inversion, and falls out of saturation below about 0.2 V at
-40 C, so the copy read 15 percent low at ss_cold and 17 percent high at
ff_hot.

The PMOS line diode took 1 to 4 percent more off the charge current. It sat at its own gate voltage
(0.5 to 0.6 V below vdd), while the charge and tap units behind their
switches and cascodes see only 0.23 to 0.37 V.

3 Fix
=====

The reference input is now a cascoded diode stack. The pin current flows
through an upper diode (8u/1u), the series power-down switch and the
reference diode, and the upper diode's gate drives one cascode per range
(64u/1u in eight fingers) above the pre-mirror copy. Each range has its own
switch between the copy and its cascode, a replica of the pin's series switch
at eight times its width, so the copy's drain sits at nbias at every corner.
A switch above the cascode would have cost the 80 mV that the cascode keeps
at ss_cold, where the line diode's gate is only 0.47 V.

Each line diode is closed through a replica of the charge switch and a
cascode on pcasf or pcasc, as the discharge taps are, so its units work at
the drain voltage of the charge units.

The ratio testbench now reads each current with vcap held by a bench source
in operating points after its transient, and prints the worse error as
current_error_pct. The following table gives revision c739846 (extracted
core).

=======  =========  ========  ========  =========
Range    Current    ss_cold   tt        ff_hot
=======  =========  ========  ========  =========
fine     Ich        76.96 uA  80.13 uA  82.04 uA
fine     Idis       4.815 uA  5.016 uA  5.148 uA
coarse   Ich        7.721 uA  8.023 uA  8.214 uA
coarse   Idis       3.864 uA  4.018 uA  4.134 uA
=======  =========  ========  ========  =========

The worst error is 3.80 percent (fine Ich at ss_cold) against the row's
5 percent. Of it, 3.0 percent is the bench's own PMOS mirror, which delivers
4.85 uA into the pin at 0.81 V (iref_ua and iref_v). The ratio error stays
within -0.79 to +0.23 percent.

4 Second failure: slow wake of the stack
========================================

The first cut of the stack had a 16u/2u upper diode and 128u/2u cascodes, so
the pin carried about 540 um2 of gate. The pin floats to the bench supply in
power-down, and after enable only the pin current discharges it through the
stack. The excess current held nbias high: 43 mV at 30 ns and still 1.6 mV at
120 ns after enable at tt (core_conv deck on the schematic with the bias
nodes written out, hand run, not kept), when the window opens. The core alone
then read a gain error of 2.64 percent against 1.58 before, and delay_2ns at
tt read 14 (+1.2 LSB) where it read 13 before (`signoff sim` of revision
ccbf796). With the 8u/1u diode and 64u/1u cascodes nbias is within 0.03 mV of
its final value at 100 ns, and delay_2ns reads 13, 14 and 13 at tt, ss_cold
and ff_hot, as before the repair (`signoff sim` of revision c739846).

5 Cost
======

The cascoded reference costs pin headroom and power-down current. The pin
sits at 0.45 V at ff_hot, 0.61 V at tt and 0.81 V at ss_cold (0.23, 0.31 and
0.38 V before). In power-down the cascodes hold the open range switches'
drains near vdd, and an operating point of the core alone at ff_hot showed
each switch leaking about 1.6 nA per um whatever its length, so they are
1 um fingers. The leakage testbench at ff_hot reads 394.1 nA (`signoff sim`
of revision ccbf796, the same switches), against 368.3 nA in the CI run of
revision 70e1774 and the specification's 500 nA. The core's area grew from
34,420 to 43,925 um2, because the mirror row of the channel layout takes the
height of the 8 um cascode fingers and their length.
