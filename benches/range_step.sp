Pyrtic range changes on one enable
* =============================================================================
* range_step.sp                     coarse, fine, coarse on one enable
* =============================================================================
* Delay mode throughout. A 20 ns coarse conversion is followed by a 2 ns fine
* one and another 20 ns coarse one; range moves while each converts, so ctrl
* applies it at the start of the next re-arm.

.include cells/pyrtic.spice
.include build/ctrl/ctrl.spice
.include benches/fixture.spice

.param ten=2n tcoarse=20n tfine=2n
.func hi(x) {0.5 * (1 + tanh((x - 0.5*vdd) / 0.02))}
.csparam vmid={vdd/2} v50={0.5*vdrv} lsbf=156.25p lsbc=1.25n

* Sparse 1.3 for this deck alone. On KLU this run at ss_cold did not end
* within 30 minutes.
.option sparse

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

* host pins: delay mode; coarse, then fine, then coarse
vm1    mode1 0 {vdd}
vm0    mode0 0 {vdd}
brng   range 0 v = v(vbn) * (1 - hi(v(q1)) * (1 - hi(v(q2))))

* a 50 ns start pulse at each step, and its stop copy 20, 2 and 20 ns later
xq1d   q1d q1 vss bench_delay td=50n
xq2d   q2d q2 vss bench_delay td=50n
xq3d   q3d q3 vss bench_delay td=50n
bs1    s1 0 v = v(vbn) * hi(v(q1)) * (1 - hi(v(q1d)))
bs2    s2 0 v = v(vbn) * hi(v(q2)) * (1 - hi(v(q2d)))
bs3    s3 0 v = v(vbn) * hi(v(q3)) * (1 - hi(v(q3d)))
xp1    p1 s1 vss bench_delay td={tcoarse}
xp2    p2 s2 vss bench_delay td={tfine}
xp3    p3 s3 vss bench_delay td={tcoarse}
bs     tstart 0 v = v(vbn) * (1 - (1 - hi(v(s1))) * (1 - hi(v(s2))) * (1 - hi(v(s3))))
bstop  tstop  0 v = v(vbn) * (1 - (1 - hi(v(p1))) * (1 - hi(v(p2))) * (1 - hi(v(p3))))
xe1    vin1 tstart vdrvb vss bench_edge
xe2    vin2 tstop  vdrvb vss bench_edge

xtb    cnt done ovr ready vin1 vin2 enin mode1 mode0 range vdd vdrv vbn vss bench_dut

.param tmax=50p
.tran {tmax} 600n 0 {tmax}
.save v(cnt) v(done) v(ovr) v(ready) v(vin1) v(vin2)

.control
run
meas tran code1 find v(cnt) when v(done)=vmid fall=1
meas tran code2 find v(cnt) when v(done)=vmid fall=2
meas tran code3 find v(cnt) when v(done)=vmid fall=3
meas tran td1 trig v(vin1) val=v50 rise=1 targ v(vin2) val=v50 rise=1
meas tran td2 trig v(vin1) val=v50 rise=2 targ v(vin2) val=v50 rise=2
meas tran td3 trig v(vin1) val=v50 rise=3 targ v(vin2) val=v50 rise=3
let error_coarse1 = floor(code1 + 0.5) - td1 / lsbc
let error_fine    = floor(code2 + 0.5) - td2 / lsbf
let error_coarse2 = floor(code3 + 0.5) - td3 / lsbc
print code1 code2 code3
print error_coarse1 error_fine error_coarse2
.endc
.end
