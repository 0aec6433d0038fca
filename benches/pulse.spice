* =============================================================================
* pulse.spice                    pulse-mode conversion, whole circuit
* =============================================================================
* Shared by the pulse benches. The deck that includes it sets twidth, coarse,
* lsb, ten and tlaunch, and drives vin1 from the launch trigger ptrig.

* supplies; the bench's own drivers sit on separate rails
vdd    vdd   0 {vdd}
vss    vss   0 0
vdrv   vdrv  0 {vdrv}
vbench vbn   0 {vdd}
vdrvb  vdrvb 0 {vdrv}
vbrst  brst  0 pwl(0 0 0.5n 0 0.6n {vdd})

* host pins: pulse mode, range from coarse
ven    enin  0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
vm1    mode1 0 {vdd}
vm0    mode0 0 0
vrng   range 0 {vdd*coarse}

* pulse launched at ready
* A tlaunch above 0 holds it until that time, long after ready, to tell
* settling errors from steady-state ones.
vlate  lstep 0 pwl(0 0 {tlaunch+1n} 0 {tlaunch+1.1n} {vdd})
xarm   armr  ready brst vbn vss bench_latch
xlate  arml  lstep brst vbn vss bench_latch
xlaun  trig1 armr arml vbn vss  sg13g2_and2_1
xd2    trig2 trig1 vss bench_delay td={twidth}
xgate  ptrig trig2 trig1 vbn vss  sg13g2_nor2b_1

* The idle input is held low through 1 kOhm, as a driven pin is. A 0 V
* source on it stopped pulse_20ns at ff_hot with 'timestep too small' at a
* clock edge on the extracted core.
rvin2  vin2  0 1k

xtb    cnt done ovr ready vin1 vin2 enin mode1 mode0 range vdd vdrv vbn vss bench_dut

.param tsim='tlaunch > 0 ? tlaunch + 100n : 215n'
.csparam tsim={tsim}
* At ss_cold a 25 ps step moved delay_2ns's analog code by 0.05 LSB from
* this 50 ps one, and 100 ps by 0.39 LSB, on the circuit of revision a06e8d8;
* on that of revision fa5d770, 100 ps moved it by +0.12 LSB.
.param tmax=50p
.tran {tmax} {tsim} 0 {tmax}
.save v(cnt) v(done) v(ovr) v(ready) v(vin1) v(xtb.clk)
+     v(xtb.xdut.vcap) v(xtb.xdut.vhold) v(xtb.xdut.rst) v(xtb.xdut.eod) v(xtb.xdut.eod_clk)
+     v(xtb.xdut.start_evt) v(xtb.xdut.stop_evt) v(xtb.xdut.xcore.xtvc_gchg) v(xtb.xdut.xcore.xtvc_gidl)
+     v(xtb.xdut.xcore.xtvc_gdis) v(xtb.xdut.xcore.xtvc_gnds)

.control
* The run stops where done falls, as in the delay benches; every figure is
* read before that. A resume after the end of the transient would start it
* again, so each stage resumes only from a stop.
stop when v(done) > $&vmid
run
if time[length(time) - 1] < tsim - 1n
  delete all
  stop when v(done) < $&vmid
  resume
end
meas tran code find v(cnt) when v(done)=vmid fall=1
meas tran vovr find v(ovr) when v(done)=vmid fall=1
meas tran width trig v(vin1) val=vref rise=1 targ v(vin1) val=vref fall=1
let count     = floor(code + 0.5)
let ovr_flag = 0
if vovr > vmid
  let ovr_flag = 1
end
let width_ns  = 1e9 * width
let error_lsb = count - width / lsb

* window at the steering pair against the comparator outputs
meas tran tready when v(ready)=vmid rise=1
meas tran tstart when v(xtb.xdut.start_evt)=vmid rise=1 td=$&tready
meas tran tstop  when v(xtb.xdut.stop_evt)=vmid rise=1 td=$&tready
meas tran gopen  when v(xtb.xdut.xcore.xtvc_gchg)=vmid fall=1 td=$&tready
meas tran iopen  when v(xtb.xdut.xcore.xtvc_gidl)=vmid rise=1 td=$&tready
meas tran gclose when v(xtb.xdut.xcore.xtvc_gchg)=vmid rise=1 td=$&gopen
meas tran iclose when v(xtb.xdut.xcore.xtvc_gidl)=vmid fall=1 td=$&iopen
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
let ramp_lsb     = (tcross - tsink) / tclk - width / lsb
let window_lsb   = 1e-12 * window_skew_ps / lsb
let reset_lsb    = (vcopen - vhopen) / slope / tclk
let drift_lsb    = (vhopen - vhcross) / slope / tclk
let compare_lsb  = (tstop - tstart - width) / lsb
let residual_lsb = ramp_lsb - window_lsb - compare_lsb - reset_lsb - drift_lsb
let rounding_lsb = (tclk / 2 - (tfirst - tsink)) / tclk
* the decision adds its lag and kick to the quantisation
let quantised_lsb = count - code_analog
let slope_mv_ns  = 1e-6 * slope

print count ovr_flag width_ns window_skew_ps
print reset_offset_mv vhold_drift_mv rounding_ns
print code_analog ramp_lsb window_lsb compare_lsb reset_lsb drift_lsb residual_lsb rounding_lsb quantised_lsb slope_mv_ns
print error_lsb
.endc
