* =============================================================================
* cmp_ct.spice                      rail-to-rail start and stop comparator
* =============================================================================

.subckt cmp_ct inp inn out en nbias pbias vdd vss

* -----------------------------------------------------------------------------
* Input pairs
* -----------------------------------------------------------------------------
* The inp devices of both pairs drain into the output side of the summing
* stage and the inn devices into the mirror side, so a swap of the inputs
* (pulse mode) sees the same circuit.

* NMOS pair, 6.25 uA tail, long channel for a low threshold at ss_cold
* The tails are equal. The pair that does not decide joins in after a crossing
* at r10 or r90, which speeds the start of a rise-time measurement and the
* start of a fall-time one alike, so no tail ratio balances both modes.
xtn     tailn nbias vss   vss   sg13_lv_nmos w=5u   l=1u              $ 1.25 x the nbias diode, about 80 mV saturation
xnl     fa    inn   tailn vss   sg13_lv_nmos w=2u   l=0.5u            $ W/L 4, small gate capacitance
xnr     fb    inp   tailn vss   sg13_lv_nmos w=2u   l=0.5u            $ matched to xnl

* PMOS pair, 6.25 uA tail, wider for the lower hole mobility
xtp     tailp pbias vdd   vdd   sg13_lv_pmos w=15u  l=1u              $ 1.25 x the pbias diode, about 80 mV saturation
xpl     fc    inn   tailp vdd   sg13_lv_pmos w=4u   l=0.5u            $ W/L 8, about the gm of the NMOS pair
xpr     fd    inp   tailp vdd   sg13_lv_pmos w=4u   l=0.5u            $ matched to xpl

* -----------------------------------------------------------------------------
* Folded summing stage
* -----------------------------------------------------------------------------

* top sources, 12.5 uA each, as much as both tails together
* A short channel keeps fa and fb light, so they get their own gate line.
xsl     fa    ptop  vdd   vdd   sg13_lv_pmos w=10u  l=0.3u ng=4       $ 5 x xtop
xsr     fb    ptop  vdd   vdd   sg13_lv_pmos w=10u  l=0.3u ng=4       $ matched to xsl

* PMOS cascodes
xcpl    sum   cbp   fa    vdd   sg13_lv_pmos w=2u   l=0.3u            $ carries 6 to 12.5 uA, keeps fa near vdd
xcpr    y     cbp   fb    vdd   sg13_lv_pmos w=2u   l=0.3u            $ matched to xcpl

* NMOS cascodes
xcnl    sum   cbn   fc    vss   sg13_lv_nmos w=2u   l=0.3u            $ carries up to 19 uA, keeps fc low for the PMOS pair
xcnr    y     cbn   fd    vss   sg13_lv_nmos w=2u   l=0.3u            $ matched to xcnl

* bottom mirror, gate on the left branch
* A falling input on inn decides through this mirror, a rising one on inp
* does not, so its gate node is kept light to limit the pulse-mode skew.
xml     fc    sum   vss   vss   sg13_lv_nmos w=1u   l=0.25u           $ 19 uA at most, short for a light gate node
xmr     fd    sum   vss   vss   sg13_lv_nmos w=1u   l=0.25u           $ matched to xml

* output clamp
* Caps y 0.2 to 0.4 V below vdd while inp is below inn, so xcpr and xsr stay in
* saturation and y has only a short way to fall at the next crossing.
xclamp  y     cbp   fc    vdd   sg13_lv_pmos w=4u   l=0.3u            $ wider than xcpr, so y stops before xcpr leaves saturation

* -----------------------------------------------------------------------------
* Cascode bias
* -----------------------------------------------------------------------------

* ptop for the top sources
xtopn   ptop  nbias topx  vss   sg13_lv_nmos w=2u   l=1u              $ 2.5 uA, half the nbias diode
xtops   topx  en    vss   vss   sg13_lv_nmos w=0.5u l=0.13u           $ cuts the long mirror's leakage in power-down
xtop    ptop  ptop  vdd   vdd   sg13_lv_pmos w=2u   l=0.3u            $ same length as xsl

* cbp one PMOS threshold plus margin below vdd
xbpn    cbp   nbias bpx   vss   sg13_lv_nmos w=2u   l=1u              $ 2.5 uA, half the nbias diode
xbps    bpx   en    vss   vss   sg13_lv_nmos w=0.5u l=0.13u           $ cuts the long mirror's leakage in power-down
xbpd    cbp   cbp   vdd   vdd   sg13_lv_pmos w=0.5u l=2u              $ low W/L drops a saturation voltage more than xcpl

* cbn one NMOS threshold plus margin above vss
xbnp    cbn   pbias vdd   vdd   sg13_lv_pmos w=6u   l=1u              $ 2.5 uA, half the pbias diode
xbnd    cbn   cbn   vss   vss   sg13_lv_nmos w=0.3u l=4u              $ low W/L drops a saturation voltage more than xcnl

* -----------------------------------------------------------------------------
* Output and power-down
* -----------------------------------------------------------------------------
* y falls when inp passes inn. The output NOR leaves y free in power-down,
* because a y held at vdd leaks through the long NMOS mirrors at ff_hot.

xenbp   enb   en    vdd   vdd   sg13_lv_pmos w=0.3u l=0.13u           $ local inverse of en, minimum for leakage
xenbn   enb   en    vss   vss   sg13_lv_nmos w=0.3u l=0.13u           $ minimum
xparks  sum   enb   vss   vss   sg13_lv_nmos w=0.3u l=0.13u           $ turns the bottom mirror off, else the clamp conducts; minimum
xparkt  ptop  en    vdd   vdd   sg13_lv_pmos w=0.3u l=0.13u           $ turns the top sources hard off; minimum
xope    opx   enb   vdd   vdd   sg13_lv_pmos w=2u   l=0.13u           $ twice xop, so the series switch adds little delay
xop     out   y     opx   vdd   sg13_lv_pmos w=1u   l=0.13u           $ drives the flop clock pin, strong to raise the threshold
xon     out   y     vss   vss   sg13_lv_nmos w=0.5u l=0.13u           $ weaker than xop, only resets out
xone    out   enb   vss   vss   sg13_lv_nmos w=0.3u l=0.13u           $ holds out low in power-down; minimum

.ends cmp_ct
