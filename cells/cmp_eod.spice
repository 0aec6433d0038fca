* =============================================================================
* cmp_eod.spice                 end-of-discharge preamplifier and latch
* =============================================================================

.subckt cmp_eod vcap vhold clk clear act eod en nbias vdd vss

* -----------------------------------------------------------------------------
* Enables
* -----------------------------------------------------------------------------
xckb    ckb   clk act en  vdd vss  sg13g2_nand3_1
xactb   actb  act en      vdd vss  sg13g2_nand2_1

* -----------------------------------------------------------------------------
* Local tail line
* -----------------------------------------------------------------------------
* A static 5 uA copy of nbias feeds a diode of this block's own, so the
* switched second stage disturbs this line and not the shared ones.
xbleg   ptl   nbias bser  vss  sg13_lv_nmos w=4u   l=1u      $ copy of the nbias diode
xbser   bser  en    vss   vss  sg13_lv_nmos w=1u   l=0.13u   $ stacks the leg's leakage in power-down
xbdio   ptl   ptl   vdd   vdd  sg13_lv_pmos w=3u   l=0.5u    $ one tail unit, short to keep the line fast
xbpk    ptl   en    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u   $ parks both tails off, minimum

* -----------------------------------------------------------------------------
* First stage, on while en is high
* -----------------------------------------------------------------------------
* The input pair runs at a constant current from the wake to the end of the
* conversion. The channel charge that it gives back to vcap during the charge
* window is then taken again on the discharge, where a pair switched on by
* act left about 9 fC on the capacitor (9.3 mV at tt).
* 60 uA tail, twelve diode units, for 0.3 ns of lag at ss_cold
xt1     cs1   ptl   vdd   vdd  sg13_lv_pmos w=36u  l=0.5u  ng=12
* 6 um2 each for 1.3 mV offset sigma, W/L of 96 for weak inversion
xina    p1a   vcap  cs1   vdd  sg13_lv_pmos w=24u  l=0.25u ng=4
xinb    p1b   vhold cs1   vdd  sg13_lv_pmos w=24u  l=0.25u ng=4
* 4 kOhm rppd loads, 0.12 V common mode for the PMOS second stage. rppd
* moves 10 % over the corners where rhigh would move by a factor of two.
xr1a    p1a   vss   vss   rppd w=1u   l=15u
xr1b    p1b   vss   vss   rppd w=1u   l=15u

* -----------------------------------------------------------------------------
* Second stage, on while act is high
* -----------------------------------------------------------------------------
* 40 uA tail, eight diode units, switched at its drain
xt2     ts2   ptl   vdd   vdd  sg13_lv_pmos w=24u  l=0.5u  ng=8
xs2     cs2   actb  ts2   vdd  sg13_lv_pmos w=4u   l=0.13u   $ about 10 mV at 40 uA
* 2 um2 each, their offset divided by the first stage's gain of about 2.
* W/L of 32 keeps them near weak inversion.
xs2a    p2a   p1a   cs2   vdd  sg13_lv_pmos w=8u   l=0.25u
xs2b    p2b   p1b   cs2   vdd  sg13_lv_pmos w=8u   l=0.25u
* 4.3 kOhm rppd loads, 0.09 V common mode for the PMOS latch. The stage
* gains only about 1.2 at this load, which holds the lag to 0.3 ns at
* ss_cold, and keeps the latch's kick (about 0.15 V here) off the first stage.
xr2a    p2a   vss   vss   rppd w=0.5u l=8u
xr2b    p2b   vss   vss   rppd w=0.5u l=8u

* -----------------------------------------------------------------------------
* Latch
* -----------------------------------------------------------------------------
* PMOS StrongARM on the second stage. Outputs reset low, and the side whose
* input is lower rises first, so o2 rises while vcap is above vhold.
xtail   tail  ckb   vdd   vdd  sg13_lv_pmos w=4u   l=0.13u   $ short common-mode phase at ss_cold
* 2 um2 each, their offset divided by the gain of both stages. W/L of 32
* resolves 1 mV within the 1.25 ns high phase at ss_cold, where 2u/0.5u
* held its old decision up to 1.7 mV.
xin1    p     p2a   tail  vdd  sg13_lv_pmos w=8u   l=0.25u
xin2    q     p2b   tail  vdd  sg13_lv_pmos w=8u   l=0.25u
* Cross-coupled pair, 1 um2 per device. At minimum length its threshold
* mismatch dominated the offset (3.7 mV sigma at tt).
xlp1    o1    o2    p     vdd  sg13_lv_pmos w=4u   l=0.25u
xlp2    o2    o1    q     vdd  sg13_lv_pmos w=4u   l=0.25u
xln1    o1    o2    vss   vss  sg13_lv_nmos w=2u   l=0.5u
xln2    o2    o1    vss   vss  sg13_lv_nmos w=2u   l=0.5u

* reset, small to load the regenerating nodes little
xrp     p     ckb   vss   vss  sg13_lv_nmos w=0.3u l=0.13u
xrq     q     ckb   vss   vss  sg13_lv_nmos w=0.3u l=0.13u
xro1    o1    ckb   vss   vss  sg13_lv_nmos w=0.5u l=0.13u
xro2    o2    ckb   vss   vss  sg13_lv_nmos w=0.5u l=0.13u

* -----------------------------------------------------------------------------
* Decision and SR latch
* -----------------------------------------------------------------------------
* equal loads on both latch outputs
xo1     o1n   o1          vdd vss  sg13g2_inv_1
xo2     o2n   o2          vdd vss  sg13g2_inv_1
xclrb   clrb  clear       vdd vss  sg13g2_inv_1
* o2 high sets, o1 high resets unless clear is high
xset    set   o2n   clrb  vdd vss  sg13g2_nand2_1
xrst    rs    o1n   clear vdd vss  sg13g2_nor2_1
xsr1    eod   rs    eodb  vdd vss  sg13g2_nor2_1
xsr2    eodb  set   eod   vdd vss  sg13g2_nor2_1

.ends cmp_eod
