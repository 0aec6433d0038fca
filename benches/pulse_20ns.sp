Pyrtic 20 ns pulse width at the coarse range
* =============================================================================
* pulse_20ns.sp                    20 ns pulse width, coarse range, whole circuit
* =============================================================================

.include cells/pyrtic.spice
.include build/ctrl/ctrl.spice
.include benches/fixture.spice

.param twidth=20n lsb=1.25n ten=2n
.csparam lsb={lsb} vmid={vdd/2} vref={vdrv/2}

* supplies; the bench's own drivers sit on separate rails
vdd    vdd   0 {vdd}
vss    vss   0 0
vdrv   vdrv  0 {vdrv}
vbench vbn   0 {vdd}
vdrvb  vdrvb 0 {vdrv}
vbrst  brst  0 pwl(0 0 0.5n 0 0.6n {vdd})

* host pins: pulse mode, coarse range
ven    enin  0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
vm1    mode1 0 {vdd}
vm0    mode0 0 0
vrng   range 0 {vdd}

* 20 ns pulse launched by ready
xarm   trig1 ready brst vbn vss bench_latch
xd2    trig2 trig1 vss bench_delay td={twidth}
xgate  ptrig trig2 trig1 vbn vss  sg13g2_nor2b_1
xe1    vin1 ptrig vdrvb vss bench_edge
vin2   vin2  0 0

xtb    cnt done ovr ready vin1 vin2 enin mode1 mode0 range vdd vdrv vbn vss bench_dut

.tran 100p 215n 0 100p
.save v(cnt) v(done) v(ovr) v(vin1)

.control
run
meas tran code find v(cnt) when v(done)=vmid fall=1
meas tran vovr find v(ovr) when v(done)=vmid fall=1
meas tran width trig v(vin1) val=vref rise=1 targ v(vin1) val=vref fall=1
let count     = floor(code + 0.5)
let ovr_flag = 0
if vovr > vmid
  let ovr_flag = 1
end
let width_ns  = 1e9 * width
let error_lsb = count - width / lsb
print count ovr_flag width_ns
print error_lsb
.endc
.end
