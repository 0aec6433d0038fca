Pyrtic hold and dump buffer loop gains on the core as drawn
* =============================================================================
* hold_loop.sp                  hold and dump buffer loop gains, every state
* =============================================================================
* Run through benches/hold_loop.py, which adds the sign-off header and a copy
* of the core (extracted, or the schematic with --schematic) named core_open,
* in which the gates of each buffer's feedback input device (both halves)
* are taken off the buffer's output onto the ports fbh (hold buffer) and fbd
* (dump buffer), and vdump is brought out. A series source between each
* output and its gates closes the loop in DC and injects the AC signal.

* -----------------------------------------------------------------------------
* Supplies, reference and static controls
* -----------------------------------------------------------------------------
vdd     vdd   0  {vdd}
vss     vss   0  0
vddl    vddl  0  {vdd}
vbench  vbn   0  {vdd}

* 5 uA from the kit PMOS mirror of every whole-circuit bench
iset    mdio  vss  5u
xmdio   mdio  mdio vbn vbn  sg13_lv_pmos w=4u l=2u
xmout   iref  mdio vbn vbn  sg13_lv_pmos w=4u l=2u

vena    ena    0  {vdd}
venb    enb    0  0
vchg    chg    0  0
vdis    dis    0  0
vrst    rst    0  0
vcoarse coarse 0  0
* cmp_eod waits for its clock, so its first stage alone loads vcap and vhold
veclk   eclk   0  0
veclr   eclr   0  0

* vcap held 160 mV above vhold while a current integrates; the resistor is
* opened when the reset closes, and vcap then hangs on vhold
vcapsrc vcapx  0  {0.5*vdd}
rcap    vcap   vcapx 1

* -----------------------------------------------------------------------------
* Core and end-of-discharge comparator, connected as the top level connects
* them, with the top level's route estimates on vcap and vhold
* -----------------------------------------------------------------------------
xcore   iref ena enb chg dis rst coarse vcap vhold nbias pbias vddl vdd vss
+       vdump fbh fbd  core_open
xeod    vcap vhold eclk eclr dis eod ena nbias vdd vss  cmp_eod
cw3     vcap  vss  5f
cw4     vhold vss  5f

* loop breaks: fbh = vhold + vinjh, fbd = vdump + vinjd
vinjh   fbh   vhold  dc 0 ac 0
vinjd   fbd   vdump  dc 0 ac 0

* KLU lands on a railed operating point at ss_cold, because the switched-off
* branches leave cascode sources floating. Sparse 1.3 converges.
.option sparse
.csparam vhigh={vdd}
.ac dec 40 1k 10g

* -----------------------------------------------------------------------------
* States, one AC run each: buffer (0 hold, 1 dump), coarse, chg, dis, rst.
* The hold buffer carries the integrator while the reset is closed, and no
* current otherwise; the dump buffer takes whatever the steering pairs leave
* off vcap: with chg low the charge current flows into vdump, with dis low
* the discharge current is drawn from it.
* -----------------------------------------------------------------------------
.control
save v(vhold) v(fbh) v(vdump) v(fbd)

* vcap 160 mV above vhold, from the idle operating point
op
let vc = v(vhold) + 0.16
alter vcapsrc dc = $&vc
echo "vhold_op $&v(vhold)"

setplot const
compose sbuf values 0 0 0 0 1 1 1 1 1 1 1 1
compose scrs values 0 0 1 1 0 0 0 0 1 1 1 1
compose schg values 0 0 0 0 0 1 0 1 0 1 0 1
compose sdis values 0 0 0 0 0 0 1 1 0 0 1 1
compose srst values 0 1 0 1 0 0 0 0 0 0 0 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let b = sbuf[$k]
  let cr = vhigh * scrs[$k]
  let ch = vhigh * schg[$k]
  let di = vhigh * sdis[$k]
  let rs = vhigh * srst[$k]
  let rc = 1 + 1e12 * srst[$k]
  let ah = 1 - b
  alter vcoarse dc = $&cr
  alter vchg dc = $&ch
  alter vdis dc = $&di
  alter vrst dc = $&rs
  alter rcap = $&rc
  alter @vinjh[acmag] = $&ah
  alter @vinjd[acmag] = $&b
  run
  if b = 0
    let loop = -v(vhold) / v(fbh)
  else
    let loop = -v(vdump) / v(fbd)
  end
  let mag = abs(loop)
  let phase = 180 + 180 / pi * cph(loop)
  meas ac ugf when mag=1 fall=1
  meas ac pm find phase at=ugf
  meas ac dcgain find mag at=1k
  echo "state $k $&pm $&ugf $&dcgain"
  setplot const
end
.endc

.end
