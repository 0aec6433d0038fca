==================================================
Mismatch samples stopped by a time step too small
==================================================

1 Failure
=========

In the clean-clone CI run of revision d257803, sample 10 of the ten
fixed-seed delay_2ns samples at tt stopped at 34.09 ns, in the wake, with
"Timestep too small ... trouble with node xarm.xff.net12", an internal node
of the kit flop that launches the bench's edges at ready. The run gave no
value, so delay_2ns_mismatch ended in an error and not in a figure. The nine
other samples and every corner ran.

2 Attempts
==========

Each attempt ran the ten samples and the nominal run at tt with
``signoff sim signoff/pyrtic.toml delay_2ns --corner tt --samples 10``.

1. 1e10 Ohm from every node to ground in the delay benches, as in the rise
   and modes benches, where it mended a failed operating point (revision
   fac8fe9). Sample 10 stopped at the same point, and sample 4 stopped at
   166.9 ns at the same flop node.
2. The launch flop replaced by a latch without transistors, one 10 fF node
   charged and cleared by smooth B-source currents (revision c18666f). With
   two flops fewer the mismatch draws of every later device change, so the
   samples are other samples: sample 4 stopped at 14.18 ns at node ready,
   nine ran (+0.10 to +2.20 LSB).
3. That latch with Sparse 1.3 in place of KLU. Sample 4 stopped at the same
   time and node, so the solver's pivoting is not the cause.

Sample 4 of attempt 2 was then run alone to 14.2 ns with its own deck,
saving ready, ready_l, vddl and ena. It ran past 14.18 ns without a stop, and
the saved nodes sit at rest there (ready and ready_l within 2 mV of 0 V,
vddl within 35 mV of 1.2 V on a clock edge of the logic). The stop follows the
solver's sequence of steps, which the end time changes, and not an
oscillation of the circuit.

3 Fix
=====

Not mended in the circuit or the solver. The benches launch from the kit flop
as before (revision 5dbb8e9). With the 50 ps maximum step of revision
f69adbc all 10 samples ran to their end and read -0.85 to +0.48 LSB
(`signoff sim signoff/pyrtic.toml delay_2ns --corner tt --samples 10`). The
stop follows the step sequence, so another step or circuit can bring it back.
A tighter reltol, which the kit's notes name as a help for this message, was
not tried, because it lengthens every whole-circuit run.
