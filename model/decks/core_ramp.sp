Pyrtic core ramps against the capacitor voltage, fine range
* =============================================================================
* core_ramp.sp                  charge and discharge slopes along the ramp
* =============================================================================

.include benches/fixture.spice

* The window is held to 3.2 ns, so the discharge starts no higher than a
* full-scale conversion's.
.param ton=10n trst=300n tch=3.2n tgap=5n tdis=90n
.param tc={trst+10n} td={trst+10n+tch+tgap} tend={trst+10n+tch+tgap+tdis}
.csparam tc={tc} td={td} tch={tch} vmid={vdd/2}

* -----------------------------------------------------------------------------
* Supplies and reference
* -----------------------------------------------------------------------------
vdd     vdd   0  {vdd}
vss     vss   0  0
vbench  vbn   0  {vdd}
vvddl   vddl  0  {vdd}
xiref   iref  vbn  vss  bench_iref

* -----------------------------------------------------------------------------
* Controls through kit inverters; the sources carry the inverse
* -----------------------------------------------------------------------------
ven     enn   0  pwl(0 {vdd} {ton} {vdd} {ton+100p} 0)
vrst    rstn  0  pwl(0 0 {trst} 0 {trst+100p} {vdd})
vchg    chgn  0  pwl(0 {vdd} {tc} {vdd} {tc+100p} 0 {tc+tch} 0 {tc+tch+100p} {vdd})
vdis    disn  0  pwl(0 {vdd} {td} {vdd} {td+100p} 0)
vcrs    crsn  0  {vdd}

xena    ena   enn   vdd  vss  sg13g2_inv_2
xenb    enb   ena   vdd  vss  sg13g2_inv_2
xrst    rst   rstn  vddl vss  sg13g2_inv_1
xchg    chg   chgn  vddl vss  sg13g2_inv_1
xdis    dis   disn  vddl vss  sg13g2_inv_1
xcrs    coarse_in crsn vddl vss  sg13g2_inv_1

xcore   iref ena enb chg dis rst coarse_in vcap vhold nbias pbias vddl vdd vss  core
* est. wire, and cmp_eod with its second stage switched by dis as in ctrl
cwcap   vcap  vss  5f
cwhold  vhold vss  5f
xeod    vcap vhold vss vss dis eod ena nbias vdd vss  cmp_eod

.tran 50p {tend}

.control
save v(vcap) v(vhold) v(xcore.xtvc_gchg) v(xcore.xtvc_gidl) v(xcore.xtvc_gdis) v(xcore.xtvc_gnds)
run

* vcap's rise from the opening, every 0.1 ns of the window
* vcap alone is read, because vhold dips by up to 6 mV while the window is
* open and recovers after it closes.
let vdiff = v(vcap) - v(vhold)
let tlook = tc - 1n
meas tran gopen when v(xcore.xtvc_gchg)=$&vmid fall=1 td=$&tlook
meas tran iopen when v(xcore.xtvc_gidl)=$&vmid rise=1 td=$&tlook
let topen = (gopen + iopen) / 2
meas tran vopen find v(vcap) at=$&topen
let k = 0
while k <= 30
  let tk = topen + k * 0.1n
  meas tran vk find v(vcap) at=$&tk
  let rise = vk - vopen
  let ns = k * 0.1
  echo "charge_point $&ns $&rise"
  let k = k + 1
end

* discharge slope between neighbouring levels of vcap above vhold
meas tran vtop find vdiff at=$&td
let span = (vtop - 0.05) / 8
let k = 0
while k < 8
  let low = 0.02 + span * k
  let high = low + span
  meas tran tlow  when vdiff=$&low  fall=1 td=$&td
  meas tran thigh when vdiff=$&high fall=1 td=$&td
  let mid = (low + high) / 2
  let slope = 1e-9 * (high - low) / (tlow - thigh)
  echo "discharge_span $&mid $&slope"
  let k = k + 1
end
* start of the discharge: the sink's steering midpoint to the lowest level
meas tran tsnkon  when v(xcore.xtvc_gdis)=$&vmid rise=1 td=$&tlook
meas tran tsnkoff when v(xcore.xtvc_gnds)=$&vmid fall=1 td=$&tlook
let tsink = (tsnkon + tsnkoff) / 2
meas tran vsink find vdiff at=$&tsink
* first millivolts of the discharge, for ramps that start near vhold
foreach drop 0.5 1 2 4 8 16
  let vdrop = vsink - $drop * 1e-3
  meas tran tdrop when vdiff=$&vdrop fall=1 td=$&tsink
  let drop_ns = 1e9 * (tdrop - tsink)
  echo "sink_drop $drop $&drop_ns"
end
let bottom_v = 0.02
meas tran tbottom when vdiff=$&bottom_v fall=1 td=$&td
let sink_v = vsink
let bottom_ns = 1e9 * (tbottom - tsink)
print sink_v bottom_v bottom_ns
.endc

.end
