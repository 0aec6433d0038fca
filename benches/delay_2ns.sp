Pyrtic 2.0 ns delay at the fine range, started at ready
* =============================================================================
* delay_2ns.sp                         2 ns delay, fine range, whole circuit
* =============================================================================

.include cells/pyrtic.spice
.include build/ctrl/ctrl.spice
.include benches/fixture.spice

.param tdelay=2n lsb=156.25p ten=2n
.csparam tdelay={tdelay} lsb={lsb} ten={ten} vmid={vdd/2}

* supplies; the bench's own drivers sit on separate rails
vdd    vdd   0 {vdd}
vss    vss   0 0
vdrv   vdrv  0 {vdrv}
vbench vbn   0 {vdd}
vdrvb  vdrvb 0 {vdrv}
vbrst  brst  0 pwl(0 0 0.5n 0 0.6n {vdd})

* host pins: delay mode, fine range
ven    enin  0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
vm1    mode1 0 {vdd}
vm0    mode0 0 {vdd}
vrng   range 0 0

* edges launched by ready, the second one 2.0 ns later
xarm   trig1 ready brst vbn vss bench_latch
xd2    trig2 trig1 vss bench_delay td={tdelay}
xe1    vin1 trig1 vdrvb vss bench_edge
xe2    vin2 trig2 vdrvb vss bench_edge

xtb    cnt done ovr ready vin1 vin2 enin mode1 mode0 range vdd vdrv vbn vss bench_dut

.tran 100p 180n 0 100p
.save v(cnt) v(done) v(ovr) v(ready) v(vin1) v(vin2) v(xtb.en) v(xtb.xdut.vcap)
+     v(xtb.xdut.start_evt) v(xtb.xdut.stop_evt) v(xtb.xdut.xcore.xtvc.gchg) v(xtb.xdut.xcore.xtvc.gidl)

.control
run
meas tran ten50  when v(xtb.en)=vmid rise=1
meas tran tready when v(ready)=vmid rise=1
meas tran code   find v(cnt) when v(done)=vmid fall=1
meas tran vovr   find v(ovr) when v(done)=vmid fall=1
meas tran vpk    max v(xtb.xdut.vcap)
meas tran t1     when v(vin1)=vmid rise=1
meas tran t2     when v(vin2)=vmid rise=1
meas tran tstart when v(xtb.xdut.start_evt)=vmid rise=1 td=$&tready
meas tran tstop  when v(xtb.xdut.stop_evt)=vmid rise=1 td=$&tready
meas tran gopen  when v(xtb.xdut.xcore.xtvc.gchg)=vmid fall=1 td=$&tready
meas tran iopen  when v(xtb.xdut.xcore.xtvc.gidl)=vmid rise=1 td=$&tready
meas tran gclose when v(xtb.xdut.xcore.xtvc.gchg)=vmid rise=1 td=$&gopen
meas tran iclose when v(xtb.xdut.xcore.xtvc.gidl)=vmid fall=1 td=$&iopen
let count     = floor(code + 0.5)
let ovr_flag = 0
if vovr > vmid
  let ovr_flag = 1
end
let error_lsb = count - tdelay / lsb
let wake_ns   = 1e9 * (tready - ten50)
let skew_ps   = 1e12 * (t2 - t1 - tdelay)
let vpeak_mv  = 1000 * vpk
* the current changes sides midway between the two gate edges of the pair
let window_skew_ps = 1e12 * ((gclose + iclose - gopen - iopen) / 2 - (tstop - tstart))
if abs(error_lsb) > 2
  let wake_ns = 1000
end
print count ovr_flag skew_ps vpeak_mv window_skew_ps
print error_lsb wake_ns
.endc
.end
