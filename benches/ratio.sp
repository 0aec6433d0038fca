Pyrtic core charge-to-discharge current ratio
* =============================================================================
* ratio.sp                      Ich / Idis from the ramp slopes of vcap
* =============================================================================

.param coarse=0
.param ton=10n trst=180n
.param tch='coarse > 0.5 ? 40n : 4n'
.param tgap=5n tmax=100p
.param tdis='coarse > 0.5 ? 70n : 60n'
.param ratio_nom='coarse > 0.5 ? 2 : 16'
.param ich_nom='coarse > 0.5 ? 8u : 80u'
.param idis_nom='coarse > 0.5 ? 4u : 5u'
.param tc={trst+10n}
.param td={trst+10n+tch+tgap}
.param tend={trst+10n+tch+tgap+tdis+10n}
.csparam ich_nom={ich_nom} idis_nom={idis_nom} vhigh={vdd}
.csparam ratio_nom={ratio_nom} tch={tch} tdis={tdis} tc={tc} td={td} tpre={tc-1n} tpost={tc+tch+4n}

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
xmout   irefm mdio vbn vbn  sg13_lv_pmos w=4u l=2u
vmeas   irefm iref 0

* -----------------------------------------------------------------------------
* Controls through kit inverters; the sources carry the inverse
* -----------------------------------------------------------------------------
* The dc values set the held-current operating points after the transient:
* enabled, out of reset, charging.
ven     enn   0  dc 0 pwl(0 {vdd} {ton} {vdd} {ton+100p} 0)
vrst    rstn  0  dc {vdd} pwl(0 0 {trst} 0 {trst+100p} {vdd})
vchg    chgn  0  dc 0 pwl(0 {vdd} {tc} {vdd} {tc+100p} 0 {tc+tch} 0 {tc+tch+100p} {vdd})
vdis    disn  0  dc {vdd} pwl(0 {vdd} {td} {vdd} {td+100p} 0 {td+tdis} 0 {td+tdis+100p} {vdd})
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

* vcap holder for the current readings: open in the transient, 1 mOhm in
* the operating points that follow it
vhold_v vforce 0  0.5
rforce  vcap  vforce 1e15

* capacitor gauge: the same cap_cmim charged by an ideal 10 uA, bench only
igauge  0     gauge  10u
xgauge  gauge 0      cap_cmim w=25.8u l=25.8u

.ic v(gauge)=0
* The reset is released at 180 ns: vhold settles within 0.05 mV of its final
* level by 150 ns at ss_cold. With a 100 ps step, the ratio reads within
* 0.015 percent and the window error within 6 ps of a 300 ns reset and a
* 50 ps step, at both ranges and every corner (signoff sim of the ratio
* bench, extracted core), at under half the run time.
.tran 50p {tend} 0 {tmax}

.control
save v(vcap) v(vhold) v(gauge)
run

* integrator capacitance at this corner
meas tran cg1 find v(gauge) at=1n
meas tran cg2 find v(gauge) at=11n
let cap = 10u * 10n / (cg2 - cg1)

* two-point slopes over the linear part of each ramp
* The charge slope starts 1.6 ns into the fine window, because the cascode
* source of the capacitor side is recharged for up to 1 ns after the window
* opens at ss_cold. That charge belongs to the window error, not to the ratio.
meas tran vc1 find v(vcap) at=$&tc+0.4*$&tch
meas tran vc2 find v(vcap) at=$&tc+0.9*$&tch
meas tran vd1 find v(vcap) at=$&td+0.2*$&tdis
meas tran vd2 find v(vcap) at=$&td+0.8*$&tdis

* levels around the charge window
meas tran vpre find v(vcap) at=$&tpre
meas tran hpre find v(vhold) at=$&tpre
meas tran vpost find v(vcap) at=$&tpost

let slope_ch = (vc2 - vc1) / (0.5 * $&tch)
let slope_dis = (vd1 - vd2) / (0.6 * $&tdis)
let ratio = slope_ch / slope_dis
let ratio_error_pct = 100 * (ratio / $&ratio_nom - 1)
let cint_pf = 1e12 * cap
* window error: the charge actually delivered over the nominal window,
* edges and their injection included
let window_error_ps = 1e12 * ((vpost - vpre) / slope_ch - $&tch)
let reset_offset_mv = 1e3 * (vpre - hpre)
print ratio ratio_error_pct cint_pf window_error_ps reset_offset_mv

* Currents are read with vcap held half a full scale above vhold. The slopes
* times the gauge read them 5 percent low on the schematic and 11 percent
* low on the extracted core at tt, because the gauge has none of vcap's
* wiring and device capacitance.
save v(vhold) v(iref) i(vhold_v) i(vmeas)
op
let vheld = v(vhold) + 0.16
alter vhold_v dc = $&vheld
alter rforce resistance = 1m
op
let ich_ua = 1e6 * i(vhold_v)
let iref_ua = 1e6 * i(vmeas)
let iref_v = v(iref)
set ich_held = $&ich_ua
set iref_held = $&iref_ua
set pin_held = $&iref_v
alter vchg dc = $&vhigh
alter vdis dc = 0
op
let idis_ua = -1e6 * i(vhold_v)
let ich_ua = $ich_held
let iref_ua = $iref_held
let iref_v = $pin_held
let ich_error_pct = 100 * (ich_ua / (1e6 * $&ich_nom) - 1)
let idis_error_pct = 100 * (idis_ua / (1e6 * $&idis_nom) - 1)
let current_error_pct = abs(ich_error_pct)
if abs(idis_error_pct) > abs(ich_error_pct)
  let current_error_pct = abs(idis_error_pct)
end
print ich_ua idis_ua iref_ua iref_v ich_error_pct idis_error_pct current_error_pct
.endc

.end
