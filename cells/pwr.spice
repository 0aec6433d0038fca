* =============================================================================
* pwr.spice                     logic rail header, enable, isolation
* =============================================================================

.subckt pwr en ena enb vddl rst_n count0_l count1_l count2_l count3_l count4_l count5_l
+ done_l ovr_l ready_l count0 count1 count2 count3 count4 count5 done ovr ready vdd vss

* always-on enable buffer
* ena fans out to the ladder, mirrors, comparators and twelve matrix gates
xenb0   enb0 en   vdd vss  sg13g2_inv_1
xena    ena  enb0 vdd vss  sg13g2_inv_4
xenb    enb  ena  vdd vss  sg13g2_inv_4

* logic rail header
* 2 x 100 um for about 15 ohm at 1 mA. Fingers stay 50 um wide, because the
* kit's threshold falls with finger width: 5 um fingers leak 340 nA per
* 100 um at ff_hot, 50 um fingers 7 nA.
xhdr1   vddl enb vdd vdd  sg13_lv_pmos w=100u l=0.13u ng=2
xhdr2   vddl enb vdd vdd  sg13_lv_pmos w=100u l=0.13u ng=2

* rail decoupling, 2 pF, carries the clock-edge current of the logic
xdec    vddl vss  cap_cmim w=36.5u l=36.5u

* rail discharge
* pulls the dead rail to vss, so every logic node has a defined level in
* power-down; 1 um empties the rail in about 10 ns and only sinks the
* header's own leakage while off
xclamp  vddl enb vss vss  sg13_lv_nmos w=1u l=0.13u

* reset release
* rst_n follows vddl crossing mid-rail by two delay cells; ctrl resynchronises it
xrdet   railb vddl  vdd vss  sg13g2_inv_1
xrok    railok railb enb vdd vss  sg13g2_nor2_1
xrd1    rdly1 railok vdd vss  sg13g2_dlygate4sd3_1
xrd2    rst_n rdly1  vdd vss  sg13g2_dlygate4sd3_1

* output isolation
* logic outputs float when vddl is off, so each is forced low by ena
xiso0   count0 count0_l ena vdd vss  sg13g2_and2_1
xiso1   count1 count1_l ena vdd vss  sg13g2_and2_1
xiso2   count2 count2_l ena vdd vss  sg13g2_and2_1
xiso3   count3 count3_l ena vdd vss  sg13g2_and2_1
xiso4   count4 count4_l ena vdd vss  sg13g2_and2_1
xiso5   count5 count5_l ena vdd vss  sg13g2_and2_1
xiso6   done   done_l   ena vdd vss  sg13g2_and2_1
xiso7   ovr    ovr_l    ena vdd vss  sg13g2_and2_1
xiso8   ready  ready_l  ena vdd vss  sg13g2_and2_1

.ends pwr
