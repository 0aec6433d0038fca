cmp_ct matched pair, stop less start delay on one edge
* =============================================================================
* cmp_pair.sp                       matched comparator pair alone
* =============================================================================
* The pair of cmp_ct.sp without that bench's other eleven comparators, for
* the mismatch row's samples: both inputs take the same 200 ps edge through
* 1 kOhm each, against r50. The run ends 4 ns after the edge; the slowest
* decision of the row's 30 samples comes 0.73 ns after the edge's midpoint.

.include benches/cmp_pair.spice

.param t0=5n tfast=200p
.csparam vmid={vdd/2} v50={0.5*vdrv}

vdd   vdd   0  {vdd}
ven   en    0  {vdd}
vr50  r50   0  {0.5*vdrv}
vrise rise  0  pwl(0 0 {t0} 0 {t0+tfast} {vdrv})
rpa   rise  pa   1k
rpb   rise  pb   1k
xpair pa    pb   r50  opa  opb  en   vdd  pair

.tran 10p {t0+4n} 0 10p
.save v(rise) v(opa) v(opb)

.control
run
meas tran tc50 when v(rise)=$&v50 rise=1
meas tran tpa  when v(opa)=$&vmid rise=1
meas tran tpb  when v(opb)=$&vmid rise=1
let delay_start_ps = (tpa - tc50)*1e12
let delay_stop_ps  = (tpb - tc50)*1e12
let pair_diff_ps   = (tpb - tpa)*1e12
echo "delay_start_ps = $&delay_start_ps"
echo "delay_stop_ps = $&delay_stop_ps"
echo "pair_diff_ps = $&pair_diff_ps"
.endc

.end
