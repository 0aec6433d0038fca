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

* -----------------------------------------------------------------------------
* Charge steering
* -----------------------------------------------------------------------------
* The switches sit between the units and a cascode on each side, so no node
* that carries charge current follows vcap. The tap in the mirror bank has a
* replica switch of the same density.
* fine pair at 6.7 uA/um in 3 um fingers
xswfc   srcf  gchg  cfc   vdd  sg13_lv_pmos w=12u l=0.13u ng=4
xswfh   srcf  gidl  cfh   vdd  sg13_lv_pmos w=12u l=0.13u ng=4
* coarse pair at 5.3 uA/um
xswcc   srcc  gchg  ccc   vdd  sg13_lv_pmos w=1.5u l=0.13u
xswch   srcc  gidl  cch   vdd  sg13_lv_pmos w=1.5u l=0.13u

* Cascodes at 8 uA/um and 0.25 um, as the tap cascodes. A cascode turns on
* at every window edge and kicks pcasf with its gate charge, so its gate is
* kept small.
xcasfc  vcap  pcasf cfc   vdd  sg13_lv_pmos w=10u l=0.25u ng=1
xcasfh  vdump pcasf cfh   vdd  sg13_lv_pmos w=10u l=0.25u ng=1
xcascc  vcap  pcasc ccc   vdd  sg13_lv_pmos w=1u l=0.25u
xcasch  vdump pcasc cch   vdd  sg13_lv_pmos w=1u l=0.25u

* -----------------------------------------------------------------------------
* Discharge sink
* -----------------------------------------------------------------------------
* one unit of the turnaround array: 5 uA fine, 4 uA coarse, 0.46 % sigma
xsink   snk   ngl   vss   vss  sg13_lv_nmos w=3u l=10u

* pair at 5 uA/um; the turnaround diode has a replica of the same density
xswnc   nsc   gdis  snk   vss  sg13_lv_nmos w=1u l=0.13u
xswnh   nsh   gnds  snk   vss  sg13_lv_nmos w=1u l=0.13u

* cascodes at 2.5 uA/um, as the turnaround cascode
xsnkcc  vcap  ncas  nsc   vss  sg13_lv_nmos w=2u l=0.5u
xsnkch  vdump ncas  nsh   vss  sg13_lv_nmos w=2u l=0.5u

* -----------------------------------------------------------------------------
* Switch drivers on the logic rail
* -----------------------------------------------------------------------------
* Cross-coupled NOR and NAND pairs make each switch close before its partner
* opens, so the steered current never stops. The two gates of a pair take
* complementary inputs: the true input passes two inverters, the complement
* an always-on transmission gate and one inverter. The pairs are two-finger
* cells, since each of their outputs carries about 45 fF of the drawn core's
* wiring, which made the one-finger pairs' window 106 ps long and the sink
* 1.4 ns late at ss_cold.
xchb    chgb  chg   vddl vss  sg13g2_inv_1
xcht    chgt  chgb  vddl vss  sg13g2_inv_1
* The gate drives chgp's 42 fF of channel wiring (chgb has 2.4 fF), so it is
* three times the minimum: at 0.4/0.5 um the complement came 355 ps after the
* true input at ss_cold. At this size the window at the pair keeps the event
* interval within 25 ps at every corner in delay_2ns and range_end, with
* ctrl's window gate ahead of it; the core alone closes 58 ps late at ss_cold,
* which takes up that gate's slower rising edge into chg's wiring.
xchpn   chg   vddl  chgp  vss  sg13_lv_nmos w=1.2u l=0.13u
xchpp   chg   vss   chgp  vddl sg13_lv_pmos w=1.5u l=0.13u
xchf    chgf  chgp  vddl vss  sg13g2_inv_1
xgchg   gchg  chgt  gidl  vddl vss  sg13g2_nor2_2
xgidl   gidl  chgf  gchg  vddl vss  sg13g2_nor2_2

xdisb   disb  dis   vddl vss  sg13g2_inv_1
xdist   dist  disb  vddl vss  sg13g2_inv_1
* as chg's gate, for disp's 52 fF: the sink switches 1.15 ns ahead of the
* first decision at ss_cold, against 0.92 ns at 0.4/0.5 um
xdispn  dis   vddl  disp  vss  sg13_lv_nmos w=1.2u l=0.13u
xdispp  dis   vss   disp  vddl sg13_lv_pmos w=1.5u l=0.13u
xdisf   disf  disp  vddl vss  sg13g2_inv_1
xgdis   gdis  disf  gnds  vddl vss  sg13g2_nand2_2
xgnds   gnds  dist  gdis  vddl vss  sg13g2_nand2_2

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
