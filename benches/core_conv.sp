Pyrtic core conversion gain over one charge window
* =============================================================================
* core_conv.sp                  window to discharge time through the core
* =============================================================================

.param coarse=0
.param twin=2n
.param ratio_nom='coarse > 0.5 ? 2 : 16'
.param ton=10n
.param trst={ton+110n}
.param tc={trst+5n}
.param td={tc+twin+7.5n}
.param tover=11n
.param tdend={td+ratio_nom*twin+tover}
.param trearm={tdend+1.25n}
.param tend={trearm+150n}
.csparam ratio_nom={ratio_nom} tc={tc} td={td} tend={tend} vmid={vdd/2}
.csparam tpre={tc-0.5n} trearm={trearm} tclk=2.5n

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
* The reset closes again 1.25 ns after the discharge stops, as at a re-arm,
* with vcap up to 44 mV below vhold (tover sets the overrun).
ven     enn   0  pwl(0 {vdd} {ton} {vdd} {ton+100p} 0)
vrst    rstn  0  pwl(0 0 {trst} 0 {trst+100p} {vdd} {trearm} {vdd} {trearm+100p} 0)
vchg    chgn  0  pwl(0 {vdd} {tc} {vdd} {tc+100p} 0 {tc+twin} 0 {tc+twin+100p} {vdd})
vdis    disn  0  pwl(0 {vdd} {td} {vdd} {td+100p} 0 {tdend} 0 {tdend+100p} {vdd})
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
save v(vcap) v(vhold) v(chg) v(dis) v(rst) v(xcore.vdump) v(xcore.vbase) v(pbias)
+    v(xcore.xtvc.gchg) v(xcore.xtvc.gidl) v(xcore.xtvc.gdis) v(xcore.xtvc.gnds)
run

* -----------------------------------------------------------------------------
* Window at the PMOS steering gates
* -----------------------------------------------------------------------------
* The pair makes before it breaks, so the current changes sides halfway
* between the two gate edges. The closing edges are searched after the pin's
* falling edge, so that a glitch at the opening cannot stand in for them.
meas tran tpin_on when v(chg)=$&vmid rise=1 from=$&tc
meas tran tpin_off when v(chg)=$&vmid fall=1 from=tpin_on
meas tran tcap_on when v(xcore.xtvc.gchg)=$&vmid fall=1 from=$&tc
meas tran tidl_off when v(xcore.xtvc.gidl)=$&vmid rise=1 from=$&tc
meas tran tidl_on when v(xcore.xtvc.gidl)=$&vmid fall=1 from=tpin_off
meas tran tcap_off when v(xcore.xtvc.gchg)=$&vmid rise=1 from=tpin_off
let topen = 0.5 * (tcap_on + tidl_off)
let tclose = 0.5 * (tidl_on + tcap_off)
let twin_gate = tclose - topen
let twin_pin = tpin_off - tpin_on

* -----------------------------------------------------------------------------
* Discharge start at the NMOS steering gates
* -----------------------------------------------------------------------------
meas tran tdis_on when v(dis)=$&vmid rise=1 from=$&tc
meas tran tsnk_on when v(xcore.xtvc.gdis)=$&vmid rise=1 from=$&tc
meas tran tnds_off when v(xcore.xtvc.gnds)=$&vmid fall=1 from=$&tc
let tsteer_dis = 0.5 * (tsnk_on + tnds_off)

* discharge time, ideal comparison of vcap with vhold
let vdiff = v(vcap) - v(vhold)
meas tran tcross when vdiff=0 fall=1 from=tsteer_dis
let tdis = tcross - tsteer_dis

* -----------------------------------------------------------------------------
* Hold node
* -----------------------------------------------------------------------------
meas tran trel when v(rst)=$&vmid fall=1
meas tran hold_rel find v(vhold) at=trel
meas tran vcap_open find v(vcap) at=tpin_on
meas tran hold_open find v(vhold) at=tpin_on
meas tran vcap_pre find v(vcap) at=$&tpre
meas tran hold_pre find v(vhold) at=$&tpre

* Decisions fall on the rising clock edges, half a period after the falling
* edge that starts the discharge. vhold is read at every rising edge from the
* window's opening to the first one after the crossing, the last decision.
let tedge = tdis_on + 0.5 * $&tclk
while tedge - $&tclk > topen
  let tedge = tedge - $&tclk
end
let drift = 0
let tlast = tcross + $&tclk
while tedge < tlast
  meas tran hold_edge find v(vhold) at=$&tedge
  if abs(hold_edge - hold_rel) > drift
    let drift = abs(hold_edge - hold_rel)
  end
  let tedge = tedge + $&tclk
end

* the worst excursion between the edges, for reference
let hold_dev = abs(v(vhold) - hold_rel)
meas tran hold_dev_max max hold_dev from=topen to=tcross

* -----------------------------------------------------------------------------
* Re-arm: reset from below vhold, return of vhold to 1 mV of its final value
* -----------------------------------------------------------------------------
meas tran vcap_rearm find v(vcap) at=$&trearm
meas tran hold_rearm find v(vhold) at=$&trearm
meas tran hold_final find v(vhold) at=$&tend
let hold_err = abs(v(vhold) - hold_final)
meas tran treturn when hold_err=1e-3 cross=last from=$&trearm

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
let gain_error_pct = 100 * ((tdis / twin_gate) / $&ratio_nom - 1)
let window_ns = 1e9 * twin_gate
let window_loss_ps = 1e12 * (twin_pin - twin_gate)
let open_delay_ps = 1e12 * (topen - tpin_on)
let close_delay_ps = 1e12 * (tclose - tpin_off)
let dis_delay_ps = 1e12 * (tsteer_dis - tdis_on)
let tdis_ns = 1e9 * tdis
let reset_offset_mv = 1e3 * (vcap_open - hold_open)
let start_offset_mv = 1e3 * (vcap_pre - hold_pre)
let vhold_drift_mv = 1e3 * drift
let vhold_dip_mv = 1e3 * hold_dev_max
let rearm_step_mv = 1e3 * (hold_rearm - vcap_rearm)
let vhold_return_ns = 1e9 * (treturn - $&trearm)
let vhold_ready_mv = 1e3 * abs(hold_rel - hold_final)
print gain_error_pct window_ns window_loss_ps open_delay_ps close_delay_ps
+     dis_delay_ps tdis_ns
print reset_offset_mv start_offset_mv vhold_drift_mv vhold_dip_mv rearm_step_mv
+     vhold_return_ns vhold_ready_mv
.endc

.end
