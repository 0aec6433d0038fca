* =============================================================================
* pyrtic.spice                       dead-time and edge-rate monitor top
* =============================================================================
* The leaf cells come from the sign-off library; ctrl is the synthesised
* netlist that make writes to build/ctrl/ctrl.spice.

.subckt pyrtic vdd vss vdrv vin1 vin2 iref clk en mode1 mode0 range fall1 fall2 swap
+ count5 count4 count3 count2 count1 count0 done ovr ready

* power, enable and isolation
xpwr   en ena enb vddl rst_n count0_l count1_l count2_l count3_l count4_l count5_l
+      done_l ovr_l ready_l count0 count1 count2 count3 count4 count5 done ovr ready
+      vdd vss pwr

* control logic on the switched rail
xctrl  clk rst_n mode1 mode0 range fall1 fall2 swap start_evt stop_evt eod
+      sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+      sel12 sel13 sel14 sel15
+      chg dis rst eod_clk eod_clr coarse
+      count5_l count4_l count3_l count2_l count1_l count0_l done_l ovr_l ready_l
+      vddl vss ctrl

* input matrix and reference ladder
xmux   vin1 vin2 vdrv sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+      sel12 sel13 sel14 sel15 ena enb startp startn stopp stopn vdd vss inmux

* start and stop comparators
xstart startp startn start_evt ena nbias pbias vdd vss cmp_ct
xstop  stopp  stopn  stop_evt  ena nbias pbias vdd vss cmp_ct

* converter core and end-of-discharge comparator
xcore  iref ena enb chg dis rst coarse vcap vhold nbias pbias vddl vdd vss core
xeod   vcap vhold eod_clk eod_clr dis eod ena nbias vdd vss cmp_eod

* estimated wire loads
* event lines run from the comparators across the logic to the window flops
cw1    start_evt vss 8f
cw2    stop_evt  vss 8f
* The core sits beside cmp_eod, so vcap and vhold are short and shielded.
* These two routes lie outside the drawn core and its extraction.
cw3    vcap      vss 5f
cw4    vhold     vss 5f
cw5    eod_clk   vss 10f
cw6    chg       vss 10f
cw7    dis       vss 10f

.ends pyrtic
