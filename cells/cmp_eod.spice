* =============================================================================
* cmp_eod.spice                 end-of-discharge preamplifier and latch
* =============================================================================

.subckt cmp_eod vcap vhold clk clear act eod en nbias vdd vss

* -----------------------------------------------------------------------------
* Enables
* -----------------------------------------------------------------------------
xactb   actb  act en    vdd vss  sg13g2_nand2_1
xckn    ckn   clk en    vdd vss  sg13g2_nand2_1
xck     ck    ckn       vdd vss  sg13g2_inv_2

* -----------------------------------------------------------------------------
* Local tail line
* -----------------------------------------------------------------------------
* A static 5 uA copy of nbias feeds a diode of the preamplifier's own, so
* switching the tail on and off disturbs this line and not the shared ones.
xbleg   ptl   nbias bser  vss  sg13_lv_nmos w=4u   l=1u
xbser   bser  en    vss   vss  sg13_lv_nmos w=1u   l=0.13u
xbdio   ptl   ptl   vdd   vdd  sg13_lv_pmos w=3u   l=0.5u
xbpk    ptl   en    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u

* -----------------------------------------------------------------------------
* Preamplifier
* -----------------------------------------------------------------------------
* 40 uA tail, eight diode units
xtail   tsrc  ptl   vdd   vdd  sg13_lv_pmos w=24u  l=0.5u ng=8
xtsw    cs    actb  tsrc  vdd  sg13_lv_pmos w=4u   l=0.13u

* PMOS pair, 6 um2 each for 1.3 mV offset sigma. Short channel keeps the
* inversion charge small, which vcap gives up when the tail turns on.
xina    pa    vcap  cs    vdd  sg13_lv_pmos w=24u  l=0.25u ng=4
xinb    pb    vhold cs    vdd  sg13_lv_pmos w=24u  l=0.25u ng=4

* diode loads
xlda    pa    pa    vss   vss  sg13_lv_nmos w=2u   l=1u
xldb    pb    pb    vss   vss  sg13_lv_nmos w=2u   l=1u

* -----------------------------------------------------------------------------
* Latch
* -----------------------------------------------------------------------------
* NMOS StrongARM on the preamplifier outputs; ob falls first when vcap is
* above vhold
xltl    lt    ck    vss   vss  sg13_lv_nmos w=4u   l=0.13u
xlia    da    pa    lt    vss  sg13_lv_nmos w=4u   l=0.5u
xlib    db    pb    lt    vss  sg13_lv_nmos w=4u   l=0.5u
xlna    oa    ob    da    vss  sg13_lv_nmos w=1u   l=0.13u
xlnb    ob    oa    db    vss  sg13_lv_nmos w=1u   l=0.13u
xlpa    oa    ob    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u
xlpb    ob    oa    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u

* precharge
xrda    da    ck    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u
xrdb    db    ck    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u
xroa    oa    ck    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u
xrob    ob    ck    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u

* -----------------------------------------------------------------------------
* Decision and SR latch
* -----------------------------------------------------------------------------
* equal loads on both latch outputs
xoai    oan   oa        vdd vss  sg13g2_inv_1
xobi    obn   ob        vdd vss  sg13g2_inv_1
xset    set   obn clear vdd vss  sg13g2_or2_1
xrst    rs    clear oan vdd vss  sg13g2_nor2b_1
xsr1    eod   rs  eodb  vdd vss  sg13g2_nor2_1
xsr2    eodb  set eod   vdd vss  sg13g2_nor2_1

.ends cmp_eod
