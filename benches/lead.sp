Pyrtic delay mode with vin2 leading vin1
* =============================================================================
* lead.sp                           stop edge before start edge, delay mode
* =============================================================================
* vin2 rises 2 ns before vin1 and both stay high, so the stop comparator has
* no edge after the start. The window must end by time-out with ovr set.

.include cells/pyrtic.spice
.include build/ctrl/ctrl.spice
.include benches/fixture.spice

.param tlead=2n ten=2n
.csparam vmid={vdd/2}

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

* edges launched by ready, vin1 2 ns after vin2
xarm   trig2 ready brst vbn vss bench_latch
xd1    trig1 trig2 vss bench_delay td={tlead}
xe1    vin1 trig1 vdrvb vss bench_edge
xe2    vin2 trig2 vdrvb vss bench_edge

xtb    cnt done ovr ready vin1 vin2 enin mode1 mode0 range vdd vdrv vbn vss bench_dut

.options reltol=1e-4
.param tmax=50p
.tran {tmax} 330n 0 {tmax}
.save v(cnt) v(done) v(ovr) v(ready) v(vin1) v(vin2)

.control
run
meas tran code find v(cnt) when v(done)=vmid fall=1
meas tran vovr find v(ovr) when v(done)=vmid fall=1
meas tran tdone when v(done)=vmid rise=1
meas tran trearm when v(ready)=vmid rise=2
let count = floor(code + 0.5)
let ovr_flag = 0
if vovr > vmid
  let ovr_flag = 1
end
let done_ns  = 1e9 * tdone
let rearm_ns = 1e9 * trearm
print count ovr_flag done_ns rearm_ns
.endc
.end
