Pyrtic front end from the pins to the start and stop events
* =============================================================================
* front.sp                      pins, input matrix and comparators
* =============================================================================

.include benches/fixture.spice

.param tdelay=2n tedge=150n
.csparam tdelay={tdelay} vmid={vdd/2}

* -----------------------------------------------------------------------------
* Supplies, biases and controls
* -----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vss    vss    0  0
vdrv   vdrv   0  {vdrv}
vdrvb  vdrvb  0  {vdrv}
vbench vbn    0  {vdd}

ven    enin   0  pwl(0 0 5n 0 5.1n {vdd})
xena   enab   enin vbn vss  sg13g2_inv_1
xenb   ena    enab vbn vss  sg13g2_inv_1
xenc   enb    ena  vbn vss  sg13g2_inv_1

ibn    vdd    nb   5u
ibp    pb     vss  5u
xdn    nb     nb   vss  vss  sg13_lv_nmos w=4u  l=1u
xdp    pb     pb   vdd  vdd  sg13_lv_pmos w=12u l=1u

* delay mode, rising to rising: sel0, sel6, sel11 and sel14 closed
vhi    hi     0  {vdd}
xs0    s0     vss vbn vss  sg13g2_inv_1
xs1    s1     hi  vbn vss  sg13g2_inv_1
xs2    s2     hi  vbn vss  sg13g2_inv_1
xs3    s3     hi  vbn vss  sg13g2_inv_1
xs4    s4     hi  vbn vss  sg13g2_inv_1
xs5    s5     hi  vbn vss  sg13g2_inv_1
xs6    s6     vss vbn vss  sg13g2_inv_1
xs7    s7     hi  vbn vss  sg13g2_inv_1
xs8    s8     hi  vbn vss  sg13g2_inv_1
xs9    s9     hi  vbn vss  sg13g2_inv_1
xs10   s10    hi  vbn vss  sg13g2_inv_1
xs11   s11    vss vbn vss  sg13g2_inv_1
xs12   s12    hi  vbn vss  sg13g2_inv_1
xs13   s13    hi  vbn vss  sg13g2_inv_1
xs14   s14    vss vbn vss  sg13g2_inv_1
xs15   s15    hi  vbn vss  sg13g2_inv_1

* -----------------------------------------------------------------------------
* Gate-drive edges through 1 kOhm, as in the whole-circuit benches
* -----------------------------------------------------------------------------
vtr1   trig1  0  pwl(0 0 {tedge} 0 {tedge+100p} {vdd})
vtr2   trig2  0  pwl(0 0 {tedge+tdelay} 0 {tedge+tdelay+100p} {vdd})
xe1    vin1   trig1 vdrvb vss  bench_edge
xe2    vin2   trig2 vdrvb vss  bench_edge

* -----------------------------------------------------------------------------
* Matrix and comparators with ctrl's event loads
* -----------------------------------------------------------------------------
xmux   vin1 vin2 vdrv s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 ena enb
+      startp startn stopp stopn vdd vss inmux
xstart startp startn start_evt ena nb pb vdd vss cmp_ct
xstop  stopp  stopn  stop_evt  ena nb pb vdd vss cmp_ct

cw1    start_evt vss 8f
cw2    stop_evt  vss 8f
* ctrl's loads on the event lines: the order pair, the level latch and the
* window chain's and gate, with the pair's other input as it stands once the
* start has won
xlst   start_req start_evt vdd vss  sg13g2_buf_1
xlsl   start_stale start_fresh vdd vdd start_evt vdd vss  sg13g2_dllr_1
xlsg   start_gated start_evt start_fresh vdd vss  sg13g2_and2_1
xlpb   stop_block_n stop_evt vss stop_fresh vdd vss  sg13g2_nand3_1
xlpl   stop_stale stop_fresh vdd vdd stop_evt vdd vss  sg13g2_dllr_1
xlpg   stop_gated stop_evt stop_fresh vdd vss  sg13g2_and2_1

.tran 20p {tedge+tdelay+5n} 0 20p

.control
save v(vin1) v(vin2) v(startp) v(startn) v(stopp) v(stopn) v(start_evt) v(stop_evt)
run

let dstart = v(startp) - v(startn)
let dstop  = v(stopp) - v(stopn)

* pins at vdd/2, as delay_2ns reads them
meas tran t1 when v(vin1)=$&vmid rise=1 td=140n
meas tran t2 when v(vin2)=$&vmid rise=1 td=140n

* comparator inputs at their crossing, slope over 20 ps either side
meas tran tsi when dstart=0 rise=1 td=140n
meas tran tpi when dstop=0 rise=1 td=140n
let tsa = tsi - 20p
let tsb = tsi + 20p
let tpa = tpi - 20p
let tpb = tpi + 20p
meas tran vsa find dstart at=$&tsa
meas tran vsb find dstart at=$&tsb
meas tran vpa find dstop at=$&tpa
meas tran vpb find dstop at=$&tpb
meas tran vsfin find dstart at=$&tpi
let tfinal = tpi + 2n
meas tran vpfin find dstop at=$&tfinal

* events
meas tran tse when v(start_evt)=$&vmid rise=1 td=140n
meas tran tpe when v(stop_evt)=$&vmid rise=1 td=140n

let pin_interval_ps   = 1e12 * (t2 - t1)
let input_interval_ps = 1e12 * (tpi - tsi)
let start_slope_v_ns  = 1e-9 * (vsb - vsa) / 40p
let stop_slope_v_ns   = 1e-9 * (vpb - vpa) / 40p
let start_drive_v     = vsfin
let stop_drive_v      = vpfin
let start_delay_ps    = 1e12 * (tse - tsi)
let stop_delay_ps     = 1e12 * (tpe - tpi)
let event_interval_ps = 1e12 * (tpe - tse)
print pin_interval_ps input_interval_ps start_slope_v_ns stop_slope_v_ns
print start_drive_v stop_drive_v start_delay_ps stop_delay_ps event_interval_ps
.endc

.end
