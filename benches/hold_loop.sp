Pyrtic hold buffer loop gain
* =============================================================================
* hold_loop.sp                  hold buffer loop gain at both load extremes
* =============================================================================

* the loop is opened between the core's blocks, so they are taken directly
.include cells/core.spice

* -----------------------------------------------------------------------------
* Supplies, reference and static controls
* -----------------------------------------------------------------------------
vdd     vdd   0  {vdd}
vss     vss   0  0
vbench  vbn   0  {vdd}

iset    mdio  vss  5u
xmdio   mdio  mdio vbn vbn  sg13_lv_pmos w=4u l=2u
xmout   iref  mdio vbn vbn  sg13_lv_pmos w=4u l=2u

vena    ena   0  {vdd}
venb    enb   0  0
vchg    chg   0  0
vdis    dis   0  0
vrst    rst   0  0
* fine range, where the steered current is largest
vfsel   fsel  0  {vdd}
vcsel   csel  0  0

* vcap held mid-ramp, so the charge current has somewhere to go in DC
vcap    vcap  0  {0.5*vdd}

* -----------------------------------------------------------------------------
* Core blocks, wired as in core with the hold loop opened
* -----------------------------------------------------------------------------
xmir    iref ena enb fsel csel pgf pgc pcasf pcasc ncas ngl nbias pbias vbase vdd vss
+       mirrors
xtvc    chg dis rst pgf pgc pcasf pcasc ncas ngl vcap vhold vdd vdd vss  tvc
xhold   vbase vfb vhold pbias enb vdd vss  holdbuf
* est. wire: cmp_eod input and routing on vhold
cwhold  vhold vss  20f

* loop break: DC closes through the inductor, AC enters through the capacitor
lbreak  vhold vfb  1k
cinj    vfb   inj  1
vinj    inj   0    dc 0 ac 1

.csparam vhigh={vdd}
.ac dec 40 1k 10g

.control
save v(vhold) v(vfb)

* zero steered current: both currents on vcap
alter vchg dc = $&vhigh
alter vdis dc = $&vhigh
run
let loop = -v(vhold) / v(vfb)
let mag = abs(loop)
let phase = 180 + 180 / pi * cph(loop)
meas ac ugf_zero when mag=1 fall=1
meas ac pm_zero_deg find phase at=ugf_zero

* source extreme: the discharge current is pulled out of vhold
alter vdis dc = 0
run
let loop = -v(vhold) / v(vfb)
let mag = abs(loop)
let phase = 180 + 180 / pi * cph(loop)
meas ac ugf_source when mag=1 fall=1
meas ac pm_source_deg find phase at=ugf_source

* full steered current: 80 uA into vhold
alter vchg dc = 0
alter vdis dc = $&vhigh
run
let loop = -v(vhold) / v(vfb)
let mag = abs(loop)
let phase = 180 + 180 / pi * cph(loop)
meas ac ugf_full when mag=1 fall=1
meas ac pm_full_deg find phase at=ugf_full
meas ac loop_dc_db find vdb(vhold) at=1k

let pm_zero_deg = ac1.pm_zero_deg
let pm_source_deg = ac2.pm_source_deg
let ugf_zero = ac1.ugf_zero
let ugf_source = ac2.ugf_source
let phase_margin_deg = pm_zero_deg
if pm_source_deg < phase_margin_deg
  let phase_margin_deg = pm_source_deg
end
if pm_full_deg < phase_margin_deg
  let phase_margin_deg = pm_full_deg
end
let ugf_mhz = 1e-6 * ugf_zero
if ugf_source < ugf_zero
  let ugf_mhz = 1e-6 * ugf_source
end
print phase_margin_deg pm_zero_deg pm_source_deg pm_full_deg ugf_mhz loop_dc_db
.endc

.end
