Pyrtic power-down supply current
* =============================================================================
* leakage.sp                       supply current with en low, clock running
* =============================================================================
* Read from a transient after the switched rail has settled, never from an
* operating point, which can fail silently.

.include cells/pyrtic.spice
.include build/ctrl/ctrl.spice
.include benches/fixture.spice

.csparam vdd={vdd} vdrv={vdrv}

* Sparse 1.3 for this deck alone. With the logic rail on in power-down KLU
* stalls at steps of a few picoseconds, and the run never ends.
.option sparse

* supplies; the bench's own drivers sit on separate rails
vdd    vdd   0 {vdd}
vss    vss   0 0
vdrv   vdrv  0 {vdrv}
vbench vbn   0 {vdd}

* host pins: enable low, inputs parked at both levels
ven    enin  0 0
vm1    mode1 0 {vdd}
vm0    mode0 0 0
vrng   range 0 {vdd}
vin1   vin1  0 {vdrv}
vin2   vin2  0 0

xtb    cnt done ovr ready vin1 vin2 enin mode1 mode0 range vdd vdrv vbn vss bench_dut

* The power-down state is the operating point itself, so the current is flat
* from 10 ns on: at ff_hot its average over 20 ns reads 414.7 to 415.0 nA
* anywhere from 10 to 120 ns (a copy of the deck of revision fa5d770 run
* with ngspice, 120 ns). The last 20 ns of 60 ns, eight clock periods, are
* read.
.tran 100p 60n 0 100p
.save i(vdd) i(vdrv) v(xtb.xdut.vddl)

.control
run
meas tran idd  avg i(vdd)  from=40n to=60n
meas tran idrv avg i(vdrv) from=40n to=60n
meas tran vrail avg v(xtb.xdut.vddl) from=40n to=60n
let idd_na   = -1e9 * (idd + idrv)
let vddl_mv  = 1000 * vrail
print vddl_mv
print idd_na
.endc
.end
