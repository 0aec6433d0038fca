Pyrtic input matrix with the inputs above vdd
* =============================================================================
* inmux_range.sp                    matrix leakage against input overshoot
* =============================================================================
* The matrix gates' PMOS bulks, and the PMOS gates of every opened switch, sit
* at vdd. An input above vdd leaks through its opened gates into the reference
* tap that a closed gate holds on the same comparator input.

.param mode=1
.csparam vdd={vdd}

* selects of each mode, as ctrl decodes them with the edge pins low
.param on0='mode == 0 || mode == 2 || mode == 3' on1='mode == 1' on2='0'
.param on3='0' on4='mode == 0' on5='mode == 1' on6='mode == 2 || mode == 3'
.param on7='0' on8='mode == 0' on9='mode == 1' on10='mode == 2'
.param on11='mode == 3' on12='mode == 0' on13='mode == 1 || mode == 2'
.param on14='mode == 3' on15='0'

* -----------------------------------------------------------------------------
* Supplies and controls
* -----------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vdrv  vdrv  0  {vdrv}
vddo  vddo  0  {vdd}
vdro  vdro  0  {vdrv}
vhi   hi    0  {vdd}

* enable through kit inverters
xena  enab  hi   vdd 0 sg13g2_inv_1
xenb  ena   enab vdd 0 sg13g2_inv_1
xenc  enb   ena  vdd 0 sg13g2_inv_1

* selects through kit inverters
vn0   n0    0  {vdd * (1 - on0)}
vn1   n1    0  {vdd * (1 - on1)}
vn2   n2    0  {vdd * (1 - on2)}
vn3   n3    0  {vdd * (1 - on3)}
vn4   n4    0  {vdd * (1 - on4)}
vn5   n5    0  {vdd * (1 - on5)}
vn6   n6    0  {vdd * (1 - on6)}
vn7   n7    0  {vdd * (1 - on7)}
vn8   n8    0  {vdd * (1 - on8)}
vn9   n9    0  {vdd * (1 - on9)}
vn10  n10   0  {vdd * (1 - on10)}
vn11  n11   0  {vdd * (1 - on11)}
vn12  n12   0  {vdd * (1 - on12)}
vn13  n13   0  {vdd * (1 - on13)}
vn14  n14   0  {vdd * (1 - on14)}
vn15  n15   0  {vdd * (1 - on15)}
xs0   s0    n0   vdd 0 sg13g2_inv_1
xs1   s1    n1   vdd 0 sg13g2_inv_1
xs2   s2    n2   vdd 0 sg13g2_inv_1
xs3   s3    n3   vdd 0 sg13g2_inv_1
xs4   s4    n4   vdd 0 sg13g2_inv_1
xs5   s5    n5   vdd 0 sg13g2_inv_1
xs6   s6    n6   vdd 0 sg13g2_inv_1
xs7   s7    n7   vdd 0 sg13g2_inv_1
xs8   s8    n8   vdd 0 sg13g2_inv_1
xs9   s9    n9   vdd 0 sg13g2_inv_1
xs10  s10   n10  vdd 0 sg13g2_inv_1
xs11  s11   n11  vdd 0 sg13g2_inv_1
xs12  s12   n12  vdd 0 sg13g2_inv_1
xs13  s13   n13  vdd 0 sg13g2_inv_1
xs14  s14   n14  vdd 0 sg13g2_inv_1
xs15  s15   n15  vdd 0 sg13g2_inv_1

* -----------------------------------------------------------------------------
* Inputs
* -----------------------------------------------------------------------------
* vover sets both sources above vdd, and every pin sees 1 kOhm.
vover src   vdd  0
r1    src   vin1  1k
r2    src   vin2  1k
r1o   src   vin1o 1k
r2o   src   vin2o 1k

* -----------------------------------------------------------------------------
* Matrix, enabled and powered down
* -----------------------------------------------------------------------------
xmux  vin1 vin2 vdrv s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 ena enb
+     startp startn stopp stopn vdd 0 inmux

* power-down copy, ena low and the selects high as a dead rail leaves them
xoff  vin1o vin2o vdro hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi 0 vddo
+     o1 o2 o3 o4 vddo 0 inmux

.dc vover -0.3 0.6 2m

.control
run

* -----------------------------------------------------------------------------
* Tap shift against the pins at vdd
* -----------------------------------------------------------------------------
meas dc r10low find v(xmux.r10) at=-0.3
meas dc r50low find v(xmux.r50) at=-0.3
meas dc r90low find v(xmux.r90) at=-0.3
meas dc r10vdd find v(xmux.r10) at=0
meas dc r50vdd find v(xmux.r50) at=0
meas dc r90vdd find v(xmux.r90) at=0
let low10  = abs(r10vdd - r10low)
let low50  = abs(r50vdd - r50low)
let low90  = abs(r90vdd - r90low)
let d10    = abs(v(xmux.r10) - r10vdd)
let d50    = abs(v(xmux.r50) - r50vdd)
let d90    = abs(v(xmux.r90) - r90vdd)
let shift  = d10 * (d10 ge d50) * (d10 ge d90) + d50 * (d50 gt d10) * (d50 ge d90) + d90 * (d90 gt d10) * (d90 gt d50)
let over   = v(vin1) - vdd
let ipin   = (v(src) - v(vin1) + v(src) - v(vin2)) / 1k
let ipoff  = (v(src) - v(vin1o) + v(src) - v(vin2o)) / 1k

* overshoot at the pins where a tap has moved 1 mV and 10 mV beyond its
* value with the pins at vdd
meas dc x1   when shift=1m  rise=1 from=0
meas dc x10  when shift=10m rise=1 from=0
meas dc o1   find over  at=$&x1
meas dc o10  find over  at=$&x10
meas dc pn0  find ipin  at=0
meas dc pn1  find ipin  at=$&x1
meas dc pf0  find ipoff at=0
meas dc pf1  find ipoff at=$&x1

let lowmax = low10
if low50 > lowmax
  let lowmax = low50
end
if low90 > lowmax
  let lowmax = low90
end
let tap_vdd_mv   = 1000 * lowmax
let over_1mv_mv  = 1000 * o1
let over_10mv_mv = 1000 * o10
let pin_vdd_na   = 1e9 * pn0
let pin_1mv_na   = 1e9 * pn1
let off_vdd_na   = 1e9 * pf0
let off_1mv_na   = 1e9 * pf1
print tap_vdd_mv over_1mv_mv over_10mv_mv
print pin_vdd_na pin_1mv_na off_vdd_na off_1mv_na
.endc

.end
