Pyrtic average power at 10 kS/s of 40 ns coarse conversions
* =============================================================================
* power.sp                          conversion energy and idle power, typical
* =============================================================================
* One 40 ns coarse conversion from en rising to en falling, then en low. The
* average is the conversion energy times 10 kHz plus the idle power for the
* rest of each 100 us period.

.include cells/pyrtic.spice
.include build/ctrl/ctrl.spice
.include benches/fixture.spice

.param tdelay=40n ten=2n rate=10k
.csparam ten={ten} rate={rate} vdd={vdd} vdrv={vdrv} vmid={vdd/2}

* supplies; the bench's own drivers sit on separate rails
vdd    vdd   0 {vdd}
vss    vss   0 0
vdrv   vdrv  0 {vdrv}
vbench vbn   0 {vdd}
vdrvb  vdrvb 0 {vdrv}
vbrst  brst  0 pwl(0 0 0.5n 0 0.6n {vdd})

* host pins: delay mode, coarse range; en falls on done
vhost  host  0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
xdone  dlat  done brst vbn vss bench_latch
xengt  enin  dlat host vbn vss  sg13g2_nor2b_1
vm1    mode1 0 {vdd}
vm0    mode0 0 {vdd}
vrng   range 0 {vdd}

* edges launched by ready, the second one 40 ns later
xarm   trig1 ready brst vbn vss bench_latch
xd2    trig2 trig1 vss bench_delay td={tdelay}
xe1    vin1 trig1 vdrvb vss bench_edge
xe2    vin2 trig2 vdrvb vss bench_edge

xtb    cnt done ovr ready vin1 vin2 enin mode1 mode0 range vdd vdrv vbn vss bench_dut

.tran 100p 345n 0 100p
.save v(done) v(xtb.en) i(vdd) i(vdrv)

.control
run
meas tran ton   when v(xtb.en)=vmid rise=1
meas tran toff  when v(xtb.en)=vmid fall=1
let t0 = ton - 1n
let t1 = toff + 1n
let t2 = toff + 20n
let t3 = toff + 80n
meas tran qdd  integ i(vdd)  from=$&t0 to=$&t1
meas tran qdrv integ i(vdrv) from=$&t0 to=$&t1
meas tran idd  avg i(vdd)  from=$&t2 to=$&t3
meas tran idrv avg i(vdrv) from=$&t2 to=$&t3
let energy_pj  = -1e12 * (vdd * qdd + vdrv * qdrv)
let idle_nw    = -1e9 * (vdd * idd + vdrv * idrv)
let active_ns  = 1e9 * (t1 - t0)
let average_uw = 1e6 * (energy_pj * 1e-12 * rate + idle_nw * 1e-9 * (1 - rate * (t1 - t0)))
print active_ns energy_pj idle_nw
print average_uw
.endc
.end
