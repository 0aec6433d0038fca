Pyrtic 20 ns pulse width at the coarse range
* =============================================================================
* pulse_20ns.sp                    20 ns pulse width, coarse range, whole circuit
* =============================================================================

.include cells/pyrtic.spice
.include build/ctrl/ctrl.spice
.include benches/fixture.spice

.param twidth=20n coarse=1 ten=2n tlaunch=0
.param lsb='coarse > 0.5 ? 1.25n : 156.25p'
.csparam lsb={lsb} vmid={vdd/2} vref={vdrv/2}

.include benches/pulse.spice

* vin1 from a kit buffer slowed by its load, as in the delay benches
xe1    vin1 ptrig vdrvb vss bench_edge

.end
