* =============================================================================
* fixture.spice                     shared drivers of the whole-circuit benches
* =============================================================================

* reference current
* a kit PMOS mirror sources iref, so the pin sees a real output resistance
* and the current collapses when the pin is opened
.subckt bench_iref iref vdd vss
iset   dio  vss 5u
xpd    dio  dio vdd vdd  sg13_lv_pmos w=4u l=2u
xpo    iref dio vdd vdd  sg13_lv_pmos w=4u l=2u
.ends bench_iref

* start latch
* a kit flop set by the first rise of ready holds the stimulus on afterwards
.subckt bench_latch q arm rstb vdd vss
xff    q qn arm vdd rstb vdd vss  sg13g2_dfrbp_1
.ends bench_latch

* one stage of a shift register clocked by ready, to step through conversions
.subckt bench_stage q d arm rstb vdd vss
xff    q qn arm d rstb vdd vss  sg13g2_dfrbp_1
.ends bench_stage

* linear ramp
* follows trig: up to vdrv when trig is high, back to 0 when it is low,
* with 10 to 90 percent in trise; the tanh servo gives a DC path, so the
* operating point is defined. The ramp reaches the pin through 1 kOhm.
.subckt bench_ramp pin trig vdrv vss params: trise=1n
btgt   tgt  vss  v = v(vdrv) * 0.5 * (1 + tanh((v(trig) - 0.5*v(vdrv)) / 0.02))
bchg   vss  r    i = 0.8p * v(vdrv) / {trise} * tanh((v(tgt) - v(r)) / 0.01)
cint   r    vss  1p
eout   drv  vss  r    vss  1
rsrc   drv  pin  1k
.ends bench_ramp

* count clock through a kit buffer
.subckt bench_clock clk vdd vss params: tclk=2.5n
vck    ckin vss pulse(0 {vdd} 1n 50p 50p {tclk/2-50p} {tclk})
xbuf   clk  ckin vdd vss  sg13g2_buf_4
.ends bench_clock

* gate-drive edge
* a kit buffer on the driver rail, slowed to about 200 ps by its load,
* reaches the pin through 1 kOhm
.subckt bench_edge pin trig vdrv vss params: cslew=40f
xbuf   drv  trig vdrv vss  sg13g2_buf_1
cslew  drv  vss  {cslew}
rsrc   drv  pin  1k
.ends bench_edge

* delay for the second edge
* An XSPICE buffer holds the edge for td between an adc_bridge, which senses
* trig at vdd/2, and a dac_bridge, which drives it out again. The element
* sets breakpoints only at its own events, where a transmission line sets one
* td after every small slope change at its input.
.subckt bench_delay out trig vss params: td=2n
.param tsense=1p tlag={0.6931 * 10 * 100f} trise=60p tfall=40p

* sensing
* The adc_bridge senses only at accepted time points, one step after the
* crossing (3 to 8 ps on a kit edge), so it reads a 1 ps RC behind a 5 mV
* wide threshold. 100 fF holds enough charge for the solver's truncation
* control to resolve the crossing.
bsharp sharp vss  v = {vdd} * 0.5 * (1 + tanh((v(trig) - {vdd/2}) / 5m))
rlag   sharp sense  10
clag   sense vss  100f
asense [%vd(sense vss)] [dtrig]  delay_sense
.model delay_sense adc_bridge(in_low={vdd/2} in_high={vdd/2}
+                             rise_delay={tsense} fall_delay={tsense})

* hold and drive
* The buffer takes the bridge's delay, the RC's lag and half of each ramp off
* td. Ramps of 60 and 40 ps switch the kit buffer of bench_edge as an and2_1
* edge does, so the pins see td as well.
ahold  dtrig  dout  delay_hold
adrive [dout] [%vd(out vss)]  delay_drive
.model delay_hold  d_buffer(rise_delay={td - tsense - tlag - trise/2}
+                           fall_delay={td - tsense - tlag - tfall/2} input_load=0)
.model delay_drive dac_bridge(out_low=0 out_high={vdd} t_rise={trise} t_fall={tfall}
+                             input_load=0)
.ends bench_delay

* monitor under test with its clock, reference and host buffers
* cnt carries the output code as a voltage, read at the fall of done
* the edge pins are held at fall1, fall2 and swap (0 or 1) for the whole run
.subckt bench_dut cnt done ovr ready vin1 vin2 enin mode1 mode0 range vdd vdrv vbn vss
+ params: fall1=0 fall2=0 swap=0
xiref  iref vbn vss bench_iref
xclk   clk  vbn vss bench_clock
xen    en   enin vbn vss  sg13g2_buf_1
bfall1 fall1 vss v = {fall1} * v(vbn)
bfall2 fall2 vss v = {fall2} * v(vbn)
bswap  swap  vss v = {swap} * v(vbn)
xdut   vdd vss vdrv vin1 vin2 iref clk en mode1 mode0 range fall1 fall2 swap
+      count5 count4 count3 count2 count1 count0 done ovr ready pyrtic
bcnt   cnt  vss  v = 32*(v(count5) > 0.5*v(vdd)) + 16*(v(count4) > 0.5*v(vdd))
+               + 8*(v(count3) > 0.5*v(vdd)) + 4*(v(count2) > 0.5*v(vdd))
+               + 2*(v(count1) > 0.5*v(vdd)) + (v(count0) > 0.5*v(vdd))
.ends bench_dut
