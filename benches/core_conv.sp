Pyrtic core conversion gain over one charge window
* =============================================================================
* core_conv.sp                  window to discharge time through the core
* =============================================================================

.param coarse=0
.param twin=2n
.param ratio_nom='coarse > 0.5 ? 2 : 16'
.param ton=10n
.param trst={ton+100n}
.param tc={trst+5n}
.param td={tc+twin+7.5n}
.param tend={td+1.25*ratio_nom*twin+15n}
.csparam ratio_nom={ratio_nom} tc={tc} td={td} tend={tend} vmid={vdd/2}
.csparam tpre={tc-0.5n} tdmid={td+0.1n}

* -----------------------------------------------------------------------------
* Supplies and reference
* -----------------------------------------------------------------------------
vdd     vdd   0  {vdd}
vss     vss   0  0
vbench  vbn   0  {vdd}
vvddl   vddl  0  {vdd}

* bench PMOS mirror from an ideal 5 uA; its output collapses if iref opens
iset    mdio  vss  5u
xmdio   mdio  mdio vbn vbn  sg13_lv_pmos w=4u l=2u
xmout   iref  mdio vbn vbn  sg13_lv_pmos w=4u l=2u

* -----------------------------------------------------------------------------
* Controls through kit inverters; the sources carry the inverse
* -----------------------------------------------------------------------------
ven     enn   0  pwl(0 {vdd} {ton} {vdd} {ton+100p} 0)
vrst    rstn  0  pwl(0 0 {trst} 0 {trst+100p} {vdd})
vchg    chgn  0  pwl(0 {vdd} {tc} {vdd} {tc+100p} 0 {tc+twin} 0 {tc+twin+100p} {vdd})
vdis    disn  0  pwl(0 {vdd} {td} {vdd} {td+100p} 0)
vcrs    crsn  0  {vdd*(1-coarse)}

xena    ena   enn   vdd vss  sg13g2_inv_2
xenb    enb   ena   vdd vss  sg13g2_inv_2
xrst    rst   rstn  vddl vss  sg13g2_inv_1
xchg    chg   chgn  vddl vss  sg13g2_inv_1
xdis    dis   disn  vddl vss  sg13g2_inv_1
xcrs    coarse_in crsn vddl vss  sg13g2_inv_1

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------
xcore   iref ena enb chg dis rst coarse_in vcap vhold nbias pbias vddl vdd vss  core
* est. wire: cmp_eod inputs and routing on vcap and vhold
cwcap   vcap  vss  20f
cwhold  vhold vss  20f

.tran 25p {tend}

.control
save v(vcap) v(vhold) v(chg) v(dis) v(xcore.xtvc.gchg) v(xcore.xtvc.gidl)
run

* window at the PMOS steering gates
* The pair makes before it breaks, so the current changes sides halfway
* between the two gate edges, and each window edge is taken there.
meas tran tpin_on when v(chg)=$&vmid rise=1 from=$&tc
meas tran tpin_off when v(chg)=$&vmid fall=1 from=$&tc
meas tran tcap_on when v(xcore.xtvc.gchg)=$&vmid fall=1 from=$&tc
meas tran tidl_off when v(xcore.xtvc.gidl)=$&vmid rise=1 from=$&tc
meas tran tidl_on when v(xcore.xtvc.gidl)=$&vmid fall=1 from=$&tc
meas tran tcap_off when v(xcore.xtvc.gchg)=$&vmid rise=1 from=$&tc
let twin_gate = 0.5 * (tidl_on + tcap_off - tcap_on - tidl_off)
let twin_pin = tpin_off - tpin_on

* discharge time, ideal comparison of vcap with vhold
let vdiff = v(vcap) - v(vhold)
meas tran tdis_on when v(dis)=$&vmid rise=1 from=$&tc
meas tran tcross when vdiff=0 fall=1 from=$&tdmid
let tdis = tcross - tdis_on

* hold node before the window and its worst excursion after
meas tran vcap_pre find v(vcap) at=$&tpre
meas tran hold_pre find v(vhold) at=$&tpre
meas tran hold_cross find v(vhold) at=tcross
let hold_dev = abs(v(vhold) - hold_pre)
meas tran hold_dev_max max hold_dev from=$&tc to=tcross

let gain_error_pct = 100 * ((tdis / twin_gate) / $&ratio_nom - 1)
let vhold_dip_mv = 1e3 * hold_dev_max
let start_offset_mv = 1e3 * (vcap_pre - hold_pre)
let end_drift_mv = 1e3 * (hold_cross - hold_pre)
let window_ns = 1e9 * twin_gate
let window_loss_ps = 1e12 * (twin_pin - twin_gate)
let tdis_ns = 1e9 * tdis
print gain_error_pct vhold_dip_mv start_offset_mv end_drift_mv window_ns
+     window_loss_ps tdis_ns
.endc

.end
