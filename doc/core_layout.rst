=====================================
Converter core layout
=====================================

1 Design
========

The converter core (mirror bank, TVC, both hold buffers and the 1 pF
integration capacitor) is drawn as one cell, core, by a klayout.db script.
Every MOS, cap_cmim and rhigh is a kit PCell placed one at a time, and the
inverters and gates of the switch drivers and range select are the kit's own
cells, read from the standard-cell GDS. The script routes the core with
straight wires that it places itself.

The devices sit in rows. Each MOS row has a ring of substrate or well taps
around it, tied to vss or vdd, and the PMOS rows lie in one NWell each. The
kit cells carry their own taps. The following table lists the rows from the
bottom of the cell.

=============  ==========================================================
Row            Contents
=============  ==========================================================
miller         Miller networks of both hold buffers
buffer pmos    PMOS of both hold buffers
buffer nmos    NMOS of both hold buffers
caps           integration capacitor, load capacitors of both hold buffers
nmos           vcap's cascodes and switches, NMOS of the mirrors, NMOS of
               the driver input gates
turnaround     NMOS turnaround and discharge sink, three rows of five
cells          switch drivers on vddl, range select on vdd
gates          PMOS of the driver input gates, in an NWell on vddl
pmos           steering switches and cascodes, bias PMOS
fine           fine PMOS units on pgf
coarse         coarse PMOS units on pgc
compensation   vbase capacitor
lower divider  lower divider resistor
upper divider  upper divider resistor
=============  ==========================================================

The integration capacitor is placed at the left of the capacitor row,
directly below vcap's NMOS cascode and reset switch. The hold buffers' rows
lie below the capacitor row, so that they do not lengthen the routes between
the switch drivers in the cell row and the switches in the NMOS row.

2 Matching
==========

Every matched unit is a PCell of its own, so each has its own mismatch draw
in the extracted netlist. The following table gives the order of each
matched group from left to right (D dummy, C line diode, S charge source,
T discharge tap, N turnaround unit, K sink, A and B the halves of a hold
buffer's two input devices).

==============  ===================================  ======================================
Group           Order                                Centroid
==============  ===================================  ======================================
fine PMOS       D C S T S S T S C D                  every group at the middle
coarse PMOS     D C T C T C S D T C T C D             S and T at the middle, C 0.2 unit off
turnaround      D N N N D / D N K N D / D N N N D    N and K at the centre
hold pair       D A B B A D, in each buffer          both halves at the middle
==============  ===================================  ======================================

The coarse line diode has five units and the charge source one, so both would
need the middle slot. The source takes it, because the diode drops out of
the ratio. Dummies have gate, source and drain on their own rail. Each input
device of a hold buffer is drawn as two 2 um halves, so its pair is
cross-coupled in one row.

3 Routing
=========

Every pin is brought to Metal2 and runs straight to a Metal3 track in the
channel next to its row. Sources and drains go up to the channel above, gates
go down to the channel below. A net that has tracks in more than one channel
is joined on a Metal4 spine to the left of the rows. The spine of vcap runs
between those of vss and vdd. vhold and vbase are shielded: each of their
tracks has a vss track on both sides, and each of their spines a vss line on
Metal4, so vhold takes 0.73 fF from vdump and 3.4 fF from vcap in the
extracted netlist (design failure note "Coupling onto vhold in the drawn
core").

The hold buffers' first-stage outputs (out1) and mirror nodes (mir) are the
exception. Their tracks lie in the channels of the buffer rows, where the
PMOS drains and the NMOS gates share one channel, and each of these nets
joins its tracks on a Metal4 spine of its own at its leftmost pin. Such a
spine crosses only the buffer MOS rows, which hold first and second metal
alone. In the extracted netlist of revision 7884e5f out1 carries 24 and 31 fF and mir 12 and
16 fF (hold and dump buffer), so the buffers keep their phase margin (design
failure note "Phase margin of the hold buffers on the drawn core").

Capacitor plates reach
Metal2 through via stacks at their corners, and the top plates leave on
TopMetal1. Every port of core is labelled on its Metal3 track.

4 Results
=========

The following table gives the results of the core's sign-off configuration
and the nominal ratio on the extracted core, all from the clean-clone CI run
of revision 82c7934. The ratio bench runs at the typical corner on the
netlist extracted with capacitance only.

========================================  ==============================
Figure                                    Value
========================================  ==============================
DRC, kit deck                             no violation
LVS                                       match
area                                      46,413 um2
wiring capacitance                        2,910 fF
ratio, fine, extracted                    16.034
ratio, coarse, extracted                  1.9983
ratio sigma/mean, fine, 30 samples        0.58 %
ratio sigma/mean, coarse, 30 samples      0.60 %
========================================  ==============================

The ratio on the schematic was not rerun with this layout.

.. image:: core_layout.png
   :width: 60 %
