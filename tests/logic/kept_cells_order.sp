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

* -----------------------------------------------------------------------------
* Former event capture, for the window alone
* -----------------------------------------------------------------------------
xfsa    fstart_n   start_in vddl vss sg13g2_inv_1
xfsb    fstart_evt fstart_n vddl vss sg13g2_inv_1
xfpa    fstop_n    stop_in  vddl vss sg13g2_inv_1
xfpb    fstop_evt  fstop_n  vddl vss sg13g2_inv_1
xfsd0   fstart_mid  fstart_evt vddl vss sg13g2_dlygate4sd3_1
xfsd1   fstart_late fstart_mid vddl vss sg13g2_dlygate4sd3_1
xfpd0   fstop_mid   fstop_evt  vddl vss sg13g2_dlygate4sd3_1
xfpd1   fstop_late  fstop_mid  vddl vss sg13g2_dlygate4sd3_1
xfarm   farmed farmed_n fstart_evt hi listen vddl vss sg13g2_dfrbp_1
xfstart fstart_seen fstart_seen_n fstart_late hi listen vddl vss sg13g2_dfrbp_1
xfstop  fstop_seen  fstop_seen_n  fstop_late farmed listen vddl vss sg13g2_dfrbp_1
xfinv   fstop_open fstop_seen vddl vss sg13g2_inv_1
xfwin   fchg fstart_seen listen fstop_open vddl vss sg13g2_and3_1
cwfchg  fchg vss 10f

.tran 5p 9n

.control
set num_threads=1
save v(start_evt) v(stop_evt) v(stop_seen) v(chg) v(fchg) v(stop_allowed) v(armed)

* decision: does the stop flop take a stop this far after the start
let offsets = vector(17) * 0.01e-9 - 0.02e-9
let index = 0
while index < length(offsets)
  let step = offsets[index]
  alterparam offset = $&step
  reset
  run
  meas tran tstart when v(start_evt)=$&vmid rise=1
  meas tran tstop  when v(stop_evt)=$&vmid rise=1
  meas tran seen_v find v(stop_seen) at=6.9n
  let interval = (tstop - tstart) * 1e12
  echo "order interval_ps $&interval stop_seen_v $&seen_v"
  destroy all
  let index = index + 1
end

* window at chg, present and former cells
let offsets = vector(3)
let offsets[0] = 0.3e-9
let offsets[1] = 1.0e-9
let offsets[2] = 2.0e-9
let index = 0
while index < length(offsets)
  let step = offsets[index]
  alterparam offset = $&step
  reset
  run
  meas tran tstart when v(start_evt)=$&vmid rise=1
  meas tran tstop  when v(stop_evt)=$&vmid rise=1
  meas tran ton    when v(chg)=$&vmid rise=1
  meas tran toff   when v(chg)=$&vmid fall=1
  meas tran fon    when v(fchg)=$&vmid rise=1
  meas tran foff   when v(fchg)=$&vmid fall=1
  let interval = (tstop - tstart) * 1e12
  let skew     = (toff - ton) * 1e12 - interval
  let fskew    = (foff - fon) * 1e12 - interval
  echo "window interval_ps $&interval skew_ps $&skew former_skew_ps $&fskew"
  destroy all
  let index = index + 1
end
quit
.endc

.end
