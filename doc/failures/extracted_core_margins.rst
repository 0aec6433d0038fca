=================================================
Failure note: hold-node margins of the drawn core
=================================================

1 Failure
=========

The cmp_eod, core_wake and ratio testbenches hold core and probe none of its
inner nets, so they were run on the core extracted from its layout as well as
on its schematic. On the layout three budgets of Pyrtic architecture,
Section 4, are missed at the sign-off corners themselves. The following table
gives the figures.

=====================================  ==========  =========  ==========
Figure                                 Corner      Schematic  Extracted
=====================================  ==========  =========  ==========
cmp_eod kick_mv (budget 1 mV)          ff_hot      -0.32      -1.52
cmp_eod kick_vhold_mv                  ff_hot      +0.51      +1.49
cmp_eod kick_vhold_mv                  ss_cold     +0.32      +1.12
core_wake wake_ns (budget 110 ns)      ss_cold     87.9       115.3
ratio ratio_error_pct, coarse (1 %)    ff_hot      -0.70      -1.30
=====================================  ==========  =========  ==========

cmp_eod on the extracted core also reads -1.87 mV of kick at tt.

At the crossings the same figures reach -1.98 mV of kick (ff, 85 C, 1.08 V),
0.32 ns of lag (ff_hot with passives wcs) and -1.62 percent of coarse ratio
(ff, 85 C, 1.08 V). At ss_cold the kick reads -0.48 mV only because vhold
moves by +1.12 mV and vcap by +0.64 mV at the latch edge, so that budget is not
met by design either.

2 Cause
=======

The kick is carried by vhold on the layout: 1.1 to 1.9 mV at every corner,
where the schematic's vhold moves by 0.3 to 0.5 mV. cmp_eod stays a schematic
in both runs and the extraction holds capacitance only, so the difference lies
in the capacitance on vhold and its neighbours inside core, or in the junction
areas that the layout sets. The path is not isolated yet, nor the cause of the
slower wake (vhold_settle_ns 105 ns on the layout at ss_cold against 88 ns on
the schematic) and of the larger coarse ratio error.

3 Fix
=====

No fix is simulated. The capacitance of vhold and vcap to every other net in
the extraction must be compared with the schematic's estimated loads before
the route or the hold buffer's output capacitor is changed.
