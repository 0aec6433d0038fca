Pyrtic rise time of a 1 ns edge at the fine range
* =============================================================================
* rise_1ns.sp                       10 to 90 percent rise time, fine range
* =============================================================================
* The true time is the 10 to 90 percent rise of vin1 at the pin, behind 1 kOhm.

.include cells/pyrtic.spice
.include build/ctrl/ctrl.spice
.include benches/fixture.spice

* The operating point is taken in power-down, where the unpowered logic with
* its host pins low leaves many nodes held only by leakage. At ss_cold it
* failed with the configuration's 1e12 Ohm shunts. 1e10 Ohm on every node
* lets source stepping converge and moves vcap by under 5 uV in a conversion.
.option rshunt=1e10

.param trise=1n lsb=156.25p ten=2n
.csparam lsb={lsb} vmid={vdd/2} v10={0.1*vdrv} v90={0.9*vdrv}

* supplies; the bench's own drivers sit on separate rails
vdd    vdd   0 {vdd}
vss    vss   0 0
vdrv   vdrv  0 {vdrv}
vbench vbn   0 {vdd}
vdrvb  vdrvb 0 {vdrv}
vbrst  brst  0 pwl(0 0 0.5n 0 0.6n {vdd})

* host pins: rise-time mode, fine range
ven    enin  0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
vm1    mode1 0 0
vm0    mode0 0 0
vrng   range 0 0

* 1 ns edge launched by ready
xarm   trig1 ready brst vbn vss bench_latch
xr1    vin1 trig1 vdrvb vss bench_ramp trise={trise}
* The idle input is held low through 1 kOhm, as a driven pin is, and as in
* pulse_20ns, where a 0 V source on it stopped the run at ff_hot with
* 'timestep too small' at a clock edge on the extracted core.
rvin2  vin2  0 1k

xtb    cnt done ovr ready vin1 vin2 enin mode1 mode0 range vdd vdrv vbn vss bench_dut

.param tmax=50p tsim=180n
.csparam tsim={tsim}
.tran {tmax} {tsim} 0 {tmax}
.save v(cnt) v(done) v(ovr) v(vin1)

.control
* The run stops where done falls, as in the delay benches; every figure is
* read before that. A resume after the end of the transient would start it
* again, so each stage resumes only from a stop.
stop when v(done) > $&vmid
run
if time[length(time) - 1] < tsim - 1n
  delete all
  stop when v(done) < $&vmid
  resume
end
meas tran code  find v(cnt) when v(done)=vmid fall=1
meas tran vovr  find v(ovr) when v(done)=vmid fall=1
meas tran tedge trig v(vin1) val=v10 rise=1 targ v(vin1) val=v90 rise=1
let count     = floor(code + 0.5)
let ovr_flag = 0
if vovr > vmid
  let ovr_flag = 1
end
let rise_ps   = 1e12 * tedge
let error_lsb = count - tedge / lsb
print count ovr_flag rise_ps
print error_lsb
.endc
.end
