Pyrtic charge window of the extracted core
* =============================================================================
* core_window.sp                window at the steering pair against the chg pin
* =============================================================================

.param twin=2n
.param ton=5n
.param trst={ton+110n}
.param tc={trst+5n}
.param tend={tc+twin+5n}
.csparam tc={tc} tend={tend} vmid={vdd/2}

* -----------------------------------------------------------------------------
* Supplies and reference
* -----------------------------------------------------------------------------
vdd     vdd   0  {vdd}
vss     vss   0  0
vbench  vbn   0  {vdd}
vvddl   vddl  0  {vdd}

iset    mdio  vss  5u
xmdio   mdio  mdio vbn vbn  sg13_lv_pmos w=4u l=2u
xmout   iref  mdio vbn vbn  sg13_lv_pmos w=4u l=2u

* -----------------------------------------------------------------------------
* Controls; the sources carry the inverse
* -----------------------------------------------------------------------------
ven     enn    0  pwl(0 {vdd} {ton} {vdd} {ton+100p} 0)
vrst    rstn   0  pwl(0 0 {trst} 0 {trst+100p} {vdd})
vstart  startn 0  pwl(0 {vdd} {tc} {vdd} {tc+100p} 0)
vstop   stopn  0  pwl(0 0 {tc+twin} 0 {tc+twin+100p} {vdd})
vdis    disn   0  {vdd}
vcrs    crsn   0  {vdd}

xena    ena       enn    vdd  vss  sg13g2_inv_2
xenb    enb       ena    vdd  vss  sg13g2_inv_2
xrst    rst       rstn   vddl vss  sg13g2_inv_1
xdis    dis       disn   vddl vss  sg13g2_inv_1
xcrs    coarse_in crsn   vddl vss  sg13g2_inv_1

* chg as ctrl forms it: the start opens the window gate and the inverted stop
* closes it
xstart  start_seen startn vddl vss  sg13g2_inv_1
xstop   stop_open  stopn  vddl vss  sg13g2_inv_1
xwin    chg  start_seen vddl stop_open vddl vss  sg13g2_and3_1
* est. wire: chg from ctrl to the core
cwchg   chg   vss  10f

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------
xcore   iref ena enb chg dis rst coarse_in vcap vhold nbias pbias vddl vdd vss  core
cwcap   vcap  vss  20f
cwhold  vhold vss  20f

.tran 10p {tend}

* The probes use the extracted core's flat names (xcore.xtvc_gchg), so the
* bench does not run on the schematic core.
.control
save v(chg) v(start_seen) v(stop_open) v(vcap) v(vhold) v(rst) v(xcore.vdump)
+    v(xcore.xtvc_chgb) v(xcore.xtvc_chgt) v(xcore.xtvc_chgp) v(xcore.xtvc_chgf)
+    v(xcore.xtvc_gchg) v(xcore.xtvc_gidl)
run

* -----------------------------------------------------------------------------
* Edges
* -----------------------------------------------------------------------------
meas tran tgate_on  when v(start_seen)=$&vmid rise=1 from=$&tc
meas tran tgate_off when v(stop_open)=$&vmid fall=1 from=tgate_on
meas tran tpin_on   when v(chg)=$&vmid rise=1 from=$&tc
meas tran tpin_off  when v(chg)=$&vmid fall=1 from=tpin_on
meas tran tcap_on   when v(xcore.xtvc_gchg)=$&vmid fall=1 from=$&tc
meas tran tidl_off  when v(xcore.xtvc_gidl)=$&vmid rise=1 from=$&tc
meas tran tidl_on   when v(xcore.xtvc_gidl)=$&vmid fall=1 from=tpin_off
meas tran tcap_off  when v(xcore.xtvc_gchg)=$&vmid rise=1 from=tpin_off

* inputs of the NOR pair
meas tran tt_rise   when v(xcore.xtvc_chgt)=$&vmid rise=1 from=$&tc
meas tran tf_fall   when v(xcore.xtvc_chgf)=$&vmid fall=1 from=$&tc
meas tran tt_fall   when v(xcore.xtvc_chgt)=$&vmid fall=1 from=tpin_off
meas tran tf_rise   when v(xcore.xtvc_chgf)=$&vmid rise=1 from=tpin_off

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
let topen = 0.5 * (tcap_on + tidl_off)
let tclose = 0.5 * (tidl_on + tcap_off)
let window_error_ps = 1e12 * ((tclose - topen) - (tpin_off - tpin_on))
let gate_error_ps = 1e12 * ((tclose - topen) - (tgate_off - tgate_on))
let open_delay_ps = 1e12 * (topen - tpin_on)
let close_delay_ps = 1e12 * (tclose - tpin_off)
let true_open_ps = 1e12 * (tt_rise - tpin_on)
let true_close_ps = 1e12 * (tt_fall - tpin_off)
let comp_open_ps = 1e12 * (tf_fall - tpin_on)
let comp_close_ps = 1e12 * (tf_rise - tpin_off)
let pin_open_ps = 1e12 * (tpin_on - tgate_on)
let pin_close_ps = 1e12 * (tpin_off - tgate_off)

* hold node after the opening, against its level at the reset's release
meas tran trel when v(rst)=$&vmid fall=1
meas tran hold_rel find v(vhold) at=trel
let hold_dev = abs(v(vhold) - hold_rel)
meas tran hold_dev_max max hold_dev from=tpin_on to=$&tend
let vhold_dip_mv = 1e3 * hold_dev_max
print window_error_ps gate_error_ps open_delay_ps close_delay_ps
print true_open_ps true_close_ps comp_open_ps comp_close_ps pin_open_ps pin_close_ps
print vhold_dip_mv
.endc

.end
