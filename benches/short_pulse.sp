Start and stop comparators on short fine-range pulses
* =============================================================================
* short_pulse.sp                  pulse-mode event capture on short pulses
* =============================================================================
* Every width has its own input matrix, comparator pair and copy of ctrl's
* event flops, so the widths run side by side in one transient.

.param t0=3n
.csparam vmid={vdd/2} vref={vdrv/2} vsup={vdd} lsb=156.25p t0={t0}

* -----------------------------------------------------------------------------
* One pulse-mode channel
* -----------------------------------------------------------------------------
* The pulse reaches vin1 through a kit buffer on the driver rail and 1 kOhm, as
* in the whole-circuit benches. The matrix selects mode 10. The event flops,
* delay cells and window gate repeat ctrl's, so a stop event counts only if
* it clocks the stop flop.

.subckt channel trig listen vin1 startp stopn start_evt stop_evt stop_late stop_seen chg
+ vdrv vdd
xbuf   drv  trig vdrv 0  sg13g2_buf_1
cslew  drv  0    40f
rsrc   drv  vin1 1k

ibn    vdd  nb   5u
ibp    pb   0    5u
xdn    nb   nb   0    0    sg13_lv_nmos w=4u  l=1u
xdp    pb   pb   vdd  vdd  sg13_lv_pmos w=12u l=1u

xmux   vin1 0 vdrv vdd 0 0 0 vdd 0 0 vdd 0 0 vdd 0 vdd 0 startp startn stopp stopn vdd 0 inmux
xstart startp startn start_evt vdd nb pb vdd 0 cmp_ct
xstop  stopp  stopn  stop_evt  vdd nb pb vdd 0 cmp_ct
cw1    start_evt 0 8f
cw2    stop_evt  0 8f

xsd0   start_mid  start_evt vdd 0  sg13g2_dlygate4sd3_1
xsd1   start_late start_mid vdd 0  sg13g2_dlygate4sd3_1
xpd0   stop_mid   stop_evt  vdd 0  sg13g2_dlygate4sd3_1
xpd1   stop_late  stop_mid  vdd 0  sg13g2_dlygate4sd3_1
xarm   armed   armed_n   start_evt  vdd   listen vdd 0  sg13g2_dfrbp_1
xsf    start_seen start_seen_n start_late vdd listen vdd 0  sg13g2_dfrbp_1
xpf    stop_seen  stop_seen_n  stop_late  armed listen vdd 0  sg13g2_dfrbp_1
xinv   stop_open  stop_seen vdd 0  sg13g2_inv_1
xwin   chg  start_seen listen stop_open vdd 0  sg13g2_and3_1
.ends channel

* -----------------------------------------------------------------------------
* Supplies and pulses
* -----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vdrv   vdrv   0  {vdrv}
vlis   listen 0  pwl(0 0 1n 0 1.1n {vdd})
vt1    t1     0  pwl(0 0 {t0} 0 {t0+50p} {vdd} {t0+0.5n} {vdd} {t0+0.5n+50p} 0)
x1     t1 listen vin1 sp1 sn1 se1 pe1 pl1 ps1 chg1 vdrv vdd channel

vt2    t2     0  pwl(0 0 {t0} 0 {t0+50p} {vdd} {t0+0.6n} {vdd} {t0+0.6n+50p} 0)
x2     t2 listen vin2 sp2 sn2 se2 pe2 pl2 ps2 chg2 vdrv vdd channel

vt3    t3     0  pwl(0 0 {t0} 0 {t0+50p} {vdd} {t0+0.8n} {vdd} {t0+0.8n+50p} 0)
x3     t3 listen vin3 sp3 sn3 se3 pe3 pl3 ps3 chg3 vdrv vdd channel

vt4    t4     0  pwl(0 0 {t0} 0 {t0+50p} {vdd} {t0+1.0n} {vdd} {t0+1.0n+50p} 0)
x4     t4 listen vin4 sp4 sn4 se4 pe4 pl4 ps4 chg4 vdrv vdd channel

vt5    t5     0  pwl(0 0 {t0} 0 {t0+50p} {vdd} {t0+1.2n} {vdd} {t0+1.2n+50p} 0)
x5     t5 listen vin5 sp5 sn5 se5 pe5 pl5 ps5 chg5 vdrv vdd channel

vt6    t6     0  pwl(0 0 {t0} 0 {t0+50p} {vdd} {t0+1.5n} {vdd} {t0+1.5n+50p} 0)
x6     t6 listen vin6 sp6 sn6 se6 pe6 pl6 ps6 chg6 vdrv vdd channel

vt7    t7     0  pwl(0 0 {t0} 0 {t0+50p} {vdd} {t0+1.8n} {vdd} {t0+1.8n+50p} 0)
x7     t7 listen vin7 sp7 sn7 se7 pe7 pl7 ps7 chg7 vdrv vdd channel

vt8    t8     0  pwl(0 0 {t0} 0 {t0+50p} {vdd} {t0+2.2n} {vdd} {t0+2.2n+50p} 0)
x8     t8 listen vin8 sp8 sn8 se8 pe8 pl8 ps8 chg8 vdrv vdd channel

* -----------------------------------------------------------------------------
* Transient and figures
* -----------------------------------------------------------------------------
.param tend=12n
.csparam tend={tend}
.tran 10p {tend} 0 10p
.save v(vin1) v(pe1) v(ps1) v(vin2) v(pe2) v(ps2) v(vin3) v(pe3) v(ps3) v(vin4) v(pe4) v(ps4)
+     v(vin5) v(pe5) v(ps5) v(vin6) v(pe6) v(ps6) v(vin7) v(pe7) v(ps7) v(vin8) v(pe8) v(ps8)
+     v(chg1) v(chg2) v(chg3) v(chg4) v(chg5) v(chg6) v(chg7) v(chg8)
+     v(x1.stop_mid) v(x2.stop_mid) v(x3.stop_mid) v(x4.stop_mid) v(x5.stop_mid) v(x6.stop_mid) v(x7.stop_mid) v(x8.stop_mid)
+     v(x1.xstop.y) v(x2.xstop.y) v(x3.xstop.y) v(x4.xstop.y) v(x5.xstop.y) v(x6.xstop.y) v(x7.xstop.y) v(x8.xstop.y)

.control
run

* pin width, window, stop flop and stop low time of each channel
meas tran wpin1 trig v(vin1) val=$&vref rise=1 targ v(vin1) val=$&vref fall=1
meas tran qchg1 integ v(chg1) from=1.5n to=$&tend
meas tran seen1 find v(ps1) at=$&tend
meas tran qstop1 integ v(pe1) from=$&t0 to=$&tend
meas tran qmid1 integ v(x1.stop_mid) from=$&t0 to=$&tend
meas tran ymax1 max v(x1.xstop.y) from=$&t0 to=$&tend
let width_ns_1 = 1e9 * wpin1
let stop_1 = seen1 gt vmid
let error_lsb_1 = (qchg1 / vsup - wpin1) / lsb
let stop_low_ps_1 = 1e12 * (tend - t0 - qstop1 / vsup)
let mid_low_ps_1 = 1e12 * (tend - t0 - qmid1 / vsup)
let stop_y_max_mv_1 = 1000 * ymax1

meas tran wpin2 trig v(vin2) val=$&vref rise=1 targ v(vin2) val=$&vref fall=1
meas tran qchg2 integ v(chg2) from=1.5n to=$&tend
meas tran seen2 find v(ps2) at=$&tend
meas tran qstop2 integ v(pe2) from=$&t0 to=$&tend
meas tran qmid2 integ v(x2.stop_mid) from=$&t0 to=$&tend
meas tran ymax2 max v(x2.xstop.y) from=$&t0 to=$&tend
let width_ns_2 = 1e9 * wpin2
let stop_2 = seen2 gt vmid
let error_lsb_2 = (qchg2 / vsup - wpin2) / lsb
let stop_low_ps_2 = 1e12 * (tend - t0 - qstop2 / vsup)
let mid_low_ps_2 = 1e12 * (tend - t0 - qmid2 / vsup)
let stop_y_max_mv_2 = 1000 * ymax2

meas tran wpin3 trig v(vin3) val=$&vref rise=1 targ v(vin3) val=$&vref fall=1
meas tran qchg3 integ v(chg3) from=1.5n to=$&tend
meas tran seen3 find v(ps3) at=$&tend
meas tran qstop3 integ v(pe3) from=$&t0 to=$&tend
meas tran qmid3 integ v(x3.stop_mid) from=$&t0 to=$&tend
meas tran ymax3 max v(x3.xstop.y) from=$&t0 to=$&tend
let width_ns_3 = 1e9 * wpin3
let stop_3 = seen3 gt vmid
let error_lsb_3 = (qchg3 / vsup - wpin3) / lsb
let stop_low_ps_3 = 1e12 * (tend - t0 - qstop3 / vsup)
let mid_low_ps_3 = 1e12 * (tend - t0 - qmid3 / vsup)
let stop_y_max_mv_3 = 1000 * ymax3

meas tran wpin4 trig v(vin4) val=$&vref rise=1 targ v(vin4) val=$&vref fall=1
meas tran qchg4 integ v(chg4) from=1.5n to=$&tend
meas tran seen4 find v(ps4) at=$&tend
meas tran qstop4 integ v(pe4) from=$&t0 to=$&tend
meas tran qmid4 integ v(x4.stop_mid) from=$&t0 to=$&tend
meas tran ymax4 max v(x4.xstop.y) from=$&t0 to=$&tend
let width_ns_4 = 1e9 * wpin4
let stop_4 = seen4 gt vmid
let error_lsb_4 = (qchg4 / vsup - wpin4) / lsb
let stop_low_ps_4 = 1e12 * (tend - t0 - qstop4 / vsup)
let mid_low_ps_4 = 1e12 * (tend - t0 - qmid4 / vsup)
let stop_y_max_mv_4 = 1000 * ymax4

meas tran wpin5 trig v(vin5) val=$&vref rise=1 targ v(vin5) val=$&vref fall=1
meas tran qchg5 integ v(chg5) from=1.5n to=$&tend
meas tran seen5 find v(ps5) at=$&tend
meas tran qstop5 integ v(pe5) from=$&t0 to=$&tend
meas tran qmid5 integ v(x5.stop_mid) from=$&t0 to=$&tend
meas tran ymax5 max v(x5.xstop.y) from=$&t0 to=$&tend
let width_ns_5 = 1e9 * wpin5
let stop_5 = seen5 gt vmid
let error_lsb_5 = (qchg5 / vsup - wpin5) / lsb
let stop_low_ps_5 = 1e12 * (tend - t0 - qstop5 / vsup)
let mid_low_ps_5 = 1e12 * (tend - t0 - qmid5 / vsup)
let stop_y_max_mv_5 = 1000 * ymax5

meas tran wpin6 trig v(vin6) val=$&vref rise=1 targ v(vin6) val=$&vref fall=1
meas tran qchg6 integ v(chg6) from=1.5n to=$&tend
meas tran seen6 find v(ps6) at=$&tend
meas tran qstop6 integ v(pe6) from=$&t0 to=$&tend
meas tran qmid6 integ v(x6.stop_mid) from=$&t0 to=$&tend
meas tran ymax6 max v(x6.xstop.y) from=$&t0 to=$&tend
let width_ns_6 = 1e9 * wpin6
let stop_6 = seen6 gt vmid
let error_lsb_6 = (qchg6 / vsup - wpin6) / lsb
let stop_low_ps_6 = 1e12 * (tend - t0 - qstop6 / vsup)
let mid_low_ps_6 = 1e12 * (tend - t0 - qmid6 / vsup)
let stop_y_max_mv_6 = 1000 * ymax6

meas tran wpin7 trig v(vin7) val=$&vref rise=1 targ v(vin7) val=$&vref fall=1
meas tran qchg7 integ v(chg7) from=1.5n to=$&tend
meas tran seen7 find v(ps7) at=$&tend
meas tran qstop7 integ v(pe7) from=$&t0 to=$&tend
meas tran qmid7 integ v(x7.stop_mid) from=$&t0 to=$&tend
meas tran ymax7 max v(x7.xstop.y) from=$&t0 to=$&tend
let width_ns_7 = 1e9 * wpin7
let stop_7 = seen7 gt vmid
let error_lsb_7 = (qchg7 / vsup - wpin7) / lsb
let stop_low_ps_7 = 1e12 * (tend - t0 - qstop7 / vsup)
let mid_low_ps_7 = 1e12 * (tend - t0 - qmid7 / vsup)
let stop_y_max_mv_7 = 1000 * ymax7

meas tran wpin8 trig v(vin8) val=$&vref rise=1 targ v(vin8) val=$&vref fall=1
meas tran qchg8 integ v(chg8) from=1.5n to=$&tend
meas tran seen8 find v(ps8) at=$&tend
meas tran qstop8 integ v(pe8) from=$&t0 to=$&tend
meas tran qmid8 integ v(x8.stop_mid) from=$&t0 to=$&tend
meas tran ymax8 max v(x8.xstop.y) from=$&t0 to=$&tend
let width_ns_8 = 1e9 * wpin8
let stop_8 = seen8 gt vmid
let error_lsb_8 = (qchg8 / vsup - wpin8) / lsb
let stop_low_ps_8 = 1e12 * (tend - t0 - qstop8 / vsup)
let mid_low_ps_8 = 1e12 * (tend - t0 - qmid8 / vsup)
let stop_y_max_mv_8 = 1000 * ymax8

* shortest width from which every longer one reads within 1 LSB
let shortest_ns = 0
let reading = 1
if reading > 0.5
  if stop_8 > 0.5
    if abs(error_lsb_8) <= 1
      let shortest_ns = width_ns_8
    else
      let reading = 0
    end
  else
    let reading = 0
  end
end
if reading > 0.5
  if stop_7 > 0.5
    if abs(error_lsb_7) <= 1
      let shortest_ns = width_ns_7
    else
      let reading = 0
    end
  else
    let reading = 0
  end
end
if reading > 0.5
  if stop_6 > 0.5
    if abs(error_lsb_6) <= 1
      let shortest_ns = width_ns_6
    else
      let reading = 0
    end
  else
    let reading = 0
  end
end
if reading > 0.5
  if stop_5 > 0.5
    if abs(error_lsb_5) <= 1
      let shortest_ns = width_ns_5
    else
      let reading = 0
    end
  else
    let reading = 0
  end
end
if reading > 0.5
  if stop_4 > 0.5
    if abs(error_lsb_4) <= 1
      let shortest_ns = width_ns_4
    else
      let reading = 0
    end
  else
    let reading = 0
  end
end
if reading > 0.5
  if stop_3 > 0.5
    if abs(error_lsb_3) <= 1
      let shortest_ns = width_ns_3
    else
      let reading = 0
    end
  else
    let reading = 0
  end
end
if reading > 0.5
  if stop_2 > 0.5
    if abs(error_lsb_2) <= 1
      let shortest_ns = width_ns_2
    else
      let reading = 0
    end
  else
    let reading = 0
  end
end
if reading > 0.5
  if stop_1 > 0.5
    if abs(error_lsb_1) <= 1
      let shortest_ns = width_ns_1
    else
      let reading = 0
    end
  else
    let reading = 0
  end
end

print width_ns_1 stop_1 error_lsb_1 stop_low_ps_1 mid_low_ps_1 stop_y_max_mv_1
print width_ns_2 stop_2 error_lsb_2 stop_low_ps_2 mid_low_ps_2 stop_y_max_mv_2
print width_ns_3 stop_3 error_lsb_3 stop_low_ps_3 mid_low_ps_3 stop_y_max_mv_3
print width_ns_4 stop_4 error_lsb_4 stop_low_ps_4 mid_low_ps_4 stop_y_max_mv_4
print width_ns_5 stop_5 error_lsb_5 stop_low_ps_5 mid_low_ps_5 stop_y_max_mv_5
print width_ns_6 stop_6 error_lsb_6 stop_low_ps_6 mid_low_ps_6 stop_y_max_mv_6
print width_ns_7 stop_7 error_lsb_7 stop_low_ps_7 mid_low_ps_7 stop_y_max_mv_7
print width_ns_8 stop_8 error_lsb_8 stop_low_ps_8 mid_low_ps_8 stop_y_max_mv_8
* shortest_ns is left out when the longest case does not read
if shortest_ns > 0
  print shortest_ns
end
.endc

.end
