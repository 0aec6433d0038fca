cmp_eod kick, lag, offset and decision delay
* =============================================================================
* cmp_eod.sp                    end-of-discharge comparator bench
* =============================================================================

.param tclk=2.5n t0=1n
.param ton=10n trst={ton+100n} tc={trst+5n} twin=2n kdis=49
.param tdreq={t0+kdis*tclk+0.5n} tend=172n
.param vref={0.35*vdd} ramp=0.16e6
.csparam tclk={tclk} t0={t0} vmid={vdd/2} ramp={ramp} tc={tc}

* -----------------------------------------------------------------------------
* Supplies, clock and reference
* -----------------------------------------------------------------------------
vdd     vdd   0  {vdd}
vss     vss   0  0
vbench  vbn   0  {vdd}
vvddl   vddl  0  {vdd}
* cmp_eod on a supply of its own, to read its current
vdde    vdde  0  {vdd}
* bench flops start cleared
vbrst   brst  0  pwl(0 0 0.5n 0 0.6n {vdd})

vck     ckin  0  pulse(0 {vdd} {t0} 50p 50p {tclk/2-50p} {tclk})
xbck    clk   ckin  vbn vss  sg13g2_buf_4
xckn    clkn  clk   vddl vss sg13g2_inv_1

* bench PMOS mirror from an ideal 5 uA; its output collapses if iref opens
iset    mdio  vss  5u
xmdio   mdio  mdio vbn vbn  sg13_lv_pmos w=4u l=2u
xmout   iref  mdio vbn vbn  sg13_lv_pmos w=4u l=2u

* =============================================================================
* Section 1: discharge ramp from the core
* =============================================================================
* Controls through kit inverters; the sources carry the inverse. dis and
* clear come from falling-edge flops and the latch clock from a kit clock
* gate, as in ctrl.
ven     enn   0  pwl(0 {vdd} {ton} {vdd} {ton+100p} 0)
vrst    rstn  0  pwl(0 0 {trst} 0 {trst+100p} {vdd})
vchg    chgn  0  pwl(0 {vdd} {tc} {vdd} {tc+100p} 0 {tc+twin} 0 {tc+twin+100p} {vdd})
vdisr   disrn 0  pwl(0 {vdd} {tdreq} {vdd} {tdreq+100p} 0)
vclrr   clrrn 0  pwl(0 {vdd} {tdreq-tclk} {vdd} {tdreq-tclk+100p} 0 {tdreq} 0
+                    {tdreq+100p} {vdd})

xena    ena   enn   vdd vss  sg13g2_inv_2
xenb    enb   ena   vdd vss  sg13g2_inv_2
xrst    rst   rstn  vddl vss sg13g2_inv_1
xchg    chg   chgn  vddl vss sg13g2_inv_1
xdisr   disr  disrn vddl vss sg13g2_inv_1
xclrr   clrr  clrrn vddl vss sg13g2_inv_1
xdisf   dis   clkn  disr brst vddl vss  sg13g2_dfrbpq_1
xclrf   clear clkn  clrr brst vddl vss  sg13g2_dfrbpq_1
xgate   eod_clk clk dis  vddl vss       sg13g2_lgcp_1

xcore   iref ena enb chg dis rst vss vcap vhold nbias pbias vddl vdd vss  core
* zero-volt probe: the charge cmp_eod takes from vcap over a whole cycle
vqc     vcap  vcapi  0
xeod    vcapi vhold eod_clk clear dis eod ena nbias vdde vss  cmp_eod
* ctrl's sampling flop
xsmp    eods  clk   eod  vddl vddl vss  sg13g2_dfrbpq_1

* estimated wire loads, as at the top level
cw1     vcap    vss  5f
cw2     vhold   vss  5f
cw3     eod_clk vss  10f
cw4     dis     vss  10f

* =============================================================================
* Section 2: held inputs from bench sources
* =============================================================================
* Two first decisions right after the enable (6 mV below, then 6 mV above),
* then alternating inputs of 1, 3 and 10 mV, then a slow fall through
* vhold2 at 0.4 mV a clock for the offset.
vhin    vhold2 0 {vref}
vcin    vcap2  0 pwl(0 {vref-0.006} 19n {vref-0.006} 19.1n {vref+0.006}
+                    29.1n {vref+0.006} 29.2n {vref+0.010}
+                    31.6n {vref+0.010} 31.7n {vref-0.001}
+                    34.1n {vref-0.001} 34.2n {vref+0.001}
+                    36.6n {vref+0.001} 36.7n {vref-0.003}
+                    39.1n {vref-0.003} 39.2n {vref+0.003}
+                    41.6n {vref+0.003} 41.7n {vref-0.010}
+                    44.1n {vref-0.010} 44.2n {vref+0.010}
+                    46.6n {vref+0.010} 46.7n {vref+0.008}
+                    49n {vref+0.008} 149n {vref-0.008})

* bias from an ideal 5 uA into a copy of the nbias diode
ibias2  vdd   nbias2 5u
xbias2  nbias2 nbias2 vss vss  sg13_lv_nmos w=4u l=1u

* en2 is high from the start, so the first stage has settled
ven2    en2n  0  0
vact2   act2n 0  pwl(0 {vdd} 9n {vdd} 9.1n 0 16.5n 0 16.6n {vdd} 24n {vdd} 24.1n 0)
vclr2   clr2n 0  pwl(0 {vdd} 6.5n {vdd} 6.6n 0 9n 0 9.1n {vdd} 21.5n {vdd} 21.6n 0
+                    24n 0 24.1n {vdd})
xen2    en2    en2n   vdd vss  sg13g2_inv_1
xactr2  actr2  act2n  vdd vss  sg13g2_inv_1
xclrr2  clrr2  clr2n  vdd vss  sg13g2_inv_1
xactf2  act2   clkn   actr2 brst vdd vss  sg13g2_dfrbpq_1
xclrf2  clear2 clkn   clrr2 brst vdd vss  sg13g2_dfrbpq_1
xgate2  eod_clk2 clk  act2  vdd vss       sg13g2_lgcp_1

xeod2   vcap2 vhold2 eod_clk2 clear2 act2 eod2 en2 nbias2 vdd vss  cmp_eod
xsmp2   eods2 clk   eod2  vdd vdd vss  sg13g2_dfrbpq_1
cw5     eod_clk2 vss  10f
cw6     act2     vss  10f

.tran 10p {tend} 0 20p

.control
save v(clk) v(dis) v(clear) v(eod_clk) v(eod) v(vcap) v(vhold) i(vdde)
+    v(xeod.p1a) v(xeod.p1b) v(xeod.p2a) v(xeod.p2b) v(xeod.o1) v(xeod.o2)
+    v(act2) v(eod_clk2) v(eod2) v(vcap2) v(vhold2) i(vcin) i(vhin)
+    v(xeod2.p1a) v(xeod2.p1b) v(xeod2.p2a) v(xeod2.p2b) i(vqc)
run

* -----------------------------------------------------------------------------
* Section 1: lag, kick and current
* -----------------------------------------------------------------------------
let vdiff = v(vcap) - v(vhold)
let pdiff = v(xeod.p2a) - v(xeod.p2b)
meas tran tdis when v(dis)=$&vmid rise=1
let tlook = tdis + 1n
meas tran tcross when vdiff=0 fall=1 from=$&tlook

* Kick at each latch edge of the discharge: the deviation of each input
* from a line through its values 0.4 and 0.1 ns before the edge, read 0.1,
* 0.2 and 0.3 ns after it
let kick_mv = 0
let kick_vcap_mv = 0
let kick_vhold_mv = 0
let k = 0
let tstop = tcross + 2 * tclk
let tnext = tdis + 0.5n
let tsettle = tdis + 2n
let sprev = 1
let tprev = 0
let tzero = 0
while tnext < tstop
  meas tran te when v(eod_clk)=$&vmid rise=1 from=$&tnext
  meas tran sx find pdiff at=$&te
  if te > tsettle
    if tzero eq 0
      if sx <= 0
        let tzero = tprev + (te - tprev) * sprev / (sprev - sx)
      end
    end
  end
  let sprev = sx
  let tprev = te
  let ta = te - 0.4n
  let tb = te - 0.1n
  meas tran da find vdiff at=$&ta
  meas tran db find vdiff at=$&tb
  meas tran ca find v(vcap) at=$&ta
  meas tran cb find v(vcap) at=$&tb
  meas tran ha find v(vhold) at=$&ta
  meas tran hb find v(vhold) at=$&tb
  let step = 0.1n
  while step < 0.35n
    let tx = te + step
    meas tran dx find vdiff at=$&tx
    meas tran cx find v(vcap) at=$&tx
    meas tran hx find v(vhold) at=$&tx
    let scale = (step + 0.1n) / 0.3n
    let dev = 1e3 * (dx - db - (db - da) * scale)
    if abs(dev) > abs(kick_mv)
      let kick_mv = dev
    end
    let dev = 1e3 * (cx - cb - (cb - ca) * scale)
    if abs(dev) > abs(kick_vcap_mv)
      let kick_vcap_mv = dev
    end
    let dev = 1e3 * (hx - hb - (hb - ha) * scale)
    if abs(dev) > abs(kick_vhold_mv)
      let kick_vhold_mv = dev
    end
    let step = step + 0.1n
  end
  let k = k + 1
  let tnext = te + 0.5n
end
let edges = k

* Lag: the latch sees the preamplifier only at its edges, so the output is
* sampled there, its zero crossing interpolated between the two edges that
* bracket it, and the crossing of vcap and vhold subtracted. The residue of
* the latch's own kick at each edge is included.
let lag_ns = 1e9 * (tzero - tcross)
if tzero eq 0
  let lag_ns = 1000
end

* the edge that first decides "below" must follow the crossing by more than
* the lag and by less than the lag plus one clock
meas tran teod when v(eod)=$&vmid fall=1 from=$&tdis
let tback = teod - tclk
meas tran tdec when v(eod_clk)=$&vmid rise=1 from=$&tback
let decide_after_cross_ns = 1e9 * (tdec - tcross)

let ton_d = tdis + 2n
meas tran ion avg i(vdde) from=$&ton_d to=tcross
let toff_a = tdis - 8n
let toff_b = tdis - 1n
meas tran iidle avg i(vdde) from=$&toff_a to=$&toff_b
meas tran ioff avg i(vdde) from=6n to=9.5n
let tqa = tc - 1n
meas tran qin integ i(vqc) from=$&tqa to=tcross
let input_charge_mv = -1e3 * qin / 1p
let preamp_ua = -1e6 * ion
let idle_ua = -1e6 * iidle
let off_na = -1e9 * ioff

* -----------------------------------------------------------------------------
* Section 2: first decisions, enable step, delay and offset
* -----------------------------------------------------------------------------
* eod2 read 0.1 ns before the edge that follows each first decision
let first_ok = 0
meas tran eodlo find v(eod2) at=13.4n
meas tran eodhi find v(eod2) at=28.4n
if eodlo < vmid
  if eodhi > vmid
    let first_ok = 1
  end
end

* charge that vcap2 gives the inputs from the enable to the first decision
meas tran qcap integ i(vcin) from=9.5n to=10.9n
let enable_step_mv = 1e3 * qcap / 1p

* decision delay from the latch clock to eod, edges 13 to 18
let delay_1mv_ps = 0
let delay_3mv_ps = 0
let delay_10mv_ps = 0
let k = 13
while k <= 18
  let tnext = t0 + k * tclk - 0.3n
  meas tran te when v(eod_clk2)=$&vmid rise=1 from=$&tnext
  let d = 0
  if k - 2 * floor(k / 2) > 0.5
    meas tran tx when v(eod2)=$&vmid fall=1 from=$&te
  else
    meas tran tx when v(eod2)=$&vmid rise=1 from=$&te
  end
  let d = 1e12 * (tx - te)
  if k < 14.5
    if d > delay_1mv_ps
      let delay_1mv_ps = d
    end
  end
  if k > 14.5
    if k < 16.5
      if d > delay_3mv_ps
        let delay_3mv_ps = d
      end
    end
  end
  if k > 16.5
    if d > delay_10mv_ps
      let delay_10mv_ps = d
    end
  end
  let k = k + 1
end

* offset: the first "below" decision on the slow fall, half a step above
meas tran tfall when v(eod2)=$&vmid fall=1 from=49n
let kedge = floor((tfall - t0 - 0.1n) / tclk)
let tedge = t0 + kedge * tclk - 0.3n
meas tran te when v(eod_clk2)=$&vmid rise=1 from=$&tedge
let vin2 = v(vcap2) - v(vhold2)
meas tran vat find vin2 at=$&te
let offset_mv = 1e3 * (vat + ramp * tclk / 2)

print lag_ns kick_mv kick_vcap_mv kick_vhold_mv edges decide_after_cross_ns
print input_charge_mv preamp_ua idle_ua off_na
print first_ok enable_step_mv delay_1mv_ps delay_3mv_ps delay_10mv_ps offset_mv
.endc
.end
