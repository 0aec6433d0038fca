Pyrtic 2.0 ns delay at the fine range, started at ready
* =============================================================================
* delay_2ns.sp                         2 ns delay, fine range, whole circuit
* =============================================================================

.include cells/pyrtic.spice
.include build/ctrl/ctrl.spice
.include benches/fixture.spice

.param tdelay=2n coarse=0 lsb=156.25p ten=2n tlaunch=0 stopfirst=0 fall1=0 fall2=0 swap=0
.csparam tdelay={tdelay} lsb={lsb} ten={ten} vmid={vdd/2}
.csparam fall1={fall1} fall2={fall2} swap={swap} stopfirst={stopfirst}

.include benches/delay.spice

.end
