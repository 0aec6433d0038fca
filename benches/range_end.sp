Pyrtic full-scale delay at either range
* =============================================================================
* range_end.sp                  full-scale delay, fine or coarse range
* =============================================================================
* 4.0 ns on the fine range and 40 ns on the coarse range are the ends of the
* input range, and each must read without ovr.

.include cells/pyrtic.spice
.include build/ctrl/ctrl.spice
.include benches/fixture.spice

.param coarse=0
* The fixture's second edge reaches the pins up to 34 ps early (ss_cold), so
* the sources are 40 ps further apart to give at least full scale there.
.param tdelay='coarse > 0.5 ? 40.04n : 4.04n' lsb='coarse > 0.5 ? 1.25n : 156.25p'
.param ten=2n tlaunch=0 stopfirst=0 fall1=0 fall2=0 swap=0
.csparam tdelay={tdelay} lsb={lsb} ten={ten} vmid={vdd/2}
.csparam fall1={fall1} fall2={fall2} swap={swap} stopfirst={stopfirst}

.include benches/delay.spice

.end
