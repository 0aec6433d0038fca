=====================================
Conversion gain of the core
=====================================

1 Failure
=========

A whole-circuit conversion of a 2.0 ns delay at tt read 11 instead of 13.
During its charge window vhold fell by 48 mV, then overshot and took about
40 ns to settle, and the effective charge current was 7 percent below the
slope ratio. The core conversion testbench (core_conv) repeats the sequence
on the core alone and gives the gain error of the discharge time against the
window, the excursion of vhold, and the offset of vcap against vhold when the
window opens.

2 Cause
=======

The steered currents landed on vhold, which is also the reset level and the
cmp_eod reference. When the window opened, the 80 uA of the fine range left
vhold, and the 20 MHz hold loop could not follow, so vhold fell by 100 mV in
2 ns (80 mV at ss_cold, 125 mV at ff_hot). The dip also reached vbase through
the input pair of the buffer and moved it by 15 mV.

The 1 um reset switch has little gate drive at 0.38 V and ss_cold, and the
hold buffer was still settling, so vcap was 4.5 mV off vhold when a coarse
window opened 5 ns after the reset. At tt its channel charge left vcap 1.2 mV below vhold, which is 0.75
percent of a 2 ns conversion.

Both currents read 10 percent high at tt and 25 percent high at ff_hot. The
reference diode runs in weak inversion at 0.31 V, and the pre-mirror copy had
about 0.2 V more across it. The larger ramp then runs into the headroom of the
charge source.

Most of the 7 percent seen on the whole circuit does not come from the slope
ratio. The steering pair makes before it breaks, so the current changes sides
halfway between the edges of gchg and gidl, about 50 ps inside the gchg edges
at each end of the window. A window timed on gchg alone therefore reads about
100 ps long. The PMOS steering node does not follow vcap in the fine range,
because the switch holds it near 0.7 V until vcap passes about 0.6 V.

3 Fix
=====

The steered currents now land on a separate node, vdump, driven by a second
copy of the hold buffer that follows vhold. The vhold buffer carries no
steered current, and its pull-up was raised to 30 uA so that it still charges
vcap through the reset at wake. The pull-ups use 0.5 um channels, so the two
buffers load the pbias line less than the single buffer did. The dump buffer
needs a 15 uA pull-up for 60 degrees of phase margin at ff_hot while it
sources Idis. The reset switch is 3 um wide, with a half-size dummy on vcap
that closes one gate delay after the switch opens. The pre-mirror range
switches are 0.5 um wide, which brings the pre-mirror drain near the
reference's own. The pcas and ncas diodes are longer, which leaves 0.25 V
across the PMOS units and 0.33 V across the NMOS units at tt.

core_conv times each window edge at the midpoint between the gate edges of
the steering pair. It prints window_loss_ps, the difference between the
window at the chg pin and that at the pair, which is 12 ps to 38 ps.

The following table gives the gain error in percent before and after the fix.
Both columns come from the same testbench.

============  ===========  ===========  ===========
Corner        Fine, 2 ns   Fine, 4 ns   Coarse, 20 ns
============  ===========  ===========  ===========
tt            -1.44/-0.67  -3.24/-2.42  -2.60/-1.53
ss_cold       +1.56/+1.10  +0.12/-0.38  +3.26/+1.19
ff_hot        -3.53/-2.27  -6.11/-4.75  -4.47/-3.74
============  ===========  ===========  ===========

The following table gives the vhold excursion and the start offset in mV,
fine range at 2 ns, before and after the fix.

============  ==============  ==============
Corner        vhold_dip_mv    start_offset_mv
============  ==============  ==============
tt            102.7/1.29      -0.83/-0.54
ss_cold       80.9/1.00       +1.21/+1.13
ff_hot        125.1/1.62      -1.10/-0.51
============  ==============  ==============

4 Open
======

The fine 4 ns window at tt and ff_hot and the coarse range at tt and ff_hot
still miss 1 percent. At tt the charge slope falls by 3.5 percent as vcap
rises from 0.47 V to 0.70 V, while the source node of the cascode rises by
14 mV. The PMOS units then have only about 60 mV of margin over their 0.2 V
saturation voltage. The discharge slope varies by 1.2 percent over the same
range. Narrower cascodes, wider steering switches and a lower pcas level
were each simulated and did not help, so the units must be resized for a
lower saturation voltage without giving up their matching area.
