cmp_ct delay against overdrive and input slope
* =============================================================================
* cmp_ct_drive.sp               comparator delay, steps and ramps at r50
* =============================================================================
* Every case has its own comparator, biases and event load. The inputs are
* driven straight from sources, so each case sees exactly its step or slope.
* The start event also clocks the arming flop, so the start comparator drives
* one flop more than the stop comparator. Case r3s has the stop's load.

.param t0=5n tstep=20p
.param od1=10m od2=30m od3=100m od4=300m
.param tr1=100p tr2=200p tr3=500p tr4=1n tr5=2n
.csparam t0={t0} vmid={vdd/2} vref={vdrv/2}

.subckt drive_case inp inn out vdd
ibn   vdd   nb    5u
ibp   pb    0     5u
xdn   nb    nb    0     0     sg13_lv_nmos w=4u  l=1u
xdp   pb    pb    vdd   vdd   sg13_lv_pmos w=12u l=1u
xdut  inp   inn   out   vdd   nb    pb    vdd   0    cmp_ct
cw    out   0     8f
xdly  mid   out   vdd   0     sg13g2_dlygate4sd3_1
xarm  q     qn    out   vdd   vdd   vdd   0     sg13g2_dfrbp_1
.ends drive_case

.subckt stop_case inp inn out vdd
ibn   vdd   nb    5u
ibp   pb    0     5u
xdn   nb    nb    0     0     sg13_lv_nmos w=4u  l=1u
xdp   pb    pb    vdd   vdd   sg13_lv_pmos w=12u l=1u
xdut  inp   inn   out   vdd   nb    pb    vdd   0    cmp_ct
cw    out   0     8f
xdly  mid   out   vdd   0     sg13g2_dlygate4sd3_1
.ends stop_case

vdd   vdd   0  {vdd}
vref  ref   0  {vdrv/2}

* -----------------------------------------------------------------------------
* Steps from 0 V to the reference plus the overdrive
* -----------------------------------------------------------------------------
vs1   s1    0  pwl(0 0 {t0} 0 {t0+tstep} {vdrv/2+od1})
vs2   s2    0  pwl(0 0 {t0} 0 {t0+tstep} {vdrv/2+od2})
vs3   s3    0  pwl(0 0 {t0} 0 {t0+tstep} {vdrv/2+od3})
vs4   s4    0  pwl(0 0 {t0} 0 {t0+tstep} {vdrv/2+od4})
xs1   s1    ref   os1  vdd  drive_case
xs2   s2    ref   os2  vdd  drive_case
xs3   s3    ref   os3  vdd  drive_case
xs4   s4    ref   os4  vdd  drive_case

* -----------------------------------------------------------------------------
* Ramps from 0 V to vdrv, 10 to 90 percent in tr
* -----------------------------------------------------------------------------
vr1   r1    0  pwl(0 0 {t0} 0 {t0+1.25*tr1} {vdrv})
vr2   r2    0  pwl(0 0 {t0} 0 {t0+1.25*tr2} {vdrv})
vr3   r3    0  pwl(0 0 {t0} 0 {t0+1.25*tr3} {vdrv})
vr4   r4    0  pwl(0 0 {t0} 0 {t0+1.25*tr4} {vdrv})
vr5   r5    0  pwl(0 0 {t0} 0 {t0+1.25*tr5} {vdrv})
xr1   r1    ref   or1  vdd  drive_case
xr2   r2    ref   or2  vdd  drive_case
xr3   r3    ref   or3  vdd  drive_case
xr4   r4    ref   or4  vdd  drive_case
xr5   r5    ref   or5  vdd  drive_case
xr3s  r3    ref   or3s vdd  stop_case

.tran 5p {t0+12n} 0 5p

.control
save v(s1) v(s2) v(s3) v(s4) v(r1) v(r2) v(r3) v(r4) v(r5)
+    v(os1) v(os2) v(os3) v(os4) v(or1) v(or2) v(or3) v(or4) v(or5) v(or3s)
run

* one line a case: kind, overdrive in V, slope in V/ns, delay in ps
let tfin = t0 + 11n
let case = 0
foreach node s1 s2 s3 s4 r1 r2 r3 r4 r5
  meas tran tin when v($node)=$&vref rise=1 td=1n
  meas tran tout when v(o$node)=$&vmid rise=1 td=1n
  meas tran vfin find v($node) at=$&tfin
  let ta = tin - 2p
  let tb = tin + 2p
  meas tran va find v($node) at=$&ta
  meas tran vb find v($node) at=$&tb
  let od = vfin - vref
  let slope = 1e-9 * (vb - va) / 4p
  let delay = 1e12 * (tout - tin)
  echo "drive_case $node $&od $&slope $&delay"
  let case = case + 1
end
* the stop's lighter load against the same ramp
meas tran tin when v(r3)=$&vref rise=1 td=1n
meas tran tarm when v(or3)=$&vmid rise=1 td=1n
meas tran tout when v(or3s)=$&vmid rise=1 td=1n
let stop_load_ps = 1e12 * (tout - tarm)
let cases = case
print cases stop_load_ps
.endc

.end
