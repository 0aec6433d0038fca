Pyrtic 2 ns high pulse between 200 ps edges at the fine range
* =============================================================================
* pulse_2ns.sp                  2 ns pulse width, fine range, whole circuit
* =============================================================================
* The stop comparator rests high at arming in this mode. It must fall at the
* start edge and rise again 2 ns later, so a fast edge tests both decisions.

.include cells/pyrtic.spice
.include build/ctrl/ctrl.spice
.include benches/fixture.spice

* The power-down operating point needs 1e10 Ohm shunts at ss_cold, as in
* rise_1ns (design failure note "Operating point with en low").
.option rshunt=1e10

* The monitor's inputs shorten the pulse between the source and the pin, so
* the source's 2.06 ns makes 1.95 to 2.02 ns at the pin over the corners.
.param twidth=2.06n coarse=0 ten=2n tlaunch=0 trise=200p
.param lsb='coarse > 0.5 ? 1.25n : 156.25p'
.csparam lsb={lsb} vmid={vdd/2} vref={vdrv/2}

.include benches/pulse.spice

* linear edges, 10 to 90 percent in trise, through 1 kOhm
xe1    vin1 ptrig vdrvb vss bench_ramp trise={trise}

.end
