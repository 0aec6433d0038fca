* =============================================================================
* delay.spice                     delay-mode conversion, whole circuit
* =============================================================================
* Shared by the delay benches. The deck that includes it sets tdelay, coarse,
* lsb, ten, tlaunch, the edge selection (fall1, fall2, swap) and stopfirst, which
* sends the stop edge tdelay ahead of the start.

* supplies; the bench's own drivers sit on separate rails
vdd    vdd   0 {vdd}
vss    vss   0 0
vdrv   vdrv  0 {vdrv}
vbench vbn   0 {vdd}
vdrvb  vdrvb 0 {vdrv}
vbrst  brst  0 pwl(0 0 0.5n 0 0.6n {vdd})

* host pins: delay mode, range from coarse
ven    enin  0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
vm1    mode1 0 {vdd}
vm0    mode0 0 {vdd}
vrng   range 0 {vdd*coarse}

* edges launched at ready, the second one 2.0 ns later
* A tlaunch above 0 holds them until that time, long after ready, to tell
* settling errors from steady-state ones.
vlate  lstep 0 pwl(0 0 {tlaunch+1n} 0 {tlaunch+1.1n} {vdd})
xarm   armr  ready brst vbn vss bench_latch
xlate  arml  lstep brst vbn vss bench_latch
xlaun  trig1 armr arml vbn vss  sg13g2_and2_1
* Both edges leave a kit and2_1 of their own, the second after the delay, so
* they reach the pins alike at every corner.
xd2    trig2d trig1 vss bench_delay td={tdelay}
xlau1  trig1b trig1 vbn vbn vss  sg13g2_and2_1
xlau2  trig2 trig2d vbn vbn vss  sg13g2_and2_1

* edge selection
* The first edge goes to the start input, vin2 when swap is set, or to the
* stop input when stopfirst is set. fall1 or fall2 inverts that input's drive,
* so it rests high and falls at its edge. The selection is exact arithmetic on
* the two triggers and adds no delay to either edge.
.param route = {swap + stopfirst - 2 * swap * stopfirst}
bsel1  drv1  0 v = {fall1} * v(vbn) + (1 - 2 * {fall1}) * ((1 - {route}) * v(trig1b) + {route} * v(trig2))
bsel2  drv2  0 v = {fall2} * v(vbn) + (1 - 2 * {fall2}) * ((1 - {route}) * v(trig2) + {route} * v(trig1b))
xe1    vin1 drv1 vdrvb vss bench_edge
xe2    vin2 drv2 vdrvb vss bench_edge

xtb    cnt done ovr ready vin1 vin2 enin mode1 mode0 range vdd vdrv vbn vss bench_dut
+      fall1={fall1} fall2={fall2} swap={swap}

* The run stops where done falls, so a full-scale count still ends in time.
.param tsim='tlaunch > 0 ? tlaunch + 230n : 340n'
* At ss_cold a 25 ps step moved delay_2ns's analog code by 0.05 LSB from
* this 50 ps one, and 100 ps by 0.39 LSB, on the circuit of revision a06e8d8;
* on that of revision fa5d770, 100 ps moved it by +0.12 LSB.
.param tmax=50p
.csparam tsim={tsim}
.tran {tmax} {tsim} 0 {tmax}
.save v(cnt) v(done) v(ovr) v(ready) v(vin1) v(vin2) v(xtb.en) v(xtb.clk)
+     v(xtb.xdut.vcap) v(xtb.xdut.vhold) v(xtb.xdut.rst) v(xtb.xdut.eod) v(xtb.xdut.eod_clk)
+     v(xtb.xdut.start_evt) v(xtb.xdut.stop_evt) v(xtb.xdut.xcore.xtvc_gchg) v(xtb.xdut.xcore.xtvc_gidl)
+     v(xtb.xdut.xcore.xtvc_gdis) v(xtb.xdut.xcore.xtvc_gnds)

.control
* A resume after the end of the transient would start it again, so each
* stage resumes only from a stop.
stop when v(done) > $&vmid
run
if time[length(time) - 1] < tsim - 1n
  delete all
  stop when v(done) < $&vmid
  resume
end
meas tran ten50  when v(xtb.en)=vmid rise=1
meas tran tready when v(ready)=vmid rise=1
meas tran code   find v(cnt) when v(done)=vmid fall=1
meas tran vovr   find v(ovr) when v(done)=vmid fall=1
meas tran vpk    max v(xtb.xdut.vcap)

* the start and stop edges at the pins, as the selection sets them
if swap > 0.5
  let startfall = fall2
  let stopfall  = fall1
else
  let startfall = fall1
  let stopfall  = fall2
end
if swap > 0.5
  if startfall > 0.5
    meas tran t1 when v(vin2)=vmid fall=1
  else
    meas tran t1 when v(vin2)=vmid rise=1
  end
  if stopfall > 0.5
    meas tran t2 when v(vin1)=vmid fall=1
  else
    meas tran t2 when v(vin1)=vmid rise=1
  end
else
  if startfall > 0.5
    meas tran t1 when v(vin1)=vmid fall=1
  else
    meas tran t1 when v(vin1)=vmid rise=1
  end
  if stopfall > 0.5
    meas tran t2 when v(vin2)=vmid fall=1
  else
    meas tran t2 when v(vin2)=vmid rise=1
  end
end
meas tran tstart when v(xtb.xdut.start_evt)=vmid rise=1 td=$&tready
meas tran tstop  when v(xtb.xdut.stop_evt)=vmid rise=1 td=$&tready
meas tran gopen  when v(xtb.xdut.xcore.xtvc_gchg)=vmid fall=1 td=$&tready
meas tran iopen  when v(xtb.xdut.xcore.xtvc_gidl)=vmid rise=1 td=$&tready
meas tran gclose when v(xtb.xdut.xcore.xtvc_gchg)=vmid rise=1 td=$&gopen
meas tran iclose when v(xtb.xdut.xcore.xtvc_gidl)=vmid fall=1 td=$&iopen
let count     = floor(code + 0.5)
let ovr_flag = 0
if vovr > vmid
  let ovr_flag = 1
end
* The true time is the interval at the pins, as in the pulse and rise
* benches. A falling pin edge leaves the bench buffer about 40 ps sooner than
* a rising one, so tdelay alone would misstate a falling-to-rising delay.
let error_lsb = count - (t2 - t1) / lsb
let wake_ns   = 1e9 * (tready - ten50)
let skew_ps   = 1e12 * (t2 - t1 - tdelay)
let vpeak_mv  = 1000 * vpk
* the current changes sides midway between the two gate edges of the pair
let window_skew_ps = 1e12 * ((gclose + iclose - gopen - iopen) / 2 - (tstop - tstart))

* hold node from the reset's release to the last decision
meas tran trel   when v(xtb.xdut.rst)=vmid fall=last to=$&gopen
meas tran vhrel  find v(xtb.xdut.vhold) at=$&trel
let topen = (gopen + iopen) / 2
meas tran vcopen find v(xtb.xdut.vcap) at=$&topen
meas tran vhopen find v(xtb.xdut.vhold) at=$&topen
meas tran teod   when v(xtb.xdut.eod)=vmid fall=1 td=$&topen
let reset_offset_mv = 1000 * (vcopen - vhopen)
let vhold_drift_mv = 0
let tnext = topen
let edges = 0
while edges < 64
  meas tran tedge when v(xtb.clk)=vmid rise=1 td=$&tnext
  if tedge > teod
    break
  end
  meas tran vhedge find v(xtb.xdut.vhold) at=$&tedge
  if abs(vhedge - vhrel) > vhold_drift_mv / 1000
    let vhold_drift_mv = 1000 * abs(vhedge - vhrel)
  end
  let tnext = tedge + 0.1n
  let edges = edges + 1
end

* rounding point: the sink's steering midpoint to the first decision
* The first gated clock edge of the discharge is counted even when it comes
* before the sink switches, so the interval can be negative.
meas tran tsnkon  when v(xtb.xdut.xcore.xtvc_gdis)=vmid rise=1 td=$&topen
meas tran tsnkoff when v(xtb.xdut.xcore.xtvc_gnds)=vmid fall=1 td=$&topen
let tsink = (tsnkon + tsnkoff) / 2
meas tran tfirst  when v(xtb.xdut.eod_clk)=vmid rise=1 td=$&topen
let rounding_ns = 1e9 * (tfirst - tsink)

* error terms in LSB of the count; together they make up code_analog - true
let vdiff = v(xtb.xdut.vcap) - v(xtb.xdut.vhold)
meas tran tcross  when vdiff=0 fall=1 td=$&tsink
meas tran vhcross find v(xtb.xdut.vhold) at=$&tcross
meas tran tclk    trig v(xtb.clk) val=vmid rise=1 td=$&tsink targ v(xtb.clk) val=vmid rise=2 td=$&tsink
let tslope0 = tsink + 2n
let tslope1 = tcross - 1n
meas tran vslope0 find v(xtb.xdut.vcap) at=$&tslope0
meas tran vslope1 find v(xtb.xdut.vcap) at=$&tslope1
let slope = (vslope0 - vslope1) / (tslope1 - tslope0)
let code_analog  = (tcross - tfirst) / tclk + 0.5
let ramp_lsb     = (tcross - tsink) / tclk - tdelay / lsb
let window_lsb   = 1e-12 * window_skew_ps / lsb
let reset_lsb    = (vcopen - vhopen) / slope / tclk
let drift_lsb    = (vhopen - vhcross) / slope / tclk
let pin_lsb      = (t2 - t1 - tdelay) / lsb
let compare_lsb  = (tstop - tstart - (t2 - t1)) / lsb
let residual_lsb = ramp_lsb - pin_lsb - window_lsb - compare_lsb - reset_lsb - drift_lsb
let rounding_lsb = (tclk / 2 - (tfirst - tsink)) / tclk
* the decision adds its lag and kick to the quantisation
let quantised_lsb = count - code_analog
let slope_mv_ns  = 1e-6 * slope

if abs(error_lsb) > 2
  let wake_ns = 1000
end
print count ovr_flag skew_ps vpeak_mv window_skew_ps
print reset_offset_mv vhold_drift_mv rounding_ns
print code_analog ramp_lsb pin_lsb window_lsb compare_lsb reset_lsb drift_lsb residual_lsb rounding_lsb quantised_lsb slope_mv_ns
print error_lsb wake_ns
.endc
