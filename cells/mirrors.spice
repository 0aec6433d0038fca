* =============================================================================
* mirrors.spice                 reference input, mirror bank and bias lines
* =============================================================================

.subckt mirrors iref ena enb fsel csel pgf pgc pcasf pcasc ncas ngl nbias pbias pdump
+ phold vbase vdd vss

* -----------------------------------------------------------------------------
* Reference input
* -----------------------------------------------------------------------------
* Cascoded diode stack. The upper diode gates the pre-mirror's cascodes, so
* the copy's drain sits at the reference's whatever the supply and corner.
* The pin falls from vdd at each wake and only the 5 uA settles the cascode
* gates, so the two cascodes keep 128 um2 of gate. With 16u/2u and 128u/2u
* devices nbias was still 1.6 mV high 120 ns after enable at tt. The pin
* sits at 0.61 V at tt and 0.81 V at ss_cold.
xrefc   iref  iref  refs  vss  sg13_lv_nmos w=8u l=1u
* Series switch opens the pin in power-down, so the bench mirror collapses.
* It also stacks the off diode, which would leak with the pin at vdd.
xrefsw  refs  ena   nbias vss  sg13_lv_nmos w=1u l=0.13u
* the pin diode is also the comparators' nbias device
xref    nbias nbias vss   vss  sg13_lv_nmos w=4u l=1u
* parks nbias and every NMOS leg off; minimum size, no DC current
xrefpk  nbias enb   vss   vss  sg13_lv_nmos w=0.5u l=0.13u

* comparator pbias: 5 uA leg, a copy of the reference, into the 12u/1u diode
* Every leg whose drain is parked at vdd gets a series switch to stack its
* off leakage. 1 um of switch drops under 10 mV at 5 uA.
xpbleg  pbleg nbias vss   vss  sg13_lv_nmos w=4u l=1u
xpbser  pbias ena   pbleg vss  sg13_lv_nmos w=1u l=0.13u
xpbdio  pbias pbias vdd   vdd  sg13_lv_pmos w=12u l=1u
* parks pbias and every PMOS leg off; minimum size, no DC current
xpbpk   pbias ena   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u

* dump buffer bias: its own copy of pbias, because the steps of vdump reach
* the bias line through the buffer's pull-up and would move vhold
xpdleg  pdleg nbias vss   vss  sg13_lv_nmos w=4u l=1u
xpdser  pdump ena   pdleg vss  sg13_lv_nmos w=1u l=0.13u
xpddio  pdump pdump vdd   vdd  sg13_lv_pmos w=12u l=1u
xpdpk   pdump ena   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u

* hold buffer bias: a third copy. On pbias, whose 5 uA leg slews the gates of
* both comparators, the hold buffer woke 20 ns late at ss_cold and vhold had
* not settled when ready rose; the comparators' steps stay off vhold too.
xphleg  phleg nbias vss   vss  sg13_lv_nmos w=4u l=1u
xphser  phold ena   phleg vss  sg13_lv_nmos w=1u l=0.13u
xphdio  phold phold vdd   vdd  sg13_lv_pmos w=12u l=1u
xphpk   phold ena   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u

* -----------------------------------------------------------------------------
* Pre-mirror
* -----------------------------------------------------------------------------
* One unmatched 8x leg pulls the diode of the selected PMOS line. The
* diodes drop out of the ratio, so they only need current for speed.
* 40 uA, eight fingers of the reference so the absolute current holds
xpre    prem  nbias vss   vss  sg13_lv_nmos w=32u l=1u ng=8
* Range switches at the density of the pin's series switch, so prem sits at
* nbias. A switch above the cascode would take the 80 mV that the cascode
* has left at ss_cold. In power-down the cascodes hold the open switches'
* drains near vdd, and each switch then leaks about 1.6 nA per um at ff_hot
* whatever its length, so they are 1 um fingers.
xpresf  prwf  fsel  prem  vss  sg13_lv_nmos w=8u l=0.13u ng=8
xpresc  prwc  csel  prem  vss  sg13_lv_nmos w=8u l=0.13u ng=8
* Cascodes at the density of the pin's upper diode, in its 8u fingers. With
* the copy's drain left at the line diode's gate less a switch drop, the fine
* charge current read 65.2, 79.8 and 92.7 uA at ss_cold, tt and ff_hot.
xprecf  pgf   iref  prwf  vss  sg13_lv_nmos w=64u l=1u ng=8
xprecc  pgc   iref  prwc  vss  sg13_lv_nmos w=64u l=1u ng=8

* Fingers match the unit width, because the kit model's threshold moves
* with finger width and would upset the pre-mirror ratio.
* Each line diode is closed through a replica of the charge switch and a
* cascode, as the taps are, so its units see the drain voltage of the charge
* units. As a plain diode at 0.6 V it set Ich 1 to 4 percent low.
* fine line diode: two 20 uA units of the fine array
xdiof   pdf   pgf   vdd   vdd  sg13_lv_pmos w=45u l=1.5u ng=2
xdiofs  pdf   vss   pdfs  vdd  sg13_lv_pmos w=6u l=0.13u ng=2
xdiofc  pgf   pcasf pdfs  vdd  sg13_lv_pmos w=5u l=0.25u
* coarse line diode: five 8 uA units of the coarse array
xdioc   pdc   pgc   vdd   vdd  sg13_lv_pmos w=75u l=2.5u ng=5
xdiocs  pdc   vss   pdcs  vdd  sg13_lv_pmos w=7.5u l=0.13u ng=5
xdiocc  pgc   pcasc pdcs  vdd  sg13_lv_pmos w=5u l=0.25u ng=5
* park the unselected line at vdd so only one range draws current;
* minimum length, 1 um to pull the line up within the wake time
xpkf    pgf   fsel  vdd   vdd  sg13_lv_pmos w=1u l=0.13u
xpkc    pgc   csel  vdd   vdd  sg13_lv_pmos w=1u l=0.13u

* -----------------------------------------------------------------------------
* Discharge taps
* -----------------------------------------------------------------------------
* Each tap is made of units of its line's array and feeds eight NMOS
* units, so Idis = tap / 8. Both taps share the NMOS turnaround.
* fine tap: 40 uA, two 22.5u/1.5u units, 0.26 % sigma
xtapf1  tapf  pgf   vdd   vdd  sg13_lv_pmos w=22.5u l=1.5u
xtapf2  tapf  pgf   vdd   vdd  sg13_lv_pmos w=22.5u l=1.5u
* replica of the closed fine charge switch, at its density
xtapfs  tapf  vss   tapfs vdd  sg13_lv_pmos w=6u l=0.13u ng=2
* cascode density (8 uA/um) and length as the fine Ich cascode
xtapfc  ngl   pcasf tapfs vdd  sg13_lv_pmos w=5u l=0.25u
* coarse tap: 32 uA, four 15u/2.5u units, 0.18 % sigma
xtapc1  tapc  pgc   vdd   vdd  sg13_lv_pmos w=15u l=2.5u
xtapc2  tapc  pgc   vdd   vdd  sg13_lv_pmos w=15u l=2.5u
xtapc3  tapc  pgc   vdd   vdd  sg13_lv_pmos w=15u l=2.5u
xtapc4  tapc  pgc   vdd   vdd  sg13_lv_pmos w=15u l=2.5u
* replica of the closed coarse charge switch
xtapcs  tapc  vss   tapcs vdd  sg13_lv_pmos w=6u l=0.13u ng=4
* cascode fingers, density and length as the coarse Ich cascode
xtapcc  ngl   pcasc tapcs vdd  sg13_lv_pmos w=4u l=0.25u ng=4

* -----------------------------------------------------------------------------
* NMOS turnaround
* -----------------------------------------------------------------------------
* Wide-swing diode: eight units matched to the sink in the TVC, 0.16 %
* sigma together. The units are separate instances so they average.
xnd1    nturn ngl   vss   vss  sg13_lv_nmos w=3u l=10u
xnd2    nturn ngl   vss   vss  sg13_lv_nmos w=3u l=10u
xnd3    nturn ngl   vss   vss  sg13_lv_nmos w=3u l=10u
xnd4    nturn ngl   vss   vss  sg13_lv_nmos w=3u l=10u
xnd5    nturn ngl   vss   vss  sg13_lv_nmos w=3u l=10u
xnd6    nturn ngl   vss   vss  sg13_lv_nmos w=3u l=10u
xnd7    nturn ngl   vss   vss  sg13_lv_nmos w=3u l=10u
xnd8    nturn ngl   vss   vss  sg13_lv_nmos w=3u l=10u
* replica of the closed sink switch, at its density
xnds    ndsw  vdd   nturn vss  sg13_lv_nmos w=8u l=0.13u ng=8
* cascode fingers and density as the sink cascode
xndc    ngl   ncas  ndsw  vss  sg13_lv_nmos w=16u l=0.5u ng=8
* parks the line off; minimum size, no DC current
xngpk   ngl   enb   vss   vss  sg13_lv_nmos w=0.5u l=0.13u

* -----------------------------------------------------------------------------
* Cascode gates
* -----------------------------------------------------------------------------
* pcas: 20 uA into a 2 um by 2 um diode, which leaves about 0.23 V across
* the PMOS units at ss_cold. The current keeps the line stiff against the
* cascodes that turn on at each window edge.
xpcleg  pcleg nbias vss   vss  sg13_lv_nmos w=16u l=1u ng=4
xpcser  pcas  ena   pcleg vss  sg13_lv_nmos w=2u l=0.13u
xpcdio  pcas  pcas  vdd   vdd  sg13_lv_pmos w=2u l=2u ng=2
* parks pcas off; minimum size, no DC current
xpcpk   pcas  ena   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u

* Each range gets its own cascode gate, parked at vdd when unselected.
* Otherwise the idle range's source node bleeds through its cascode into
* the shared steering node for some 200 ns after a wake. The switches
* carry no DC current, so they are minimum size.
xpcfsw  pcas  fsel  pcasf vss  sg13_lv_nmos w=1u l=0.13u
xpcfpk  pcasf fsel  vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u
xpccsw  pcas  csel  pcasc vss  sg13_lv_nmos w=1u l=0.13u
xpccpk  pcasc csel  vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u

* ncas: 5 uA from a pbias copy into a long diode, whose length leaves
* 0.3 V across the NMOS units at tt, clear of their 0.2 V saturation edge
xncleg  ncas  pbias vdd   vdd  sg13_lv_pmos w=12u l=1u
xncdio  ncas  ncas  vss   vss  sg13_lv_nmos w=1u l=8u
* parks ncas off; minimum size, no DC current
xncpk   ncas  enb   vss   vss  sg13_lv_nmos w=0.5u l=0.13u

* -----------------------------------------------------------------------------
* Reset level
* -----------------------------------------------------------------------------
* vbase = 0.35 vdd from an rhigh divider, so both current stacks keep
* their headroom as the supply moves. 37 squares draw 24 uA, so the 11 kOhm
* tap settles within the wake at ss_cold with the layout's wire on it.
xvbt    vdd   vbase vss  rhigh w=1u l=24u
xvbb    vbase vbot  vss  rhigh w=1u l=13u
* opens the divider in power-down; its 7 mV drop at 24 uA only lifts the
* rest level
xvbsw   vbot  ena   vss   vss  sg13_lv_nmos w=2u l=0.13u
* 0.1 pF on the tap damps the kicks of the dump buffer's input pair at
* each window edge
xvbc    vbase vss   cap_cmim w=8.2u l=8.2u

.ends mirrors
