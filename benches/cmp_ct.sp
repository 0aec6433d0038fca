cmp_ct delay against common mode, edge direction and slope
* =============================================================================
* cmp_ct.sp                         start and stop comparator bench
* =============================================================================
* Every case has its own comparator, bias diodes and flop load, so the cases
* run side by side in one transient without disturbing each other.

.param t0=5n tfast=200p tslow=1.25n
.csparam t0={t0} tfast={tfast} tslow={tslow} vmid={vdd/2}
.csparam v10={0.1*vdrv} v50={0.5*vdrv} v90={0.9*vdrv}

* -----------------------------------------------------------------------------
* Comparator with bias and load
* -----------------------------------------------------------------------------
* The bias currents come from the main rail and the comparator from its own,
* so vsup carries the comparator alone.

.subckt fixture inp inn out en vsup vdd
ibn   vdd   nb    5u
ibp   pb    0     5u
xdn   nb    nb    0     0     sg13_lv_nmos w=4u  l=1u
xdp   pb    pb    vdd   vdd   sg13_lv_pmos w=12u l=1u
xdut  inp   inn   out   en    nb    pb    vsup  0    cmp_ct
xload q     qn    out   0     vdd   vdd   0     sg13g2_dfrbp_1
.ends fixture

* the matched start and stop pair
.include benches/cmp_pair.spice

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------
vdd   vdd   0  {vdd}
ven   en    0  {vdd}
vr10  r10   0  {0.1*vdrv}
vr50  r50   0  {0.5*vdrv}
vr90  r90   0  {0.9*vdrv}

* -----------------------------------------------------------------------------
* Fast edges through 1 kOhm
* -----------------------------------------------------------------------------
vrise rise  0  pwl(0 0 {t0} 0 {t0+tfast} {vdrv} 15n {vdrv} {15n+tfast} 0)
vfall fall  0  pwl(0 {vdrv} {t0} {vdrv} {t0+tfast} 0 15n 0 {15n+tfast} {vdrv})

vs10  s10   0  {vdd}
r10a  rise  a10  1k
x10   a10   r10  o10  en  s10  vdd  fixture

vs50  s50   0  {vdd}
r50a  rise  a50  1k
x50   a50   r50  o50  en  s50  vdd  fixture

vs90  s90   0  {vdd}
r90a  rise  a90  1k
x90   a90   r90  o90  en  s90  vdd  fixture

* pulse-mode stop: the falling input goes to inn
vsf   sf    0  {vdd}
rfa   fall  af   1k
xf50  r50   af   of50 en  sf   vdd  fixture

* matched pair, both inputs on the same rising edge at r50
rpa   rise  pa   1k
rpb   rise  pb   1k
xpair pa    pb   r50  opa  opb  en   vdd  pair

* -----------------------------------------------------------------------------
* Slow edges, 1 ns from 10 to 90 percent
* -----------------------------------------------------------------------------
vslow slow  0  pwl(0 0 {t0} 0 {t0+tslow} {vdrv})

vss10 ss10  0  {vdd}
rs10  slow  b10  1k
xs10  b10   r10  os10 en  ss10 vdd  fixture

vss90 ss90  0  {vdd}
rs90  slow  b90  1k
xs90  b90   r90  os90 en  ss90 vdd  fixture

vss50 ss50  0  {vdd}
rs50  slow  b50  1k
xs50  b50   r50  os50 en  ss50 vdd  fixture

* fall-time and pulse-mode pairs, the falling input on inn
vslowf slowf 0  pwl(0 {vdrv} {t0} {vdrv} {t0+tslow} 0)

vsf90 sf90  0  {vdd}
rsf90 slowf c90  1k
xsf90 r90   c90  osf90 en sf90 vdd  fixture

vsf10 sf10  0  {vdd}
rsf10 slowf c10  1k
xsf10 r10   c10  osf10 en sf10 vdd  fixture

vsf50 sf50  0  {vdd}
rsf50 slowf c50  1k
xsf50 r50   c50  osf50 en sf50 vdd  fixture

* -----------------------------------------------------------------------------
* Power-down, biases parked as the mirror bank leaves them
* -----------------------------------------------------------------------------
voff  soff  0  {vdd}
xoff  r10   r50  ooff 0   vss_park vdd_park soff vss_park cmp_ct
vpn   vss_park 0 0
vpp   vdd_park 0 {vdd}
xloff qo    qno  ooff 0   vdd   vdd   0   sg13g2_dfrbp_1

.tran 10p 26n 0 10p
.save v(rise) v(fall) v(slow) v(slowf) v(o10) v(o50) v(o90) v(of50) v(os10) v(os90) v(ooff)
+ v(os50) v(osf90) v(osf10) v(osf50) v(opa) v(opb)
+ i(vs50) i(voff)

.control
run

* input crossings
meas tran tc10  when v(rise)=$&v10 rise=1
meas tran tc50  when v(rise)=$&v50 rise=1
meas tran tc90  when v(rise)=$&v90 rise=1
meas tran tcf50 when v(fall)=$&v50 fall=1
meas tran tcs10 when v(slow)=$&v10 rise=1
meas tran tcs90 when v(slow)=$&v90 rise=1
meas tran tcs50 when v(slow)=$&v50 rise=1
meas tran tcf90 when v(slowf)=$&v90 fall=1
meas tran tcf10 when v(slowf)=$&v10 fall=1
meas tran tcfs50 when v(slowf)=$&v50 fall=1

* output crossings
meas tran to10  when v(o10)=$&vmid  rise=1
meas tran to50  when v(o50)=$&vmid  rise=1
meas tran to90  when v(o90)=$&vmid  rise=1
meas tran tof50 when v(of50)=$&vmid rise=1
meas tran tos10 when v(os10)=$&vmid rise=1
meas tran tos90 when v(os90)=$&vmid rise=1
meas tran tos50 when v(os50)=$&vmid rise=1
meas tran tof90 when v(osf90)=$&vmid rise=1
meas tran tof10 when v(osf10)=$&vmid rise=1
meas tran tofs50 when v(osf50)=$&vmid rise=1
meas tran tpa   when v(opa)=$&vmid rise=1
meas tran tpb   when v(opb)=$&vmid rise=1

* supply current, one high and one low input phase
meas tran ion  avg i(vs50) from=2n to=25n
meas tran ioff avg i(voff) from=20n to=25n

let delay_r10_ps      = (to10 - tc10)*1e12
let delay_r50_ps      = (to50 - tc50)*1e12
let delay_r90_ps      = (to90 - tc90)*1e12
let delay_fall_r50_ps = (tof50 - tcf50)*1e12
let delay_slow_r10_ps = (tos10 - tcs10)*1e12
let delay_slow_r90_ps = (tos90 - tcs90)*1e12
let delay_slow_r50_ps = (tos50 - tcs50)*1e12
let delay_slow_fall_r90_ps = (tof90 - tcf90)*1e12
let delay_slow_fall_r10_ps = (tof10 - tcf10)*1e12
let delay_slow_fall_r50_ps = (tofs50 - tcfs50)*1e12
let d1 = delay_r10_ps
let d5 = delay_r50_ps
let d9 = delay_r90_ps
let dmax = d1*(d1 ge d5)*(d1 ge d9) + d5*(d5 gt d1)*(d5 ge d9) + d9*(d9 gt d1)*(d9 gt d5)
let dmin = d1*(d1 le d5)*(d1 le d9) + d5*(d5 lt d1)*(d5 le d9) + d9*(d9 lt d1)*(d9 lt d5)
let cm_spread_ps      = dmax - dmin
let decision_ns       = delay_r50_ps/1000
let pulse_skew_ps     = delay_fall_r50_ps - delay_r50_ps
let pair_diff_ps      = (tpb - tpa)*1e12
let rise_skew_ps      = delay_slow_r90_ps - delay_slow_r10_ps
let slow_fall_skew_ps = delay_slow_fall_r10_ps - delay_slow_fall_r90_ps
let slow_pulse_skew_ps = delay_slow_fall_r50_ps - delay_slow_r50_ps
let idd_ua            = -ion*1e6
let idd_off_na        = -ioff*1e9

echo "delay_r10_ps = $&delay_r10_ps"
echo "delay_r50_ps = $&delay_r50_ps"
echo "delay_r90_ps = $&delay_r90_ps"
echo "delay_fall_r50_ps = $&delay_fall_r50_ps"
echo "decision_ns = $&decision_ns"
echo "pair_diff_ps = $&pair_diff_ps"
echo "cm_spread_ps = $&cm_spread_ps"
echo "pulse_skew_ps = $&pulse_skew_ps"
echo "delay_slow_r10_ps = $&delay_slow_r10_ps"
echo "delay_slow_r90_ps = $&delay_slow_r90_ps"
echo "rise_skew_ps = $&rise_skew_ps"
echo "delay_slow_r50_ps = $&delay_slow_r50_ps"
echo "delay_slow_fall_r90_ps = $&delay_slow_fall_r90_ps"
echo "delay_slow_fall_r10_ps = $&delay_slow_fall_r10_ps"
echo "delay_slow_fall_r50_ps = $&delay_slow_fall_r50_ps"
echo "slow_fall_skew_ps = $&slow_fall_skew_ps"
echo "slow_pulse_skew_ps = $&slow_pulse_skew_ps"
echo "idd_ua = $&idd_ua"
echo "idd_off_na = $&idd_off_na"
.endc

.end
