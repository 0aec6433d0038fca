Pyrtic 2.0 ns dead time from vin1 falling to vin2 rising, fine range
* =============================================================================
* delay_fall.sp                  falling-to-rising delay, whole circuit
* =============================================================================
* With fall1 set the high side's gate (vin1) falls and the low side's (vin2)
* rises 2.0 ns later. swap=1 fall2=1 fall1=0 reads the other dead time, vin2
* falling to vin1 rising.

.include cells/pyrtic.spice
.include build/ctrl/ctrl.spice
.include benches/fixture.spice

.param tdelay=2n coarse=0 lsb=156.25p ten=2n tlaunch=0 stopfirst=0 fall1=1 fall2=0 swap=0
.csparam tdelay={tdelay} lsb={lsb} ten={ten} vmid={vdd/2}
.csparam fall1={fall1} fall2={fall2} swap={swap} stopfirst={stopfirst}

.include benches/delay.spice

.end
