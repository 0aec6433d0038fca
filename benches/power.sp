Pyrtic average power at 10 kS/s of 40 ns coarse conversions
* =============================================================================
* power.sp                          conversion energy and idle power, typical
* =============================================================================

.include cells/pyrtic.spice
.include build/ctrl/ctrl.spice
.include benches/fixture.spice

* Idle power is read in power-down before en rises, where the supply current
* has settled within 10 ns of the first clock edge. After en falls the core
* draws a tail that reaches the idle level only some 300 ns later, too late
* for the time-out. Energy is integrated until tsettle after en falls, when
* about 0.02 pJ (0.01 percent) of the tail is left.
.param tdelay=40n ten=60n tidle=20n tsettle=150n rate=10k
.csparam ten={ten} tidle={tidle} tsettle={tsettle} rate={rate}
.csparam vdd={vdd} vdrv={vdrv} vmid={vdd/2}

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

.param tmax=50p
.tran {tmax} 480n 0 {tmax}
.save v(done) v(xtb.en) i(vdd) i(vdrv)

.control
run

* windows
meas tran ton   when v(xtb.en)=vmid rise=1
meas tran toff  when v(xtb.en)=vmid fall=1
let t0 = ton - 1n
let t1 = toff + tsettle
let ta = t0 - tidle
let tb = t1 - tidle

* conversion energy, tail included
meas tran qdd  integ i(vdd)  from=$&t0 to=$&t1
meas tran qdrv integ i(vdrv) from=$&t0 to=$&t1

* idle power over eight clock periods
meas tran idd  avg i(vdd)  from=$&ta to=$&t0
meas tran idrv avg i(vdrv) from=$&ta to=$&t0

* what is left of the tail
meas tran itd  avg i(vdd)  from=$&tb to=$&t1
meas tran itdr avg i(vdrv) from=$&tb to=$&t1

let energy_pj  = -1e12 * (vdd * qdd + vdrv * qdrv)
let idle_nw    = -1e9 * (vdd * idd + vdrv * idrv)
let tail_nw    = -1e9 * (vdd * itd + vdrv * itdr)
let active_ns  = 1e9 * (t1 - t0)
let average_uw = 1e6 * (energy_pj * 1e-12 * rate + idle_nw * 1e-9 * (1 - rate * (t1 - t0)))
print active_ns energy_pj idle_nw tail_nw
print average_uw
.endc
.end
