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
* reaches the pin through 1 kOhm; the monitor's inputs on the pin stretch
* the edge there to about 540 ps (10 to 90 percent)
.subckt bench_edge pin trig vdrv vss params: cslew=40f
xbuf   drv  trig vdrv vss  sg13g2_buf_1
cslew  drv  vss  {cslew}
rsrc   drv  pin  1k
.ends bench_edge

* delay for the second edge
* A node slewed at vdd / (2 td) from the crossing of trig crosses vdd/2
* exactly td later, and a tanh turns it back into an edge. It has no
* transmission line, whose breakpoints follow every slope change at its
* input, and no XSPICE bridge, which doubled the whole-circuit runs. trig
* must stay put for 2 td after each edge, as every bench's launch does.
* The output's tanh spans 10 ps of the slewed node at any td, so the edge
* leaves as fast as the first one; a fixed width made it 0.6 ns long at
* 4 ns and the pins 63 ps further apart at ss_cold.
.subckt bench_delay out trig vss params: td=2n
btgt   tgt  vss  v = {vdd} * 0.5 * (1 + tanh((v(trig) - {vdd/2}) / 0.02))
bchg   vss  r    i = 1p * {vdd} / (2 * {td}) * tanh((v(tgt) - v(r)) / 0.01)
cint   r    vss  1p
bout   out  vss  v = {vdd} * 0.5 * (1 + tanh((v(r) - {vdd/2}) / {10p * vdd / (2 * td)}))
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
