Pyrtic held charge against the window length, extracted core
* =============================================================================
* core_windows.sp               held charge of short and long windows
* =============================================================================
* Ten windows in one run, each after its own reset: none, 0.1 to 0.7 ns for
* the steering pair's opening threshold, and 1, 1.5 and 3 ns for the
* injection. Every window is set at the inputs of ctrl's window gate, which
* drives chg.

.include benches/fixture.spice

.param ton=10n t0=306.6n tp=150n
.param l0=0 l1=0.1n l2=0.2n l3=0.3n l4=0.4n l5=0.5n l6=0.7n l7=1n l8=1.5n l9=3n
.param c1={t0+tp} c2={t0+2*tp} c3={t0+3*tp} c4={t0+4*tp} c5={t0+5*tp}
.param c6={t0+6*tp} c7={t0+7*tp} c8={t0+8*tp} c9={t0+9*tp} tend={t0+10*tp}
.csparam t0={t0} tp={tp} vmid={vdd/2}
.csparam l0={l0} l1={l1} l2={l2} l3={l3} l4={l4} l5={l5} l6={l6} l7={l7} l8={l8} l9={l9}

* -----------------------------------------------------------------------------
* Supplies and reference
* -----------------------------------------------------------------------------
vdd     vdd   0  {vdd}
vss     vss   0  0
vbench  vbn   0  {vdd}
vvddl   vddl  0  {vdd}
xiref   iref  vbn  vss  bench_iref

* -----------------------------------------------------------------------------
* Controls through kit inverters; the sources carry the inverse
* -----------------------------------------------------------------------------
* The first case has no window, so its start stays low.
ven     enn    0  pwl(0 {vdd} {ton} {vdd} {ton+100p} 0)
vstart  startn 0  pwl(0 {vdd}
+                     {c1} {vdd} {c1+100p} 0 {c1+l1+3n} 0 {c1+l1+3n+100p} {vdd}
+                     {c2} {vdd} {c2+100p} 0 {c2+l2+3n} 0 {c2+l2+3n+100p} {vdd}
+                     {c3} {vdd} {c3+100p} 0 {c3+l3+3n} 0 {c3+l3+3n+100p} {vdd}
+                     {c4} {vdd} {c4+100p} 0 {c4+l4+3n} 0 {c4+l4+3n+100p} {vdd}
+                     {c5} {vdd} {c5+100p} 0 {c5+l5+3n} 0 {c5+l5+3n+100p} {vdd}
+                     {c6} {vdd} {c6+100p} 0 {c6+l6+3n} 0 {c6+l6+3n+100p} {vdd}
+                     {c7} {vdd} {c7+100p} 0 {c7+l7+3n} 0 {c7+l7+3n+100p} {vdd}
+                     {c8} {vdd} {c8+100p} 0 {c8+l8+3n} 0 {c8+l8+3n+100p} {vdd}
+                     {c9} {vdd} {c9+100p} 0 {c9+l9+3n} 0 {c9+l9+3n+100p} {vdd})
vstop   stopn  0  pwl(0 0
+                     {c1+l1} 0 {c1+l1+100p} {vdd} {c1+l1+4n} {vdd} {c1+l1+4n+100p} 0
+                     {c2+l2} 0 {c2+l2+100p} {vdd} {c2+l2+4n} {vdd} {c2+l2+4n+100p} 0
+                     {c3+l3} 0 {c3+l3+100p} {vdd} {c3+l3+4n} {vdd} {c3+l3+4n+100p} 0
+                     {c4+l4} 0 {c4+l4+100p} {vdd} {c4+l4+4n} {vdd} {c4+l4+4n+100p} 0
+                     {c5+l5} 0 {c5+l5+100p} {vdd} {c5+l5+4n} {vdd} {c5+l5+4n+100p} 0
+                     {c6+l6} 0 {c6+l6+100p} {vdd} {c6+l6+4n} {vdd} {c6+l6+4n+100p} 0
+                     {c7+l7} 0 {c7+l7+100p} {vdd} {c7+l7+4n} {vdd} {c7+l7+4n+100p} 0
+                     {c8+l8} 0 {c8+l8+100p} {vdd} {c8+l8+4n} {vdd} {c8+l8+4n+100p} 0
+                     {c9+l9} 0 {c9+l9+100p} {vdd} {c9+l9+4n} {vdd} {c9+l9+4n+100p} 0)
* Reset released 6.6 ns before each window, as in the timing deck. The reset
* of a charged vcap kicks vhold by up to 80 mV, so each reset is held for
* over 130 ns while the hold buffer settles.
vrst    rstn   0  pwl(0 0 {t0-6.6n} 0 {t0-6.6n+100p} {vdd}
+                     {t0+l0+5n} {vdd} {t0+l0+5n+100p} 0 {c1-6.6n} 0 {c1-6.6n+100p} {vdd}
+                     {c1+l1+5n} {vdd} {c1+l1+5n+100p} 0 {c2-6.6n} 0 {c2-6.6n+100p} {vdd}
+                     {c2+l2+5n} {vdd} {c2+l2+5n+100p} 0 {c3-6.6n} 0 {c3-6.6n+100p} {vdd}
+                     {c3+l3+5n} {vdd} {c3+l3+5n+100p} 0 {c4-6.6n} 0 {c4-6.6n+100p} {vdd}
+                     {c4+l4+5n} {vdd} {c4+l4+5n+100p} 0 {c5-6.6n} 0 {c5-6.6n+100p} {vdd}
+                     {c5+l5+5n} {vdd} {c5+l5+5n+100p} 0 {c6-6.6n} 0 {c6-6.6n+100p} {vdd}
+                     {c6+l6+5n} {vdd} {c6+l6+5n+100p} 0 {c7-6.6n} 0 {c7-6.6n+100p} {vdd}
+                     {c7+l7+5n} {vdd} {c7+l7+5n+100p} 0 {c8-6.6n} 0 {c8-6.6n+100p} {vdd}
+                     {c8+l8+5n} {vdd} {c8+l8+5n+100p} 0 {c9-6.6n} 0 {c9-6.6n+100p} {vdd}
+                     {c9+l9+5n} {vdd} {c9+l9+5n+100p} 0)
vdis    disn   0  {vdd}
vcrs    crsn   0  {vdd}

xena    ena        enn    vdd  vss  sg13g2_inv_2
xenb    enb        ena    vdd  vss  sg13g2_inv_2
xrst    rst        rstn   vddl vss  sg13g2_inv_1
xdis    dis        disn   vddl vss  sg13g2_inv_1
xcrs    coarse_in  crsn   vddl vss  sg13g2_inv_1
xstart  start_seen startn vddl vss  sg13g2_inv_1
xstop   stop_open  stopn  vddl vss  sg13g2_inv_1
xwin    chg  start_seen vddl stop_open vddl vss  sg13g2_and3_1
* est. wire: chg from ctrl to the core
cwchg   chg   vss  10f

* -----------------------------------------------------------------------------
* Core and cmp_eod's inputs, as in the whole circuit
* -----------------------------------------------------------------------------
xcore   iref ena enb chg dis rst coarse_in vcap vhold nbias pbias vddl vdd vss  core
cwcap   vcap  vss  5f
cwhold  vhold vss  5f
xeod    vcap vhold vss vss vss eod ena nbias vdd vss  cmp_eod

.tran 20p {tend}

.control
save v(vcap) v(vhold) v(chg) v(start_seen) v(stop_open) v(rst)
+    v(xcore.xtvc_gchg) v(xcore.xtvc_gidl)
run

* held rise of each case, from before the window to 4 ns after its close
* The gate window runs from start_seen rising to stop_open falling. The
* steering pair's window is read only where both of its gates pass their
* midpoint, because a short window leaves the pair part way.
let vdiff = v(vcap) - v(vhold)
compose lens values $&l0 $&l1 $&l2 $&l3 $&l4 $&l5 $&l6 $&l7 $&l8 $&l9
let k = 0
while k < 10
  let len = lens[k]
  let tk = t0 + k * tp
  let tpre = tk - 0.2n
  let tpost = tk + len + 4n
  let tlook = tk - 1n
  let tlast = tk + len + 2.5n
  meas tran vpre  find vdiff at=$&tpre
  meas tran vpost find vdiff at=$&tpost
  meas tran gmin  min v(xcore.xtvc_gchg) from=$&tlook to=$&tlast
  meas tran imax  max v(xcore.xtvc_gidl) from=$&tlook to=$&tlast
  let gate_ns = 0
  let pair_ns = 0
  if len > 0
    meas tran tgon  when v(start_seen)=$&vmid rise=1 from=$&tlook to=$&tlast
    meas tran tgoff when v(stop_open)=$&vmid fall=1 from=$&tlook to=$&tlast
    let gate_ns = 1e9 * (tgoff - tgon)
  end
  if gmin < vmid and imax > vmid
    meas tran gopen  when v(xcore.xtvc_gchg)=$&vmid fall=1 from=$&tlook to=$&tlast
    meas tran iopen  when v(xcore.xtvc_gidl)=$&vmid rise=1 from=$&tlook to=$&tlast
    meas tran gclose when v(xcore.xtvc_gchg)=$&vmid rise=1 from=$&gopen to=$&tlast
    meas tran iclose when v(xcore.xtvc_gidl)=$&vmid fall=1 from=$&iopen to=$&tlast
    let pair_ns = 1e9 * (gclose + iclose - gopen - iopen) / 2
  end
  let rise_mv = 1e3 * (vpost - vpre)
  let len_ns = 1e9 * len
  echo "window_case $&len_ns $&gate_ns $&rise_mv $&pair_ns $&imax"
  let k = k + 1
end
.endc

.end
