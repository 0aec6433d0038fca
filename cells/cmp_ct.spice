* =============================================================================
* cmp_ct.spice                      rail-to-rail start and stop comparator
* =============================================================================

.subckt cmp_ct inp inn out en nbias pbias vdd vss

* -----------------------------------------------------------------------------
* Input pairs
* -----------------------------------------------------------------------------
* The inn devices of both pairs drain into the output side of the summing
* stage and the inp devices into the mirror side, so y rises at the event and
* a swap of the inputs (pulse mode) sees the same circuit.

* NMOS pair, 9.4 uA tail
xtn     tailn nbias vss   vss   sg13_lv_nmos w=7.5u l=1u              $ 1.9 x the nbias diode, same length for the ratio
xnl     fa    inp   tailn vss   sg13_lv_nmos w=1.5u l=0.5u            $ narrow to keep the edge's feedthrough small
xnr     fb    inn   tailn vss   sg13_lv_nmos w=1.5u l=0.5u            $ matched to xnl

* PMOS pair, 9.4 uA tail
xtp     tailp pbias vdd   vdd   sg13_lv_pmos w=22.5u l=1u             $ 1.9 x the pbias diode, same length for the ratio
xpl     fc    inp   tailp vdd   sg13_lv_pmos w=3u   l=0.5u            $ twice xnl for the hole mobility
xpr     fd    inn   tailp vdd   sg13_lv_pmos w=3u   l=0.5u            $ matched to xpl

* feedthrough cancellation
* Each input edge couples through the drain overlap of its own devices into
* one side of the summing stage. A gate-only device on the other side takes
* a like charge, so the kick lands on both sides and the mirror cancels most
* of it. Source and drain sit near a rail, so the channel never forms.
xnnl    fb    inp   fb    vss   sg13_lv_nmos w=1.125u l=0.13u         $ 0.75 x xnl, two overlaps against one
xnnr    fa    inn   fa    vss   sg13_lv_nmos w=1.125u l=0.13u         $ matched to xnnl
xpnl    fd    inp   fd    vdd   sg13_lv_pmos w=2.25u l=0.13u          $ 0.75 x xpl, two overlaps against one
xpnr    fc    inn   fc    vdd   sg13_lv_pmos w=2.25u l=0.13u          $ matched to xpnl

* -----------------------------------------------------------------------------
* Folded summing stage
* -----------------------------------------------------------------------------

* top sources, 18.75 uA each, as much as both tails together
xsl     fa    ptop  vdd   vdd   sg13_lv_pmos w=15u  l=0.3u ng=4       $ 7.5 x xtop
xsr     fb    ptop  vdd   vdd   sg13_lv_pmos w=15u  l=0.3u ng=4       $ matched to xsl

* PMOS cascodes
xcpl    sum   cbp   fa    vdd   sg13_lv_pmos w=2u   l=0.3u            $ carries up to 19 uA, keeps fa near vdd
xcpr    y     cbp   fb    vdd   sg13_lv_pmos w=2u   l=0.3u            $ matched to xcpl

* NMOS cascodes
xcnl    sum   cbn   fc    vss   sg13_lv_nmos w=2u   l=0.3u            $ carries up to 28 uA, keeps fc low for the PMOS pair
xcnr    y     cbn   fd    vss   sg13_lv_nmos w=2u   l=0.3u            $ matched to xcnl

* bottom mirror, gate on the left branch
xml     fc    sum   vss   vss   sg13_lv_nmos w=1u   l=0.25u           $ 28 uA at most, short for a light gate node
xmr     fd    sum   vss   vss   sg13_lv_nmos w=1u   l=0.25u           $ matched to xml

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
* Output stage
* -----------------------------------------------------------------------------
* y is loaded by a self-biased inverter, so it rests about 0.1 V below the
* inverter threshold and swings only that far past it. The gain inverter is
* a scaled replica of the load and switches at the same level over corners.

* y load
xlh     lh    enb   vdd   vdd   sg13_lv_pmos w=2u   l=0.13u           $ opens the load in power-down, wide for a small drop
xlp     y     y     lh    vdd   sg13_lv_pmos w=0.6u l=0.13u           $ twice xln for a threshold near mid-supply
xln     y     y     vss   vss   sg13_lv_nmos w=0.3u l=0.13u           $ about 130 uS, 0.1 V of swing on the tail currents

* gain inverter, twice the load
xgh     gh    vss   vdd   vdd   sg13_lv_pmos w=4u   l=0.13u           $ always on, copies the drop of xlh
xgp     z     y     gh    vdd   sg13_lv_pmos w=1.2u l=0.13u           $ 2 x xlp
xgn     z     y     vss   vss   sg13_lv_nmos w=0.6u l=0.13u           $ 2 x xln

* output inverter to the flop clock
xop     out   z     vdd   vdd   sg13_lv_pmos w=0.45u l=0.13u          $ light load on z, enough for one clock pin
xon     out   z     vss   vss   sg13_lv_nmos w=0.3u l=0.13u           $ minimum

* -----------------------------------------------------------------------------
* Power-down
* -----------------------------------------------------------------------------
* y is pulled to vss, which sets z high and out low with the load open.

xenbp   enb   en    vdd   vdd   sg13_lv_pmos w=0.3u l=0.13u           $ local inverse of en, minimum for leakage
xenbn   enb   en    vss   vss   sg13_lv_nmos w=0.3u l=0.13u           $ minimum
xparks  sum   enb   vss   vss   sg13_lv_nmos w=0.3u l=0.13u           $ turns the bottom mirror off; minimum
xparky  y     enb   vss   vss   sg13_lv_nmos w=0.3u l=0.13u           $ holds y low; minimum
xparkt  ptop  en    vdd   vdd   sg13_lv_pmos w=0.3u l=0.13u           $ turns the top sources hard off; minimum

.ends cmp_ct
