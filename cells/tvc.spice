* =============================================================================
* tvc.spice                     current-steering time-to-voltage converter
* =============================================================================

.subckt tvc chg dis rst pgf pgc pcasf pcasc ncas ngl vcap vhold vdump vddl vdd vss

* -----------------------------------------------------------------------------
* Charge sources
* -----------------------------------------------------------------------------
* fine Ich: four 20 uA units of the fine array, 0.19 % sigma together
xichf1  srcf  pgf   vdd   vdd  sg13_lv_pmos w=22.5u l=1.5u
xichf2  srcf  pgf   vdd   vdd  sg13_lv_pmos w=22.5u l=1.5u
xichf3  srcf  pgf   vdd   vdd  sg13_lv_pmos w=22.5u l=1.5u
xichf4  srcf  pgf   vdd   vdd  sg13_lv_pmos w=22.5u l=1.5u
* coarse Ich: one 8 uA unit of the coarse array, 0.36 % sigma
xichc   srcc  pgc   vdd   vdd  sg13_lv_pmos w=15u l=2.5u

* cascodes at 2 uA/um in 10 um fingers, short to keep the steering node small
xcasf   psteer pcasf srcf vdd  sg13_lv_pmos w=40u l=0.5u ng=4
xcasc   psteer pcasc srcc vdd  sg13_lv_pmos w=4u l=0.5u

* -----------------------------------------------------------------------------
* Discharge sink
* -----------------------------------------------------------------------------
* one unit of the turnaround array: 5 uA fine, 4 uA coarse, 0.46 % sigma
xsink   snk   ngl   vss   vss  sg13_lv_nmos w=3u l=10u
* cascode at 2.5 uA/um, as the turnaround cascode
xsinkc  nsteer ncas snk   vss  sg13_lv_nmos w=2u l=0.5u

* -----------------------------------------------------------------------------
* Steering pairs
* -----------------------------------------------------------------------------
* The idle side of each pair lands on vdump, so vhold carries no steered
* current.
* Minimum length for low charge injection. 6 um keeps the PMOS steering
* node within 0.1 V of vcap at the top of the ramp with 80 uA flowing.
* Wider switches track vcap sooner and cost gain at the top of the ramp.
xswpc   vcap  gchg  psteer vdd  sg13_lv_pmos w=6u l=0.13u
xswph   vdump gidl  psteer vdd  sg13_lv_pmos w=6u l=0.13u
* 5 uA needs little width; the NMOS pair sees at least 0.3 V of overdrive
xswnc   vcap  gdis  nsteer vss  sg13_lv_nmos w=1u l=0.13u
xswnh   vdump gnds  nsteer vss  sg13_lv_nmos w=1u l=0.13u

* -----------------------------------------------------------------------------
* Switch drivers on the logic rail
* -----------------------------------------------------------------------------
* Cross-coupled NOR and NAND pairs make each switch close before its
* partner opens, so the steered current never stops. Both window edges
* pass three gate delays. Kit cells of the smallest drive are enough for
* the few femtofarads of each switch gate.
xchb    chgb  chg   vddl vss  sg13g2_inv_1
xchd    chgd  chgb  vddl vss  sg13g2_inv_1
xgchg   gchg  chgd  gidl  vddl vss  sg13g2_nor2_1
xgidl   gidl  chgb  gchg  vddl vss  sg13g2_nor2_1

xdisb   disb  dis   vddl vss  sg13g2_inv_1
xgdis   gdis  disb  gnds  vddl vss  sg13g2_nand2_1
xgnds   gnds  dis   gdis  vddl vss  sg13g2_nand2_1

* -----------------------------------------------------------------------------
* Reset switch and integrator
* -----------------------------------------------------------------------------
* reset buffer
xrstb   rstb  rst   vddl vss  sg13g2_inv_1
xrstd   rstd  rstb  vddl vss  sg13g2_inv_1
* 3 um so vcap settles onto vhold within the wake time at ss_cold, where
* 1 um left it up to 10 mV off when the reset was released
xrsw    vcap  rstd  vhold vss  sg13_lv_nmos w=3u l=0.13u
* Half-size dummy on vcap, closed one gate after the switch opens, takes back
* the channel charge that the switch leaves on vcap.
xrsx    rstx  rstd  vddl vss  sg13g2_inv_1
xrsdm   vcap  rstx  vcap  vss  sg13_lv_nmos w=1.5u l=0.13u

* 1 pF at 1.5 fF/um2
xcint   vcap  vss   cap_cmim w=25.8u l=25.8u

.ends tvc
