===========================================
Faulted leakage run that does not finish
===========================================

1 Failure
=========

The planted fault header_gate_en drives the logic-rail header from en
instead of its inverse. Its leakage run at ff_hot should read about 580 uA
and fail the 500 nA row. In three whole sign-off runs it did not finish within
the time-out (30, 60 and 60 minutes), so signoff counts the fault as not
caught. The unfaulted leakage run takes 3 minutes (2,925 timepoints for
120 ns).

2 Cause, as far as it is found
==============================

With the fault, vddl stays at 1.31 V in power-down, so ctrl is powered and
held in reset while the comparators and the core are off. The operating
point is well defined (580 uA through the header and the rail discharge
switch, every logic node at a rail), but the transient never takes a step
above a few ps, and each step needs about 30 Newton iterations. The
simulation is static: over 30 ps no node moves by more than 10 uV.

Short ngspice runs of the faulted deck (0.5 ns, 10 ps maximum step, ff_hot,
clock held low) narrowed it down:

=====================================================  ========  ======
change to the faulted deck                             seconds   points
=====================================================  ========  ======
none                                                   222       534
ctrl's rail tied to vss                                67        78
ctrl held out of reset                                 226       557
cmp_ct nodes y and opx parked low in power-down        228       546
ctrl's start_evt pin fed from a kit buffer             242       557
ctrl's start_evt pin tied to vss                       9         59
arm flop's clock pin tied to vss, all else as built    9         59
arm flop clocked from its own node, driven from vss    9-12      59
arm flop clocked through a kit buffer from start_evt   199       557
stop flop's data cut from armed                        225       542
and2 of start_evt and rst_n on the arm flop's clock    48        59
start delay chain's input tied to vss                  235       537
abstol 1e-10, vntol 1e-5, gmin 1e-11, trap, itl4 60    152-219   379-541
=====================================================  ========  ======

So the slow steps come from the arm flop (sg13g2_dfrbp_1, clocked by
start_evt, reset by listen) when its clock follows start_evt, directly or
through a buffer, while ctrl is powered and the comparators are off. On its
own node it is fast with a resistor, an NMOS, an NMOS and PMOS pair or a kit
buffer fed from vss. The start flop, with the same reset and data and its
clock from start_evt through the delay chain, does not do it. The cause inside the flop's devices or the
PSP models is not found. A lower rshunt (1e9, 1e10 ohm) made the operating
point fail.

3 Fix
=====

The stall belongs to KLU, not to the circuit. With Sparse 1.3 the same
faulted 120 ns run at ff_hot takes 5 minutes and reads 828,571 nA, so the
fault fails the leakage row as it should. The leakage bench selects Sparse 1.3
with its own ``.option sparse``, which overrides the configuration's klu for
that deck alone, and every other bench keeps KLU. The unfaulted leakage run on
Sparse 1.3 reads 339.96 nA at ff_hot in 4.5 minutes (signoff sim on the
schematic). The design and the fault patch are unchanged.
