cmp_eod decision against the crossing's place before a latch edge
* =============================================================================
* eod_edge.sp                   cmp_eod effective lag and latch delay
* =============================================================================
* Each case discharges its own kit capacitor, the size of the core's, at
* about the core's discharge slope, and crosses vhold at its own time around
* the latch edge nearest tref. The sink starts 2 ns before tref, so the
* capacitor's spread over the corners moves the crossings by 0.2 ns at most.
* The flip between "above" and "below" decisions on that edge gives the
* decision's lag behind the crossing at the discharge slope, with the
* preamplifier's delay, the latch aperture, the kick and the offset in it.
* The sampling flop reads eod one clock after the edge, as ctrl does.

.param tclk=2.5n t0=1n vref={0.35*vdd} idis=4.5u slope={idis/1.02p} tref=18.5n
.param tstart={tref-2n}
.csparam tclk={tclk} vmid={vdd/2} vref={vref} tstart={tstart} tlook={tref-1.2n}

.subckt edge_case vhold clk clear act en vdd vss params: dt=0
* each case has its own clock gate and load, as cmp_eod has in ctrl
xgate   eod_clk clk act vdd vss  sg13g2_lgcp_1
cwck    eod_clk vss 10f
ibias   vdd   nb    5u
xbias   nb    nb    vss   vss  sg13_lv_nmos w=4u l=1u
xcint   vcap  vss   cap_cmim w=25.8u l=25.8u
isink   vcap  vss   pwl(0 0 {tstart} 0 {tstart+20p} {idis})
.ic v(vcap)={vref + slope * (tref - tstart + dt)}
xeod    vcap  vhold eod_clk clear act eod en nb vdd vss  cmp_eod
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

* clear, then act from the rising edge, as ctrl starts the discharge
vclr    clrn  0  pwl(0 {vdd} 6.5n {vdd} 6.6n 0 9n 0 9.1n {vdd})
vact    actn  0  pwl(0 {vdd} 9n {vdd} 9.1n 0)
xclrr   clrr  clrn  vbn vss  sg13g2_inv_1
xactr   actr  actn  vbn vss  sg13g2_inv_1
xclrf   clear clk   clrr brst vbn vss  sg13g2_dfrbpq_1
xactf   act   clk   actr brst vbn vss  sg13g2_dfrbpq_1

* -----------------------------------------------------------------------------
* Cases, crossing 0.5 ns before to 0.88 ns after the reference edge
* -----------------------------------------------------------------------------
xe1   vhold clk     clear act vdd vdd vss  edge_case dt=-0.50n
xe2   vhold clk     clear act vdd vdd vss  edge_case dt=-0.44n
xe3   vhold clk     clear act vdd vdd vss  edge_case dt=-0.38n
xe4   vhold clk     clear act vdd vdd vss  edge_case dt=-0.32n
xe5   vhold clk     clear act vdd vdd vss  edge_case dt=-0.26n
xe6   vhold clk     clear act vdd vdd vss  edge_case dt=-0.20n
xe7   vhold clk     clear act vdd vdd vss  edge_case dt=-0.14n
xe8   vhold clk     clear act vdd vdd vss  edge_case dt=-0.08n
xe9   vhold clk     clear act vdd vdd vss  edge_case dt=-0.02n
xe10  vhold clk     clear act vdd vdd vss  edge_case dt=0.04n
xe11  vhold clk     clear act vdd vdd vss  edge_case dt=0.10n
xe12  vhold clk     clear act vdd vdd vss  edge_case dt=0.16n
xe13  vhold clk     clear act vdd vdd vss  edge_case dt=0.22n
xe14  vhold clk     clear act vdd vdd vss  edge_case dt=0.28n
xe15  vhold clk     clear act vdd vdd vss  edge_case dt=0.34n
xe16  vhold clk     clear act vdd vdd vss  edge_case dt=0.40n
xe17  vhold clk     clear act vdd vdd vss  edge_case dt=0.46n
xe18  vhold clk     clear act vdd vdd vss  edge_case dt=0.52n
xe19  vhold clk     clear act vdd vdd vss  edge_case dt=0.58n
xe20  vhold clk     clear act vdd vdd vss  edge_case dt=0.64n
xe21  vhold clk     clear act vdd vdd vss  edge_case dt=0.70n
xe22  vhold clk     clear act vdd vdd vss  edge_case dt=0.76n
xe23  vhold clk     clear act vdd vdd vss  edge_case dt=0.82n
xe24  vhold clk     clear act vdd vdd vss  edge_case dt=0.88n

.tran 10p 26n 0 10p

.control
save v(xe1.eod_clk) v(clk) v(vhold)
+    v(xe1.vcap) v(xe2.vcap) v(xe3.vcap) v(xe4.vcap) v(xe5.vcap) v(xe6.vcap)
+    v(xe7.vcap) v(xe8.vcap) v(xe9.vcap) v(xe10.vcap) v(xe11.vcap) v(xe12.vcap)
+    v(xe13.vcap) v(xe14.vcap) v(xe15.vcap) v(xe16.vcap) v(xe17.vcap) v(xe18.vcap)
+    v(xe19.vcap) v(xe20.vcap) v(xe21.vcap) v(xe22.vcap) v(xe23.vcap) v(xe24.vcap)
+    v(xe1.eod) v(xe2.eod) v(xe3.eod) v(xe4.eod) v(xe5.eod) v(xe6.eod)
+    v(xe7.eod) v(xe8.eod) v(xe9.eod) v(xe10.eod) v(xe11.eod) v(xe12.eod)
+    v(xe13.eod) v(xe14.eod) v(xe15.eod) v(xe16.eod) v(xe17.eod) v(xe18.eod)
+    v(xe19.eod) v(xe20.eod) v(xe21.eod) v(xe22.eod) v(xe23.eod) v(xe24.eod)
run

* reference edge: the gated edge nearest tref; eod is read where ctrl samples it
meas tran tedge when v(xe1.eod_clk)=$&vmid rise=1 from=$&tlook
let tread = tedge + tclk - 50p
let tslope0 = tstart + 0.5n
let tslope1 = tstart + 1.5n
meas tran vs0 find v(xe12.vcap) at=$&tslope0
meas tran vs1 find v(xe12.vcap) at=$&tslope1
let slope_mv_ns = 1e-6 * (vs0 - vs1) / 1n

* every case: crossing against the edge, the previous decision, this one,
* and the time from the edge to a "below" decision
foreach case 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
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
let level_v = vmid
print slope_mv_ns level_v
.endc

.end
