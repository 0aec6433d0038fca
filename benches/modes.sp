Pyrtic rise, fall, pulse and delay in turn on one enable
* =============================================================================
* modes.sp                          four measurements, fine range, one enable
* =============================================================================
* Each conversion is launched by ready. The mode pins move on to the next
* measurement while the current one converts, before ctrl samples them at
* re-arm. All edges are 1 ns ramps; the true times are read at the pins.
* The run stops just after the fourth done falls.

.include cells/pyrtic.spice
.include build/ctrl/ctrl.spice
.include benches/fixture.spice

* The power-down operating point needs 1e10 Ohm shunts at ss_cold, as in
* rise_1ns (design failure note "Operating point with en low").
.option rshunt=1e10

.param twin=2n lsb=156.25p ten=2n trise=1n
.func hi(x) {0.5 * (1 + tanh((x - 0.5*vdd) / 0.02))}
.csparam lsb={lsb} vmid={vdd/2} v10={0.1*vdrv} v50={0.5*vdrv} v90={0.9*vdrv}

* supplies; the bench's own drivers sit on separate rails
vdd    vdd   0 {vdd}
vss    vss   0 0
vdrv   vdrv  0 {vdrv}
vbench vbn   0 {vdd}
vdrvb  vdrvb 0 {vdrv}
vbrst  brst  0 pwl(0 0 0.5n 0 0.6n {vdd})
ven    enin  0 pwl(0 0 {ten} 0 {ten+100p} {vdd})

* conversion steps, one per rise of ready
xq1    q1 ready brst vbn vss bench_latch
xq2    q2 q1 ready brst vbn vss bench_stage
xq3    q3 q2 ready brst vbn vss bench_stage
xq4    q4 q3 ready brst vbn vss bench_stage
xq3d   q3d q3 vss bench_delay td={twin}
xq4d   q4d q4 vss bench_delay td={twin}

* host pins: 00 rise, 01 fall, 10 pulse, 11 delay, fine range
* smooth logic on the steps, so no source jumps in one timestep
bm1    mode1 0 v = v(vbn) * hi(v(q2))
bm0    mode0 0 v = v(vbn) * (1 - (1 - hi(v(q1)) * (1 - hi(v(q2)))) * (1 - hi(v(q3))))
vrng   range 0 0

* vin1: up in step 1, down in step 2, a 2 ns pulse in step 3, up in step 4
b1     t1 0 v = v(vbn) * (1 - (1 - hi(v(q1)) * (1 - hi(v(q2)))) * (1 - hi(v(q3)) * (1 - hi(v(q3d)))) * (1 - hi(v(q4))))
xr1    vin1 t1 vdrvb vss bench_ramp trise={trise}
xr2    vin2 q4d vdrvb vss bench_ramp trise={trise}

xtb    cnt done ovr ready vin1 vin2 enin mode1 mode0 range vdd vdrv vbn vss bench_dut

.param tmax=50p
.tran {tmax} 500n 0 {tmax}
.save v(q4) v(cnt) v(done) v(ovr) v(ready) v(vin1) v(vin2) v(xtb.xdut.vcap) v(xtb.xdut.vhold)
+     v(xtb.xdut.xcore.xtvc_gchg) v(xtb.xdut.xcore.xtvc_gidl)

.control
* stop as done falls after the fourth ready
* Each stage resumes only from a stop, because a resume after the end of the
* transient would start it again.
stop when v(q4) > $&vmid
run
if time[length(time) - 1] < 499n
  delete all
  stop when v(done) > $&vmid
  resume
  if time[length(time) - 1] < 499n
    delete all
    stop when v(done) < $&vmid
    resume
  end
end
meas tran code1 find v(cnt) when v(done)=vmid fall=1
meas tran code2 find v(cnt) when v(done)=vmid fall=2
meas tran code3 find v(cnt) when v(done)=vmid fall=3
meas tran code4 find v(cnt) when v(done)=vmid fall=4
* each true time is read after its own rise of ready, because the matrix
* kicks the pins through 1 kOhm when it switches at re-arm
meas tran tarm2 when v(ready)=vmid rise=2
meas tran tarm3 when v(ready)=vmid rise=3
meas tran tarm4 when v(ready)=vmid rise=4
meas tran trise1 trig v(vin1) val=v10 rise=1 targ v(vin1) val=v90 rise=1
meas tran tfall2 trig v(vin1) val=v90 fall=1 td=$&tarm2 targ v(vin1) val=v10 fall=1 td=$&tarm2
meas tran twid3  trig v(vin1) val=v50 rise=1 td=$&tarm3 targ v(vin1) val=v50 fall=1 td=$&tarm3
meas tran tdel4  trig v(vin1) val=v50 rise=1 td=$&tarm4 targ v(vin2) val=v50 rise=1 td=$&tarm4
let error_rise  = floor(code1 + 0.5) - trise1 / lsb
let error_fall  = floor(code2 + 0.5) - tfall2 / lsb
let error_pulse = floor(code3 + 0.5) - twid3 / lsb
let error_delay = floor(code4 + 0.5) - tdel4 / lsb
let max_abs_error_lsb = abs(error_rise)
if abs(error_fall) > max_abs_error_lsb
  let max_abs_error_lsb = abs(error_fall)
end
if abs(error_pulse) > max_abs_error_lsb
  let max_abs_error_lsb = abs(error_pulse)
end
if abs(error_delay) > max_abs_error_lsb
  let max_abs_error_lsb = abs(error_delay)
end

* vcap less vhold as each window opens, the steering midpoint
let offsets = vector(4)
let step = 1
while step <= 4
  meas tran tarm  when v(ready)=vmid rise=$&step
  meas tran gopen  when v(xtb.xdut.xcore.xtvc_gchg)=vmid fall=1 td=$&tarm
  meas tran gclose when v(xtb.xdut.xcore.xtvc_gchg)=vmid rise=1 td=$&gopen
  meas tran iopen  when v(xtb.xdut.xcore.xtvc_gidl)=vmid rise=1 td=$&tarm
  let topen = (gopen + iopen) / 2
  * At ss_cold the 1 ns windows leave gidl below mid-rail, and the crossing
  * found is a later conversion's, so the charge gate's edge is taken alone.
  if iopen > gclose
    let topen = gopen
  end
  meas tran vcopen find v(xtb.xdut.vcap) at=$&topen
  meas tran vhopen find v(xtb.xdut.vhold) at=$&topen
  let offsets[step-1] = 1000 * (vcopen - vhopen)
  let step = step + 1
end
let reset_offset_rise_mv  = offsets[0]
let reset_offset_fall_mv  = offsets[1]
let reset_offset_pulse_mv = offsets[2]
let reset_offset_delay_mv = offsets[3]

print code1 code2 code3 code4
print reset_offset_rise_mv reset_offset_fall_mv reset_offset_pulse_mv reset_offset_delay_mv
print error_rise error_fall error_pulse error_delay
print max_abs_error_lsb
.endc
.end
