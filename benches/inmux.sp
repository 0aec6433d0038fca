inmux ladder settling, switch delay and power-down leakage
* =============================================================================
* inmux.sp                          input matrix bench
* =============================================================================
* Pulse-width mode (10) closes sel0, sel6, sel10 and sel13, so vin1 reaches
* startp and stopn and r50 the other two inputs. ena rises at 10 ns and vin1
* rises at 200 ns, after the taps have settled.

.param tena=10n tedge=200n tfast=200p
.csparam tena={tena} tedge={tedge} vmid={vdrv/2}

* -----------------------------------------------------------------------------
* Supplies and controls
* -----------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vdrv  vdrv  0  {vdrv}
vena  enain 0  pwl(0 0 {tena} 0 {tena+100p} {vdd})
xena  enab  enain vdd 0 sg13g2_inv_1
xenb  ena   enab  vdd 0 sg13g2_inv_1
xenc  enb   ena   vdd 0 sg13g2_inv_1

* selects through kit inverters, high for mode 10
vhi   hi    0  {vdd}
xs0   s0    0   vdd 0 sg13g2_inv_1
xs1   s1    hi  vdd 0 sg13g2_inv_1
xs2   s2    hi  vdd 0 sg13g2_inv_1
xs3   s3    hi  vdd 0 sg13g2_inv_1
xs4   s4    hi  vdd 0 sg13g2_inv_1
xs5   s5    hi  vdd 0 sg13g2_inv_1
xs6   s6    0   vdd 0 sg13g2_inv_1
xs7   s7    hi  vdd 0 sg13g2_inv_1
xs8   s8    hi  vdd 0 sg13g2_inv_1
xs9   s9    hi  vdd 0 sg13g2_inv_1
xs10  s10   0   vdd 0 sg13g2_inv_1
xs11  s11   hi  vdd 0 sg13g2_inv_1
xs12  s12   hi  vdd 0 sg13g2_inv_1
xs13  s13   0   vdd 0 sg13g2_inv_1
xs14  s14   hi  vdd 0 sg13g2_inv_1
xs15  s15   hi  vdd 0 sg13g2_inv_1

* gate-drive inputs through 1 kOhm
vsrc1 src1  0  pwl(0 0 {tedge} 0 {tedge+tfast} {vdrv})
r1    src1  vin1 1k
vsrc2 src2  0  0
r2    src2  vin2 1k

* -----------------------------------------------------------------------------
* Matrix with both comparators as its load
* -----------------------------------------------------------------------------
xmux  vin1 vin2 vdrv s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 ena enb
+     startp startn stopp stopn vdd 0 inmux

ibn   vdd   nb    5u
ibp   pb    0     5u
xdn   nb    nb    0     0     sg13_lv_nmos w=4u  l=1u
xdp   pb    pb    vdd   vdd   sg13_lv_pmos w=12u l=1u
xcst  startp startn evst ena nb pb vdd 0 cmp_ct
xcsp  stopp  stopn  evsp ena nb pb vdd 0 cmp_ct

* -----------------------------------------------------------------------------
* Power-down copy, ena low and selects high
* -----------------------------------------------------------------------------
vddo  vddo  0  {vdd}
vdro  vdro  0  {vdrv}
xoff  src2 src2 vdro hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi 0 vddo
+     o1 o2 o3 o4 vddo 0 inmux

.tran 50p 220n 0 50p
.save v(xmux.r10) v(xmux.r50) v(xmux.r90) v(src1) v(startp) v(stopn)
+ i(vdrv) i(vddo) i(vdro)

.control
run

* final tap values, just before the edge
meas tran v10 find v(xmux.r10) at=195n
meas tran v50 find v(xmux.r50) at=195n
meas tran vsp find v(startp) at=195n
meas tran v90 find v(xmux.r90) at=195n
let lo10 = v10 - 1m
let lo50 = v50 - 1m
let lo90 = v90 - 1m

* last entry into the 1 mV band
meas tran ts10 when v(xmux.r10)=$&lo10 cross=last from=10n to=195n
meas tran ts50 when v(xmux.r50)=$&lo50 cross=last from=10n to=195n
meas tran ts90 when v(xmux.r90)=$&lo90 cross=last from=10n to=195n

* switch delay, source crossing to comparator input crossing
meas tran tin  when v(src1)=$&vmid   rise=1 td=190n
meas tran tsp  when v(startp)=$&vmid rise=1 td=190n
meas tran tsn  when v(stopn)=$&vmid  rise=1 td=190n

meas tran ilad avg i(vdrv) from=180n to=195n
meas tran ioffd avg i(vddo) from=180n to=195n
meas tran ioffr avg i(vdro) from=180n to=195n

let tmax = ts10*(ts10 ge ts50)*(ts10 ge ts90) + ts50*(ts50 gt ts10)*(ts50 ge ts90) + ts90*(ts90 gt ts10)*(ts90 gt ts50)
let settle_ns     = (tmax - tena)*1e9
let r10_v         = v10
let r50_v         = v50
let r90_v         = v90
let ladder_ua     = -ilad*1e6
let tg_delay_ps   = (tsp - tin)*1e12
let tg_match_ps   = (tsn - tsp)*1e12
let idd_off_na    = -(ioffd + ioffr)*1e9

echo "settle_ns = $&settle_ns"
echo "r10_v = $&r10_v"
echo "r50_v = $&r50_v"
echo "r90_v = $&r90_v"
echo "ladder_ua = $&ladder_ua"
echo "tg_delay_ps = $&tg_delay_ps"
echo "tg_match_ps = $&tg_match_ps"
echo "idd_off_na = $&idd_off_na"
echo "startp_rest_v = $&vsp"
.endc

.end
