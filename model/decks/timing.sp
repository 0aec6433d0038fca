Pyrtic charge window and discharge start on the extracted core
* =============================================================================
* timing.sp                     window forming, reset, rounding point
* =============================================================================
* The window and discharge-start paths of ctrl are rebuilt from the same kit
* cells, so the core sees its gate edges as in the whole circuit without the
* logic's wake and sequencing. The events are 3 ns apart, away from the
* 2 ns conversion that the model is checked on.

.include benches/fixture.spice

.param tclk=2.5n tevent=3n ton=5n trst={ton+110n}
.param tc={1n+48*tclk+0.6n} tdreq={1n+53*tclk+0.2n} tend={1n+82*tclk}
.csparam tclk={tclk} tevent={tevent} tc={tc} tdreq={tdreq} vmid={vdd/2}

* -----------------------------------------------------------------------------
* Supplies, clock and reference
* -----------------------------------------------------------------------------
vdd     vdd   0  {vdd}
vss     vss   0  0
vbench  vbn   0  {vdd}
vvddl   vddl  0  {vdd}
vbrst   brst  0  pwl(0 0 0.5n 0 0.6n {vdd})

xclk    clk   vbn  vss  bench_clock
xiref   iref  vbn  vss  bench_iref

* -----------------------------------------------------------------------------
* Enable, reset and listen; the sources carry the inverse
* -----------------------------------------------------------------------------
ven     enn    0  pwl(0 {vdd} {ton} {vdd} {ton+100p} 0)
vrst    rstn   0  pwl(0 0 {trst} 0 {trst+100p} {vdd})
vlis    lisn   0  pwl(0 {vdd} {trst+2n} {vdd} {trst+2.1n} 0)
vcrs    crsn   0  {vdd}
xena    ena       enn    vdd  vss  sg13g2_inv_2
xenb    enb       ena    vdd  vss  sg13g2_inv_2
xrst    rst       rstn   vddl vss  sg13g2_inv_1
xlis    listen    lisn   vddl vss  sg13g2_inv_1
xcrs    coarse_in crsn   vddl vss  sg13g2_inv_1

* -----------------------------------------------------------------------------
* Events as the comparators give them
* -----------------------------------------------------------------------------
vsta    starti 0  pwl(0 {vdd} {tc} {vdd} {tc+50p} 0)
vsto    stopi  0  pwl(0 {vdd} {tc+tevent} {vdd} {tc+tevent+50p} 0)
xsta    start_evt starti vdd vss  sg13g2_inv_1
xsto    stop_evt  stopi  vdd vss  sg13g2_inv_1
cw1     start_evt vss 8f
cw2     stop_evt  vss 8f

* -----------------------------------------------------------------------------
* Window paths of ctrl
* -----------------------------------------------------------------------------
xsd0    start_mid  start_evt  vddl vss  sg13g2_dlygate4sd3_1
xsd1    start_late start_mid  vddl vss  sg13g2_dlygate4sd3_1
xpd0    stop_mid   stop_evt   vddl vss  sg13g2_dlygate4sd3_1
xpd1    stop_late  stop_mid   vddl vss  sg13g2_dlygate4sd3_1
xarm    armed armed_n start_evt vddl listen vddl vss  sg13g2_dfrbp_1
xsf     start_seen start_seen_n start_late vddl listen vddl vss  sg13g2_dfrbp_1
xpf     stop_seen  stop_seen_n  stop_late  armed listen vddl vss  sg13g2_dfrbp_1
xinv    stop_open  stop_seen  vddl vss  sg13g2_inv_1
xwin    chg  start_seen listen stop_open vddl vss  sg13g2_and3_1
cw6     chg  vss  10f

* -----------------------------------------------------------------------------
* Discharge start on the rising edge, comparator clock through the gate
* -----------------------------------------------------------------------------
vdisr   disrn 0  pwl(0 {vdd} {tdreq} {vdd} {tdreq+100p} 0)
vclrr   clrrn 0  pwl(0 {vdd} {tdreq-tclk} {vdd} {tdreq-tclk+100p} 0 {tdreq} 0
+                    {tdreq+100p} {vdd})
xdisr   disr  disrn vddl vss  sg13g2_inv_1
xclrr   clrr  clrrn vddl vss  sg13g2_inv_1
xdisf   dis   clk   disr brst vddl vss  sg13g2_dfrbpq_1
xclrf   clear clk   clrr brst vddl vss  sg13g2_dfrbpq_1
xgate   eod_clk clk dis  vddl vss       sg13g2_lgcp_1
cw5     eod_clk vss  10f
cw7     dis     vss  10f

* -----------------------------------------------------------------------------
* Core and end-of-discharge comparator
* -----------------------------------------------------------------------------
xcore   iref ena enb chg dis rst coarse_in vcap vhold nbias pbias vddl vdd vss  core
xeod    vcap vhold eod_clk clear dis eod ena nbias vdd vss  cmp_eod
cw3     vcap    vss  5f
cw4     vhold   vss  5f

.tran 100p {tend} 0 100p

.control
save v(clk) v(chg) v(dis) v(eod_clk) v(eod) v(vcap) v(vhold) v(rst)
+    v(start_evt) v(stop_evt) v(start_seen) v(stop_open)
+    v(xcore.xtvc_gchg) v(xcore.xtvc_gidl) v(xcore.xtvc_gdis) v(xcore.xtvc_gnds)
run

* window at the steering pair against the events
let tlook = tc - 1n
meas tran tstart when v(start_evt)=$&vmid rise=1 td=$&tlook
meas tran tstop  when v(stop_evt)=$&vmid rise=1 td=$&tlook
meas tran pin_on  when v(chg)=$&vmid rise=1 td=$&tlook
meas tran pin_off when v(chg)=$&vmid fall=1 td=$&tlook
meas tran gate_on  when v(start_seen)=$&vmid rise=1 td=$&tlook
meas tran gate_off when v(stop_open)=$&vmid fall=1 td=$&tlook
meas tran gopen  when v(xcore.xtvc_gchg)=$&vmid fall=1 td=$&tlook
meas tran iopen  when v(xcore.xtvc_gidl)=$&vmid rise=1 td=$&tlook
meas tran gclose when v(xcore.xtvc_gchg)=$&vmid rise=1 td=$&gopen
meas tran iclose when v(xcore.xtvc_gidl)=$&vmid fall=1 td=$&iopen
let event_ps       = 1e12 * (tstop - tstart)
let logic_skew_ps  = 1e12 * (pin_off - pin_on) - event_ps
let gate_skew_ps   = 1e12 * (gate_off - gate_on) - event_ps
let window_skew_ps = 1e12 * (gclose + iclose - gopen - iopen) / 2 - event_ps

* capacitor and hold node around the window
* The level before the window is read just ahead of start_seen, as the core
* windows deck reads its held rise from there.
let vdiff = v(vcap) - v(vhold)
let tbefore = gate_on - 0.2n
meas tran vbefore find vdiff at=$&tbefore
let reset_before_mv = 1e3 * vbefore
let topen = (gopen + iopen) / 2
meas tran vcopen find v(vcap) at=$&topen
meas tran vhopen find v(vhold) at=$&topen
let theld = tdreq - 0.2n
meas tran vcheld find v(vcap) at=$&theld
meas tran vhheld find v(vhold) at=$&theld
let reset_offset_mv = 1e3 * (vcopen - vhopen)
let charge_mv       = 1e3 * (vcheld - vcopen)

* rounding point: the sink's steering midpoint to the first latch edge
meas tran tsnkon  when v(xcore.xtvc_gdis)=$&vmid rise=1 td=$&tdreq
meas tran tsnkoff when v(xcore.xtvc_gnds)=$&vmid fall=1 td=$&tdreq
let tsink = (tsnkon + tsnkoff) / 2
meas tran tfirst  when v(eod_clk)=$&vmid rise=1 td=$&tdreq
let rounding_ns = 1e9 * (tfirst - tsink)

* discharge to the crossing, and the hold node's drift over it
meas tran tcross  when vdiff=0 fall=1 td=$&tsink
meas tran vhcross find v(vhold) at=$&tcross
let ramp_ns        = 1e9 * (tcross - tsink)
let vhold_drift_mv = 1e3 * (vhopen - vhcross)
* vcap above vhold from the core windows deck's read, 4 ns after the gate
* closes, to the sink's switching
let tpost = gate_off + 4n
meas tran vdpost find vdiff at=$&tpost
meas tran vdsink find vdiff at=$&tsink
let hold_shift_mv = 1e3 * (vdsink - vdpost)
let held_mv       = 1e3 * vdpost
let held_drift_mv  = 1e3 * (vhopen - vhheld)

print event_ps logic_skew_ps gate_skew_ps window_skew_ps reset_offset_mv reset_before_mv
print charge_mv held_mv
print rounding_ns ramp_ns vhold_drift_mv held_drift_mv hold_shift_mv
.endc

.end
