cmp_eod decision against the crossing's place before a latch edge
* =============================================================================
* eod_edge.sp                   cmp_eod effective lag and latch delay
* =============================================================================
* Each case discharges its own kit capacitor, the size of the core's, at
* the core's discharge slope through vhold, and crosses at its own time around the fourth latch
* edge. The flip between "above" and "below" decisions on that edge gives the
* decision's lag behind the crossing at the discharge slope, with the
* preamplifier's delay, the latch aperture, the kick and the offset in it.
* The sampling flop reads eod one clock after the edge, as ctrl does.

.param tclk=2.5n t0=1n vref={0.35*vdd} idis=4.5u slope={idis/1.02p} tref=18.5n
.csparam tclk={tclk} vmid={vdd/2} vref={vref}

.subckt edge_case vhold clk clear act en vdd vss params: dt=0
ibias   vdd   nb    5u
xbias   nb    nb    vss   vss  sg13_lv_nmos w=4u l=1u
xcint   vcap  vss   cap_cmim w=25.8u l=25.8u
isink   vcap  vss   {idis}
.ic v(vcap)={vref + slope * (tref + dt)}
xeod    vcap  vhold clk   clear act eod en nb vdd vss  cmp_eod
xsmp    eods  clk   eod   vdd   vdd vss  sg13g2_dfrbpq_1
cw      vcap  vss   5f
.ends edge_case

* -----------------------------------------------------------------------------
* Supplies, clock and controls
* -----------------------------------------------------------------------------
vdd     vdd   0  {vdd}
vss     vss   0  0
vbench  vbn   0  {vdd}
vbrst   brst  0  pwl(0 0 0.5n 0 0.6n {vdd})
vhold   vhold 0  {vref}

vck     ckin  0  pulse(0 {vdd} {t0} 50p 50p {tclk/2-50p} {tclk})
xbck    clk   ckin  vbn vss  sg13g2_buf_4
xckn    clkn  clk   vbn vss  sg13g2_inv_1

* clear, then act from the falling edge, as ctrl starts the discharge
vclr    clrn  0  pwl(0 {vdd} 6.5n {vdd} 6.6n 0 9n 0 9.1n {vdd})
vact    actn  0  pwl(0 {vdd} 9n {vdd} 9.1n 0)
xclrr   clrr  clrn  vbn vss  sg13g2_inv_1
xactr   actr  actn  vbn vss  sg13g2_inv_1
xclrf   clear clkn  clrr brst vbn vss  sg13g2_dfrbpq_1
xactf   act   clkn  actr brst vbn vss  sg13g2_dfrbpq_1
xgate   eod_clk clk act  vbn vss       sg13g2_lgcp_1
cwck    eod_clk vss 40f

* -----------------------------------------------------------------------------
* Cases, crossing 0.55 ns before to 0.35 ns after the reference edge
* -----------------------------------------------------------------------------
xe1   vhold eod_clk clear act vdd vdd vss  edge_case dt=-0.55n
xe2   vhold eod_clk clear act vdd vdd vss  edge_case dt=-0.50n
xe3   vhold eod_clk clear act vdd vdd vss  edge_case dt=-0.45n
xe4   vhold eod_clk clear act vdd vdd vss  edge_case dt=-0.40n
xe5   vhold eod_clk clear act vdd vdd vss  edge_case dt=-0.35n
xe6   vhold eod_clk clear act vdd vdd vss  edge_case dt=-0.30n
xe7   vhold eod_clk clear act vdd vdd vss  edge_case dt=-0.25n
xe8   vhold eod_clk clear act vdd vdd vss  edge_case dt=-0.20n
xe9   vhold eod_clk clear act vdd vdd vss  edge_case dt=-0.15n
xe10  vhold eod_clk clear act vdd vdd vss  edge_case dt=-0.10n
xe11  vhold eod_clk clear act vdd vdd vss  edge_case dt=-0.05n
xe12  vhold eod_clk clear act vdd vdd vss  edge_case dt=0
xe13  vhold eod_clk clear act vdd vdd vss  edge_case dt=0.05n
xe14  vhold eod_clk clear act vdd vdd vss  edge_case dt=0.10n
xe15  vhold eod_clk clear act vdd vdd vss  edge_case dt=0.15n
xe16  vhold eod_clk clear act vdd vdd vss  edge_case dt=0.20n
xe17  vhold eod_clk clear act vdd vdd vss  edge_case dt=0.25n
xe18  vhold eod_clk clear act vdd vdd vss  edge_case dt=0.35n

.tran 10p 26n 0 10p

.control
save v(eod_clk) v(clk) v(vhold)
+    v(xe1.vcap) v(xe2.vcap) v(xe3.vcap) v(xe4.vcap) v(xe5.vcap) v(xe6.vcap)
+    v(xe7.vcap) v(xe8.vcap) v(xe9.vcap) v(xe10.vcap) v(xe11.vcap) v(xe12.vcap)
+    v(xe13.vcap) v(xe14.vcap) v(xe15.vcap) v(xe16.vcap) v(xe17.vcap) v(xe18.vcap)
+    v(xe1.eod) v(xe2.eod) v(xe3.eod) v(xe4.eod) v(xe5.eod) v(xe6.eod)
+    v(xe7.eod) v(xe8.eod) v(xe9.eod) v(xe10.eod) v(xe11.eod) v(xe12.eod)
+    v(xe13.eod) v(xe14.eod) v(xe15.eod) v(xe16.eod) v(xe17.eod) v(xe18.eod)
run

* reference edge: the fourth gated edge; eod is read where ctrl samples it
meas tran tedge when v(eod_clk)=$&vmid rise=4
meas tran tprev when v(eod_clk)=$&vmid rise=3
let tread = tedge + tclk - 50p
let tslope0 = tedge - 3n
let tslope1 = tedge - 1n
meas tran vs0 find v(xe12.vcap) at=$&tslope0
meas tran vs1 find v(xe12.vcap) at=$&tslope1
let slope_mv_ns = 1e-6 * (vs0 - vs1) / 2n

* every case: crossing against the edge, the previous decision, this one,
* and the time from the edge to a "below" decision
foreach case 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let dv = v(xe{$case}.vcap) - v(vhold)
  meas tran tcross when dv=0 fall=1
  meas tran before find v(xe{$case}.eod) at=$&tedge
  meas tran after find v(xe{$case}.eod) at=$&tread
  let settle = 0
  if after < vmid
    meas tran tfall when v(xe{$case}.eod)=$&vmid fall=1 from=$&tedge
    let settle = 1e12 * (tfall - tedge)
  end
  let lead_ps = 1e12 * (tedge - tcross)
  echo "edge_case $case $&lead_ps $&before $&after $&settle"
end
let clock_ps = 1e12 * (tedge - tprev)
let level_v = vmid
print slope_mv_ns clock_ps level_v
.endc

.end
