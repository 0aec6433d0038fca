Pyrtic core wake-up after enable
* =============================================================================
* core_wake.sp                  enable to settled currents and hold level
* =============================================================================

.param coarse=0
.param ton=10n tend=400n tready=110n
.csparam ton={ton} tend={tend} tready={ton+tready}

* -----------------------------------------------------------------------------
* Supplies and controls
* -----------------------------------------------------------------------------
vdd     vdd   0  {vdd}
vss     vss   0  0
vbench  vbn   0  {vdd}

ven     enn   0  pwl(0 {vdd} {ton} {vdd} {ton+100p} 0)
xena    ena   enn   vdd vss  sg13g2_inv_2
xenb    enb   ena   vdd vss  sg13g2_inv_2
vlow    low   0  0
vhigh   high  0  {vdd}
vcrs    crsn  0  {vdd*(1-coarse)}
xcrs    coarse_in crsn vdd vss  sg13g2_inv_1

* -----------------------------------------------------------------------------
* Two cores, each with its own bench mirror
* -----------------------------------------------------------------------------
* Core a holds its charge current on vcap and core b its discharge current,
* so the bench sources on vcap read Ich and Idis directly.
iseta   mdioa vss  5u
xmdioa  mdioa mdioa vbn vbn  sg13_lv_pmos w=4u l=2u
xmouta  irefa mdioa vbn vbn  sg13_lv_pmos w=4u l=2u
xcorea  irefa ena enb high low low coarse_in vcapa vholda nbiasa pbiasa vdd vdd vss
+       core
vcapa   vcapa 0  {0.45*vdd}

isetb   mdiob vss  5u
xmdiob  mdiob mdiob vbn vbn  sg13_lv_pmos w=4u l=2u
xmoutb  irefb mdiob vbn vbn  sg13_lv_pmos w=4u l=2u
xcoreb  irefb ena enb low high low coarse_in vcapb vholdb nbiasb pbiasb vdd vdd vss
+       core
vcapb   vcapb 0  {0.45*vdd}

* est. wire: cmp_eod inputs and routing on vhold
cwa     vholda vss  20f
cwb     vholdb vss  20f

.tran 100p {tend}

.control
save i(vcapa) i(vcapb) v(vholda) v(vholdb)
run
let ich = i(vcapa)
let idis = -i(vcapb)
meas tran ich_end find ich at=$&tend
meas tran idis_end find idis at=$&tend
meas tran va_end find v(vholda) at=$&tend
meas tran vb_end find v(vholdb) at=$&tend
let ich_err = abs(ich / ich_end - 1)
let idis_err = abs(idis / idis_end - 1)
let va_err = abs(v(vholda) - va_end)
let vb_err = abs(v(vholdb) - vb_end)
meas tran t_ich when ich_err=1e-3 cross=last
meas tran t_idis when idis_err=1e-3 cross=last
meas tran t_va when va_err=1e-3 cross=last
meas tran t_vb when vb_err=1e-3 cross=last
let wake = t_ich
if t_idis > wake
  let wake = t_idis
end
if t_va > wake
  let wake = t_va
end
if t_vb > wake
  let wake = t_vb
end
let wake_ns = 1e9 * (wake - $&ton)
let ich_ua = 1e6 * ich_end
let idis_ua = 1e6 * idis_end

* hold level at ready, 40 clocks after rst_n
meas tran va_ready find v(vholda) at=$&tready
meas tran vb_ready find v(vholdb) at=$&tready
let vhold_ready_mv = 1e3 * abs(va_ready - va_end)
if abs(vb_ready - vb_end) > abs(va_ready - va_end)
  let vhold_ready_mv = 1e3 * abs(vb_ready - vb_end)
end
let vhold_settle_ns = 1e9 * (t_va - $&ton)
if t_vb > t_va
  let vhold_settle_ns = 1e9 * (t_vb - $&ton)
end
print wake_ns ich_ua idis_ua vhold_ready_mv vhold_settle_ns
.endc

.end
