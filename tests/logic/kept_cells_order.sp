event order and window of ctrl's kept cells on kit transistors
* =============================================================================
* kept_cells_order.sp           event order and window of the kept cells
* =============================================================================

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 27
.param vdd=1.2
.param offset=0 tstart=3n tedge=60p
.param tstop={tstart+offset}
.csparam vmid={vdd/2} vddv={vdd}

* -----------------------------------------------------------------------------
* Supplies and drive
* -----------------------------------------------------------------------------
vdd     vddl  0  {vdd}
vss     vss   0  0
vhi     hi    0  {vdd}

* listen low resets the flops and opens the level latches
vlisten listen_in 0 pwl(0 0 1n 0 1.05n {vdd})
xlisten listen listen_in vddl vss sg13g2_buf_1

* comparator outputs through a kit inverter pair, so the edges have a
* logic cell's slew
vstart  start_in 0 pwl(0 0 {tstart} 0 {tstart+tedge} {vdd})
vstop   stop_in  0 pwl(0 0 {tstop} 0 {tstop+tedge} {vdd})
xsa     start_n   start_in vddl vss sg13g2_inv_1
xsb     start_evt start_n  vddl vss sg13g2_inv_1
xpa     stop_n    stop_in  vddl vss sg13g2_inv_1
xpb     stop_evt  stop_n   vddl vss sg13g2_inv_1

* -----------------------------------------------------------------------------
* Kept cells of rtl/ctrl.sv, outside the delay mode
* -----------------------------------------------------------------------------
xstartl start_stale start_fresh hi listen start_evt vddl vss sg13g2_dllr_1
xstopl  stop_stale  stop_fresh  hi listen stop_evt  vddl vss sg13g2_dllr_1
xlean   start_request start_evt vddl vss sg13g2_buf_1
xsblk   start_block_n start_request stop_block_n start_fresh vddl vss sg13g2_nand3_1
xpblk   stop_block_n  stop_evt start_block_n stop_fresh vddl vss sg13g2_nand3_1
xsgnt   start_won start_block_n vddl vss sg13g2_inv_1
xpgnt   stop_won  stop_block_n  vddl vss sg13g2_inv_1
xarm    armed armed_n start_won hi listen vddl vss sg13g2_dfrbp_1
xearly  early early_n stop_won armed_n early_clear_n vddl vss sg13g2_dfrbp_1
xallow  stop_allowed armed_n early vddl vss sg13g2_nor2_1

* early_clear_n = listen and not start_seen, as outside the delay mode
xln     listen_n listen vddl vss sg13g2_inv_1
xclr    early_clear_n start_seen listen_n vddl vss sg13g2_nor2_1

xsgate  start_gated start_evt start_fresh vddl vss sg13g2_and2_1
xpgate  stop_gated  stop_evt  stop_fresh  vddl vss sg13g2_and2_1
xsd0    start_mid  start_gated    vddl vss sg13g2_dlygate4sd3_1
xsd1    start_late start_mid      vddl vss sg13g2_dlygate4sd3_1
xpd0    stop_mid   stop_gated     vddl vss sg13g2_dlygate4sd3_1
xpd1    stop_late  stop_mid       vddl vss sg13g2_dlygate4sd3_1
xstart  start_seen start_seen_n start_late hi listen vddl vss sg13g2_dfrbp_1
xstop   stop_seen  stop_seen_n  stop_late stop_allowed listen vddl vss sg13g2_dfrbp_1
xinv    stop_open stop_seen vddl vss sg13g2_inv_1
xwin    chg start_seen listen stop_open vddl vss sg13g2_and3_1
* est. wire: chg to the core
cwchg   chg vss 10f

.tran 5p 7n

.control
set num_threads=1
save v(start_evt) v(stop_evt) v(early) v(armed) v(stop_seen) v(start_seen) v(chg)
+    v(stop_allowed) v(stop_late) v(start_late)
let offsets = vector(41) * 0.01e-9 - 0.1e-9
let index = 0
while index < length(offsets)
  let step = offsets[index]
  alterparam offset = $&step
  reset
  run
  meas tran tstart when v(start_evt)=$&vmid rise=1
  meas tran tstop  when v(stop_evt)=$&vmid rise=1
  meas tran early_v find v(early) at=6.9n
  meas tran seen_v  find v(stop_seen) at=6.9n
  meas tran width   integ v(chg) from=0 to=7n
  let interval = (tstop - tstart) * 1e12
  let window   = width / vddv * 1e12
  echo "order interval_ps $&interval early $&early_v stop_seen $&seen_v window_ps $&window"
  destroy all
  let index = index + 1
end
quit
.endc

.end
