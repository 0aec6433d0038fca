=====================================
Current ratio on the extracted core
=====================================

1 Failure
=========

On the extracted core the ratio testbench (core alone, revision dbf9f8b)
read the following ratio errors, against 1 percent at every corner and both
ranges. The schematic core of the same revision is given beside them.

========  ===========  =============  =============  ===============
Corner    fine, drawn  fine, schem.   coarse, drawn  coarse, schem.
========  ===========  =============  =============  ===============
tt        -0.61        +0.11          -0.72          -0.20
ss_cold   -0.80        +0.22          -0.46          -0.05
ff_hot    -0.73        -0.17          -1.38          -0.70
========  ===========  =============  =============  ===============

Both slopes of vcap fell by about 7 percent, because vcap carries 71 fF of
wire. That part cancels in the ratio. The discharge slope fell about 0.6
percent less than the charge slope.

2 Cause
=======

The extracted netlist was run by hand with parts of its capacitance removed
(tt fine and ff_hot coarse). Without any wire capacitance the ratio read
+0.08 and -0.68 percent, as on the schematic. Without the couplings of the
bias lines (pbias, nbias, ncas, pcasc, pcasf, pcas, pgc, pgf, ngl, nturn,
tapc, tapf, pdump, phold and vbase) to every net other than the supplies it
read +0.34 and -0.63 percent, so the coupling onto the bias lines is the
cause. Removing one net's capacitance at a time spread the ff_hot coarse
error over pbias (0.38 percent), the coarse source node (0.31), the dump
buffer's first stage (0.29) and nbias (0.27), with ncas, the sink and the
sink cascode source behind them.

The waveforms show the mechanism on ncas, the gate line of the sink
cascodes. It stepped down by 54 mV at the reset's release (15.6 fF from the
reset gate drive) and by 26 mV as the discharge started, and recovered with a
time constant of about 10 ns. The sink cascode sources and the sink's drain
followed ncas back up during the measured part of the discharge, so the
discharge current changed along the ramp. On the schematic ncas stepped by
4 mV. pbias and nbias lie beside the enable, discharge and dump-buffer nets
in the layout, with 10 to 22 fF to each.

3 Fix
=====

pbias, nbias and ncas are shielded in the layout as vhold and vbase are,
with a vss line on both sides of each channel track and spine. The shields
add wire capacitance to those lines, and on their own they slowed the wake of
the core at ss_cold (core_wake on the extracted core) from 126.9 to 129.3 ns,
with vhold 3.1 mV from its final value at ready. The vbase divider now draws
24 uA through 37 squares instead of 6 uA through 146, which cuts the tap's
resistance by four. The 0.1 pF capacitor on the tap stays, so the kicks of
the buffers' input pairs are as small as before and recover four times
faster.

Shielding every bias line of the list above was tried first. It met the
ratio at every corner (worst -0.80 percent, fine at ss_cold) but slowed the
wake to 135.1 ns with vhold 4.1 mV off at ready, and pulse_20ns at ss_cold
read 19 with a reset offset of 12.7 mV, so it was not kept.

4 Results
=========

The following table gives the ratio error of the extracted core after the
fix (ratio testbench, `signoff sim` at each corner with coarse=0,1), and the
figures of core_wake on the extracted core at ss_cold.

=====================  ======  ========  ========
Figure                 tt      ss_cold   ff_hot
=====================  ======  ========  ========
fine (percent)         +0.15   -0.24     -0.01
coarse (percent)       -0.14   +0.07     -0.78
=====================  ======  ========  ========

At ss_cold core_wake reads a wake of 106.5 ns and vhold 0.34 mV from its
final value at ready, against 110 ns and 1 mV (126.9 ns and 2.69 mV before).
DRC is clean, LVS matches and the core grew from 32,611 to 34,420 um2.
core_ratio_mismatch over 30 samples at tt reads 0.73 percent at worst
(`signoff run signoff/core.toml`).
