cmp_eod offset and decision delay on a slow ramp
* =============================================================================
* cmp_eod.sp                        end-of-discharge comparator bench
* =============================================================================
* vcap falls through vhold at 0.2 mV/ns, 0.5 mV a clock, so the first below
* decision brackets the offset to half a millivolt.

.param tclk=2.5n t0=10n vstart=0.39 slope=0.2e6 vref=0.38
.csparam tclk={tclk} t0={t0} vstart={vstart} slope={slope} vref={vref} vmid={vdd/2}

* supplies and stimulus
vdd   vdd  0 {vdd}
vss   vss  0 0
ven   en   0 {vdd}
vhold vhold 0 {vref}
vcap  vcap 0 pwl(0 {vstart} 20n {vstart} 120n {vstart-slope*100n})

* clock through a kit buffer
vck   ckin 0 pulse(0 {vdd} {t0} 50p 50p {tclk/2-50p} {tclk})
xbck  clk  ckin vdd vss sg13g2_buf_2

* clear before the first sample
vclr  clrin 0 pwl(0 0 1n {vdd} 8n {vdd} 8.05n 0)
xbclr clear clrin vdd vss sg13g2_buf_1

xdut  vcap vhold clk clear eod en vdd vss cmp_eod
xload q qn clk eod en vdd vss sg13g2_dfrbp_1

.tran 20p 130n 0 50p
.save v(eod) v(clk) i(vdd)

.control
run
meas tran teod when v(eod)=vmid td=15n fall=1
meas tran iavg avg i(vdd) from=20n to=120n
let kedge = floor((teod - t0 - 0.1n) / tclk)
let tedge = t0 + 0.1n + kedge * tclk
let vnow  = vstart - slope * (tedge - 20n)
let offset_mv = 1000 * (vnow + slope * tclk / 2 - vref)
let delay_ps  = 1e12 * (teod - tedge)
let idd_ua    = -1e6 * iavg
print offset_mv delay_ps idd_ua
.endc
.end
