Pyrtic core matched-unit bias against vcap
* =============================================================================
* core_bias.sp                  unit drains and currents against vcap
* =============================================================================

.param coarse=0

* -----------------------------------------------------------------------------
* Supplies and reference
* -----------------------------------------------------------------------------
vdd     vdd   0  {vdd}
vss     vss   0  0
vbench  vbn   0  {vdd}

iset    mdio  vss  5u
xmdio   mdio  mdio vbn vbn  sg13_lv_pmos w=4u l=2u
xmout   iref  mdio vbn vbn  sg13_lv_pmos w=4u l=2u

* -----------------------------------------------------------------------------
* Static controls
* -----------------------------------------------------------------------------
vena    enn   0  0
xena    ena   enn   vdd vss  sg13g2_inv_2
xenb    enb   ena   vdd vss  sg13g2_inv_2
vchg    chg   0  {vdd}
vdis    dis   0  0
vrst    rst   0  0
vcrs    crs   0  {vdd*coarse}

xcore   iref ena enb chg dis rst crs vcap vhold nbias pbias vdd vdd vss  core
vcap    vcap  0  0.5

.csparam vhigh={vdd}
.dc vcap 0.35 0.75 0.01

.control
save i(vcap) v(xcore.xtvc.srcf) v(xcore.xtvc.srcc) v(xcore.xtvc.cfc)
+    v(xcore.xmir.tapf) v(xcore.xmir.tapc) v(xcore.ngl) v(xcore.xmir.nturn)
+    v(xcore.xtvc.snk) v(xcore.xtvc.nsc) v(vhold) v(xcore.vdump) v(xcore.vbase)

* charge current into vcap
run
let ich = -i(vcap)

* discharge current out of vcap
alter vchg dc = 0
alter vdis dc = $&vhigh
run
let idis = i(vcap)
let ratio = dc1.ich / idis
meas dc ratio_lo find ratio at=0.45
meas dc ratio_mid find ratio at=0.55
meas dc ratio_hi find ratio at=0.65
meas dc ich_mid find dc1.ich at=0.55
meas dc idis_mid find idis at=0.55
meas dc srcf find dc1.v(xcore.xtvc.srcf) at=0.55
meas dc srcc find dc1.v(xcore.xtvc.srcc) at=0.55
meas dc tapf find v(xcore.xmir.tapf) at=0.55
meas dc tapc find v(xcore.xmir.tapc) at=0.55
meas dc ngl find v(xcore.ngl) at=0.55
meas dc nturn find v(xcore.xmir.nturn) at=0.55
meas dc snk find v(xcore.xtvc.snk) at=0.55
meas dc cfc find dc1.v(xcore.xtvc.cfc) at=0.55
meas dc nsc find v(xcore.xtvc.nsc) at=0.55
print ratio_lo ratio_mid ratio_hi ich_mid idis_mid
print srcf srcc tapf tapc ngl nturn snk cfc nsc
.endc

.end
