Pyrtic hold and dump buffer loop gains
* =============================================================================
* hold_loop.sp                  hold and dump buffer loop gain, load extremes
* =============================================================================

* the loops are opened between the core's blocks, so they are taken directly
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

* vcap held mid-ramp so the charge current has somewhere to go in DC; the
* resistor is opened for the reset case, where vcap hangs on vhold
vcapsrc vcapx 0  {0.5*vdd}
rcap    vcap  vcapx 1

* -----------------------------------------------------------------------------
* Core blocks, wired as in core with both loops opened. Each buffer follows
* vbase on its own, so each loop sees only its own load.
* -----------------------------------------------------------------------------
xmir    iref ena enb fsel csel pgf pgc pcasf pcasc ncas ngl nbias pbias pdump phold
+       vbase vdd vss  mirrors
xtvc    chg dis rst pgf pgc pcasf pcasc ncas ngl vcap vhold vdump vdd vdd vss  tvc
xhold   vbase vfbh vhold phold enb vdd vss  holdbuf pull=6
xdump   vbase vfbd vdump pdump enb vdd vss  holdbuf pull=3
* est. wire: cmp_eod input and routing on vhold
cwhold  vhold vss  20f

* loop breaks: DC closes through the inductors, AC enters through the capacitors
lbrh    vhold vfbh 1k
cinjh   vfbh  injh 1
vinjh   injh  0    dc 0 ac 1
lbrd    vdump vfbd 1k
cinjd   vfbd  injd 1
vinjd   injd  0    dc 0 ac 0

* KLU lands on a railed operating point at ss_cold, because the switched-off
* branches leave cascode sources floating. Sparse 1.3 converges.
.option sparse
.csparam vhigh={vdd}
.ac dec 40 1k 10g

.control
save v(vhold) v(vfbh) v(vdump) v(vfbd)

* hold buffer, idle: no steered current reaches vhold
run
let loop = -v(vhold) / v(vfbh)
let mag = abs(loop)
let phase = 180 + 180 / pi * cph(loop)
meas ac ugf_idle when mag=1 fall=1
meas ac pm_idle_deg find phase at=ugf_idle

* hold buffer in reset, carrying the integrator
alter rcap = 1e12
alter vrst dc = $&vhigh
run
let loop = -v(vhold) / v(vfbh)
let mag = abs(loop)
let phase = 180 + 180 / pi * cph(loop)
meas ac ugf_reset when mag=1 fall=1
meas ac pm_reset_deg find phase at=ugf_reset

* dump buffer, zero steered current: both currents on vcap
alter rcap = 1
alter vrst dc = 0
alter @vinjh[acmag] = 0
alter @vinjd[acmag] = 1
alter vchg dc = $&vhigh
alter vdis dc = $&vhigh
run
let loop = -v(vdump) / v(vfbd)
let mag = abs(loop)
let phase = 180 + 180 / pi * cph(loop)
meas ac ugf_zero when mag=1 fall=1
meas ac pm_zero_deg find phase at=ugf_zero

* dump buffer, source extreme: the discharge current is pulled out of vdump
alter vdis dc = 0
run
let loop = -v(vdump) / v(vfbd)
let mag = abs(loop)
let phase = 180 + 180 / pi * cph(loop)
meas ac ugf_source when mag=1 fall=1
meas ac pm_source_deg find phase at=ugf_source

* dump buffer, full steered current: 80 uA into vdump
alter vchg dc = 0
alter vdis dc = $&vhigh
run
let loop = -v(vdump) / v(vfbd)
let mag = abs(loop)
let phase = 180 + 180 / pi * cph(loop)
meas ac ugf_full when mag=1 fall=1
meas ac pm_full_deg find phase at=ugf_full
meas ac loop_dc_db find vdb(vdump) at=1k

let pm_idle_deg = ac1.pm_idle_deg
let pm_reset_deg = ac2.pm_reset_deg
let pm_zero_deg = ac3.pm_zero_deg
let pm_source_deg = ac4.pm_source_deg
let ugf_idle = ac1.ugf_idle
let ugf_reset = ac2.ugf_reset
let ugf_zero = ac3.ugf_zero
let ugf_source = ac4.ugf_source
let phase_margin_deg = pm_full_deg
let ugf_least = ugf_full
if pm_idle_deg < phase_margin_deg
  let phase_margin_deg = pm_idle_deg
end
if ugf_idle < ugf_least
  let ugf_least = ugf_idle
end
if pm_reset_deg < phase_margin_deg
  let phase_margin_deg = pm_reset_deg
end
if ugf_reset < ugf_least
  let ugf_least = ugf_reset
end
if pm_zero_deg < phase_margin_deg
  let phase_margin_deg = pm_zero_deg
end
if ugf_zero < ugf_least
  let ugf_least = ugf_zero
end
if pm_source_deg < phase_margin_deg
  let phase_margin_deg = pm_source_deg
end
if ugf_source < ugf_least
  let ugf_least = ugf_source
end
let ugf_mhz = 1e-6 * ugf_least
print phase_margin_deg pm_idle_deg pm_reset_deg pm_zero_deg pm_source_deg pm_full_deg
+     ugf_mhz loop_dc_db
.endc

.end
