Pyrtic supply current with en held high
* =============================================================================
* supply_en.sp                      enabled supply current, either range
* =============================================================================

.include cells/pyrtic.spice
.include build/ctrl/ctrl.spice
.include benches/fixture.spice

* The fine range converts the 2 ns delay of delay_2ns and the coarse range the
* 40 ns delay of the power bench. Both inputs fall again before the re-arm,
* so the second armed wait is the ordinary one, with the inputs low.
.param coarse=0 ten=2n
.param tdelay='coarse > 0 ? 40n : 2n'
.param tback='2 * tdelay + 20n'
.param tsim='coarse > 0 ? 350n : 270n'
.csparam tdelay={tdelay} tsim={tsim} vmid={vdd/2} vhalf={vdrv/2} vdd={vdd} vdrv={vdrv}

* supplies; the bench's own drivers sit on separate rails
vdd    vdd   0 {vdd}
vss    vss   0 0
vdrv   vdrv  0 {vdrv}
vbench vbn   0 {vdd}
vdrvb  vdrvb 0 {vdrv}
vbrst  brst  0 pwl(0 0 0.5n 0 0.6n {vdd})

* host pins: delay mode, range from the parameter, en held high
ven    enin  0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
vm1    mode1 0 {vdd}
vm0    mode0 0 {vdd}
vrng   range 0 {coarse * vdd}

* one pair of edges launched by the first ready, both back low by tback
xarm   armr  ready brst vbn vss bench_latch
xback  armd  armr  vss bench_delay td={tback}
xpuls  trig1 armd  armr vbn vss  sg13g2_nor2b_1
xd2    trig2 trig1 vss bench_delay td={tdelay}
xe1    vin1  trig1 vdrvb vss bench_edge
xe2    vin2  trig2 vdrvb vss bench_edge

xtb    cnt done ovr ready vin1 vin2 enin mode1 mode0 range vdd vdrv vbn vss bench_dut

.param tmax=50p
.tran {tmax} {tsim} 0 {tmax}
.save i(vdd) i(vdrv) v(xtb.en) v(ready) v(done) v(cnt) v(ovr) v(vin1) v(vin2)
+     v(xtb.xdut.vcap)

.control
run

* -----------------------------------------------------------------------------
* Events
* -----------------------------------------------------------------------------
meas tran ten50   when v(xtb.en)=vmid rise=1
meas tran tready1 when v(ready)=vmid rise=1
meas tran tready2 when v(ready)=vmid rise=2
meas tran tdone   when v(done)=vmid rise=1
meas tran code    find v(cnt) when v(done)=vmid fall=1
meas tran vovr    find v(ovr) when v(done)=vmid fall=1
meas tran vpk     max v(xtb.xdut.vcap) from=$&tready1 to=$&tdone
meas tran vrest   find v(xtb.xdut.vcap) at=$&tready1
meas tran t1      when v(vin1)=vhalf rise=1
meas tran t2      when v(vin2)=vhalf rise=1

* The armed wait starts 10 ns after the re-arm, clear of its last reset
* charge, and lasts twelve clocks.
let ta = tready2 + 10n
let tb = tready2 + 40n
let tm = tready2 + 25n
meas tran rdymin  min v(ready) from=$&ta to=$&tb
meas tran vinmax  max v(vin1) from=$&ta to=$&tb
meas tran vin2max max v(vin2) from=$&ta to=$&tb

* -----------------------------------------------------------------------------
* Supply currents
* -----------------------------------------------------------------------------
meas tran iwake  avg i(vdd)  from=$&ten50   to=$&tready1
meas tran iwakr  avg i(vdrv) from=$&ten50   to=$&tready1
meas tran iconv  avg i(vdd)  from=$&tready1 to=$&tready2
meas tran iconr  avg i(vdrv) from=$&tready1 to=$&tready2
meas tran iarm   avg i(vdd)  from=$&ta      to=$&tb
meas tran iarmr  avg i(vdrv) from=$&ta      to=$&tb
meas tran iarm1  avg i(vdd)  from=$&ta      to=$&tm
meas tran iarm2  avg i(vdd)  from=$&tm      to=$&tb

let count          = floor(code + 0.5)
let ovr_flag       = vovr gt vmid
let armed          = (rdymin gt vmid) * (vinmax lt vmid) * (vin2max lt vmid)
let vswing_mv      = 1000 * (vpk - vrest)
let pins_ns        = 1e9 * (t2 - t1)
let wake_ns        = 1e9 * (tready1 - ten50)
let cycle_ns       = 1e9 * (tready2 - tready1)
let idd_wake_ua    = -1e6 * iwake
let idrv_wake_ua   = -1e6 * iwakr
let idd_conv_ua    = -1e6 * iconv
let idrv_conv_ua   = -1e6 * iconr
let idd_armed_ua   = -1e6 * iarm
let idrv_armed_ua  = -1e6 * iarmr
let armed_drift_ua = -1e6 * (iarm2 - iarm1)
let armed_uw       = vdd * idd_armed_ua + vdrv * idrv_armed_ua
let conv_uw        = vdd * idd_conv_ua + vdrv * idrv_conv_ua
let cycle_pj       = 1e-3 * conv_uw * cycle_ns

print count ovr_flag pins_ns vswing_mv armed armed_drift_ua wake_ns cycle_ns
print idd_wake_ua idrv_wake_ua idd_conv_ua idrv_conv_ua idd_armed_ua idrv_armed_ua
print armed_uw conv_uw cycle_pj
.endc
.end
