* =============================================================================
* cmp_eod.spice                     end-of-discharge clocked comparator
* =============================================================================
* eod is high while vcap is above vhold. clear sets it high before a discharge.

.subckt cmp_eod vcap vhold clk clear eod en vdd vss

* clock phase
* clkb high holds the latch in reset and the tail off, so en low parks it there
xclkb   clkb clk en vdd vss  sg13g2_nand2_1

* input pair
* PMOS pair because vcap and vhold sit near 0.38 V, where an NMOS pair has no drive at ss_cold
* 8 um x 0.5 um each for about 2 mV offset sigma against the 5 mV budget
xtail   tail clkb vdd vdd    sg13_lv_pmos w=4u   l=0.13u ng=2
xin1    p    vcap tail vdd   sg13_lv_pmos w=4u   l=0.5u  ng=2
xin1b   p    vcap tail vdd   sg13_lv_pmos w=4u   l=0.5u  ng=2
xin2    q    vhold tail vdd  sg13_lv_pmos w=4u   l=0.5u  ng=2
xin2b   q    vhold tail vdd  sg13_lv_pmos w=4u   l=0.5u  ng=2

* regenerative latch
* outputs reset low, so the side whose input is lower rises first
xlp1    o1   o2   p    vdd   sg13_lv_pmos w=2u   l=0.13u
xlp2    o2   o1   q    vdd   sg13_lv_pmos w=2u   l=0.13u
xln1    o1   o2   vss  vss   sg13_lv_nmos w=1u   l=0.13u
xln2    o2   o1   vss  vss   sg13_lv_nmos w=1u   l=0.13u

* reset switches, small to limit kickback
xrp     p    clkb vss  vss   sg13_lv_nmos w=0.5u l=0.13u
xrq     q    clkb vss  vss   sg13_lv_nmos w=0.5u l=0.13u
xro1    o1   clkb vss  vss   sg13_lv_nmos w=0.5u l=0.13u
xro2    o2   clkb vss  vss   sg13_lv_nmos w=0.5u l=0.13u

* decision to set and reset
* o2 high: vcap above vhold, sets; o1 high: below, resets unless clear is high
xset    set  o2    clear vdd vss  sg13g2_or2_1
xrst    rs   clear o1    vdd vss  sg13g2_nor2b_1

* SR latch
xsr1    eod  rs    eodb  vdd vss  sg13g2_nor2_1
xsr2    eodb set   eod   vdd vss  sg13g2_nor2_1

.ends cmp_eod
