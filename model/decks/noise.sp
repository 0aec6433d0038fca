Pyrtic input-referred noise of the comparators, the ladder and the core
* =============================================================================
* noise.sp                      .noise at the decision points
* =============================================================================
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so each block is held at its decision point and its output
* noise is referred to its input through the small-signal gain there.

.include benches/fixture.spice

* KLU breaks .noise
.option sparse

.param vref={vdrv/2} veod={0.35*vdd}
.csparam vmid={vdd/2} vref={vref}

vdd     vdd   0  {vdd}
vss     vss   0  0
vdrv    vdrv  0  {vdrv}
vbench  vbn   0  {vdd}
ven     en    0  {vdd}
venb    enb   0  0

* -----------------------------------------------------------------------------
* Start comparator at its trip point
* -----------------------------------------------------------------------------
ibn     vdd   nb   5u
ibp     pb    vss  5u
xdn     nb    nb   vss  vss  sg13_lv_nmos w=4u  l=1u
xdp     pb    pb   vdd  vdd  sg13_lv_pmos w=12u l=1u
vinn    ctn   0    {vref}
vinp    ctp   0    dc {vref} ac 1
xct     ctp   ctn  ctout en nb pb vdd vss  cmp_ct
xctl    ctmid ctout vdd vss  sg13g2_dlygate4sd3_1

* -----------------------------------------------------------------------------
* End-of-discharge comparator, both stages on, latch clock low
* -----------------------------------------------------------------------------
ibe     vdd   nbe  5u
xde     nbe   nbe  vss  vss  sg13_lv_nmos w=4u  l=1u
vhe     ehold 0    {veod}
vce     ecap  0    dc {veod} ac 1
xeod    ecap  ehold vss vss vdd eod en nbe vdd vss  cmp_eod

* -----------------------------------------------------------------------------
* Reference ladder at the comparators' reference input, delay mode
* -----------------------------------------------------------------------------
vhi     hi    0  {vdd}
xs0     s0    vss vbn vss  sg13g2_inv_1
xs1     s1    hi  vbn vss  sg13g2_inv_1
xs2     s2    hi  vbn vss  sg13g2_inv_1
xs3     s3    hi  vbn vss  sg13g2_inv_1
xs4     s4    hi  vbn vss  sg13g2_inv_1
xs5     s5    hi  vbn vss  sg13g2_inv_1
xs6     s6    vss vbn vss  sg13g2_inv_1
xs7     s7    hi  vbn vss  sg13g2_inv_1
xs8     s8    hi  vbn vss  sg13g2_inv_1
xs9     s9    hi  vbn vss  sg13g2_inv_1
xs10    s10   hi  vbn vss  sg13g2_inv_1
xs11    s11   vss vbn vss  sg13g2_inv_1
xs12    s12   hi  vbn vss  sg13g2_inv_1
xs13    s13   hi  vbn vss  sg13g2_inv_1
xs14    s14   vss vbn vss  sg13g2_inv_1
xs15    s15   hi  vbn vss  sg13g2_inv_1
r1      vss   vin1 1k
r2      vss   vin2 1k
xmux    vin1 vin2 vdrv s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 en enb
+       startp startn stopp stopn vdd vss inmux
* a unit AC current into the reference input reads its impedance
iz      0     startn  dc 0 ac 1

* -----------------------------------------------------------------------------
* Core in reset, where vcap is sampled as the window opens
* -----------------------------------------------------------------------------
xiref   iref  vbn  vss  bench_iref
xcore   iref en enb vss vss vdd vss vcap vhold nbias pbias vdd vdd vss  core

.control
* Every figure is echoed in the plot that holds it, because each analysis
* starts a plot of its own.

* trip point of the start comparator
let vlow = vref - 0.02
let vhigh = vref + 0.02
dc vinp $&vlow $&vhigh 0.05m
meas dc vtrip when v(xct.y)=$&vmid cross=1
let trip_offset_mv = 1e3 * (vtrip - vref)
echo "trip_offset_mv = $&trip_offset_mv"
alter vinp dc = $&vtrip
op
echo "ct_level_v = $&v(xct.y)"

* small-signal gains and the ladder's impedance at 1 kHz
ac lin 1 1e3 1e3
let eod_gain = mag(v(xeod.p2a) - v(xeod.p2b))
let tap_ohm  = real(v(startn))
echo "eod_gain = $&eod_gain"
echo "tap_ohm = $&tap_ohm"

* The start comparator decides in about 0.5 ns, so its input noise counts up
* to 1 GHz. The other outputs are band-limited by their own circuits.
noise v(xct.y) vinp dec 10 1e3 1e9
echo "ct_in_v = $&inoise_total"
noise v(xeod.p2a, xeod.p2b) vce dec 10 1e3 1e11
echo "eod_out_v = $&onoise_total"
noise v(vcap) vinp dec 10 1e3 1e11
echo "core_out_v = $&onoise_total"

* ladder density at 1 MHz, from the spectrum's plot
noise v(startn) vinp dec 10 1e3 1e7
setplot previous
let tap_density = onoise_spectrum[30]
let tap_hz = frequency[30]
echo "tap_density = $&tap_density"
echo "tap_hz = $&tap_hz"
.endc

.end
