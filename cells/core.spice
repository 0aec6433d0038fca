* =============================================================================
* core.spice                    converter core: TVC, mirrors, hold buffers
* =============================================================================

.include mirrors.spice
.include tvc.spice
.include holdbuf.spice

.subckt core iref ena enb chg dis rst coarse vcap vhold nbias pbias vddl vdd vss

* -----------------------------------------------------------------------------
* Range select on vdd
* -----------------------------------------------------------------------------
* coarse comes from the logic rail and floats low in power-down, so each
* select is gated by enb. Minimum kit cells, they only drive switch gates.
xcrsb   coarseb coarse  vdd vss  sg13g2_inv_1
xfsel   fsel  enb  coarse   vdd vss  sg13g2_nor2_1
xcsel   csel  enb  coarseb  vdd vss  sg13g2_nor2_1

* -----------------------------------------------------------------------------
* Blocks
* -----------------------------------------------------------------------------
xmir    iref ena enb fsel csel pgf pgc pcasf pcasc ncas ngl nbias pbias pdump phold
+       vbase vdd vss  mirrors
xtvc    chg dis rst pgf pgc pcasf pcasc ncas ngl vcap vhold vdump vddl vdd vss  tvc

* Each buffer follows vbase on its own, so vhold carries the reset switch
* and the cmp_eod input and nothing else.
* vhold: 30 uA pull-up, enough to charge vcap through the reset at wake
xhold   vbase vhold vhold phold enb vdd vss  holdbuf pull=6

* vdump: 15 uA pull-up keeps 60 degrees while it sources Idis
xdump   vbase vdump vdump pdump enb vdd vss  holdbuf pull=3

.ends core
