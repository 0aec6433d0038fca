* =============================================================================
* inmux.spice                       input switch matrix and reference ladder
* =============================================================================

.subckt inmux vin1 vin2 vdrv sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9
+             sel10 sel11 ena enb startp startn stopp stopn vdd vss

* -----------------------------------------------------------------------------
* Reference ladder
* -----------------------------------------------------------------------------
* Ten equal rhigh units of about 24 kOhm draw about 5 uA from vdrv at tt.

xlsw    ltop  enb   vdrv  vdrv  sg13_lv_pmos w=2u   l=0.13u           $ about 0.1 percent of the ladder, so a small tap error

xu10    ltop  r90   vss   rhigh w=0.5u l=8u                             $ 24 kOhm unit, 16 squares plus heads
xu9     r90   n8    vss   rhigh w=0.5u l=8u
xu8     n8    n7    vss   rhigh w=0.5u l=8u
xu7     n7    n6    vss   rhigh w=0.5u l=8u
xu6     n6    r50   vss   rhigh w=0.5u l=8u
xu5     r50   n4    vss   rhigh w=0.5u l=8u
xu4     n4    n3    vss   rhigh w=0.5u l=8u
xu3     n3    n2    vss   rhigh w=0.5u l=8u
xu2     n2    r10   vss   rhigh w=0.5u l=8u
xu1     r10   vss   vss   rhigh w=0.5u l=8u

* tap decoupling
* Sized for 1 mV settling within about 100 ns of ena at ss_cold (rhigh wcs),
* where r50 sees 75 kOhm. The caps hold the taps against comparator kickback.
xc90    r90   vss   cap_cmim w=9u  l=9u                               $ 120 fF, r90 sees 27 kOhm
xc50    r50   vss   cap_cmim w=7u  l=7u                               $ 74 fF, r50 sees the most resistance
xc10    r10   vss   cap_cmim w=9u  l=9u                               $ 120 fF, r10 sees 27 kOhm

* -----------------------------------------------------------------------------
* Gate drivers
* -----------------------------------------------------------------------------
* The selects come from the switched logic rail. Each one is gated with ena on
* vdd, so every gate is off in power-down. Kit cells of minimum size keep the
* 24 always-on cells at about 40 nA of leakage at ff_hot.
xdn0    gp0   sel0  ena   vdd   vss   sg13g2_nand2_1
xdi0    gn0   gp0   vdd   vss   sg13g2_inv_1
xdn1    gp1   sel1  ena   vdd   vss   sg13g2_nand2_1
xdi1    gn1   gp1   vdd   vss   sg13g2_inv_1
xdn2    gp2   sel2  ena   vdd   vss   sg13g2_nand2_1
xdi2    gn2   gp2   vdd   vss   sg13g2_inv_1
xdn3    gp3   sel3  ena   vdd   vss   sg13g2_nand2_1
xdi3    gn3   gp3   vdd   vss   sg13g2_inv_1
xdn4    gp4   sel4  ena   vdd   vss   sg13g2_nand2_1
xdi4    gn4   gp4   vdd   vss   sg13g2_inv_1
xdn5    gp5   sel5  ena   vdd   vss   sg13g2_nand2_1
xdi5    gn5   gp5   vdd   vss   sg13g2_inv_1
xdn6    gp6   sel6  ena   vdd   vss   sg13g2_nand2_1
xdi6    gn6   gp6   vdd   vss   sg13g2_inv_1
xdn7    gp7   sel7  ena   vdd   vss   sg13g2_nand2_1
xdi7    gn7   gp7   vdd   vss   sg13g2_inv_1
xdn8    gp8   sel8  ena   vdd   vss   sg13g2_nand2_1
xdi8    gn8   gp8   vdd   vss   sg13g2_inv_1
xdn9    gp9   sel9  ena   vdd   vss   sg13g2_nand2_1
xdi9    gn9   gp9   vdd   vss   sg13g2_inv_1
xdn10   gp10  sel10 ena   vdd   vss   sg13g2_nand2_1
xdi10   gn10  gp10  vdd   vss   sg13g2_inv_1
xdn11   gp11  sel11 ena   vdd   vss   sg13g2_nand2_1
xdi11   gn11  gp11  vdd   vss   sg13g2_inv_1

* -----------------------------------------------------------------------------
* Transmission gates
* -----------------------------------------------------------------------------
* Every gate has the same size, so the vin1 paths to the four comparator
* inputs match. 2 um NMOS and 4 um PMOS give about 400 Ohm at mid-rail at
* ss_cold, small against the 1 kOhm source.

* vin1 to startp, modes 00 10 11
xtn0    startp gn0    vin1  vss   sg13_lv_nmos w=2u l=0.13u
xtp0    startp gp0    vin1  vdd   sg13_lv_pmos w=4u l=0.13u

* r90 to startp, mode 01
xtn1    startp gn1    r90   vss   sg13_lv_nmos w=2u l=0.13u
xtp1    startp gp1    r90   vdd   sg13_lv_pmos w=4u l=0.13u

* r10 to startn, mode 00
xtn2    startn gn2    r10   vss   sg13_lv_nmos w=2u l=0.13u
xtp2    startn gp2    r10   vdd   sg13_lv_pmos w=4u l=0.13u

* vin1 to startn, mode 01
xtn3    startn gn3    vin1  vss   sg13_lv_nmos w=2u l=0.13u
xtp3    startn gp3    vin1  vdd   sg13_lv_pmos w=4u l=0.13u

* r50 to startn, modes 10 11
xtn4    startn gn4    r50   vss   sg13_lv_nmos w=2u l=0.13u
xtp4    startn gp4    r50   vdd   sg13_lv_pmos w=4u l=0.13u

* vin1 to stopp, mode 00
xtn5    stopp  gn5    vin1  vss   sg13_lv_nmos w=2u l=0.13u
xtp5    stopp  gp5    vin1  vdd   sg13_lv_pmos w=4u l=0.13u

* r10 to stopp, mode 01
xtn6    stopp  gn6    r10   vss   sg13_lv_nmos w=2u l=0.13u
xtp6    stopp  gp6    r10   vdd   sg13_lv_pmos w=4u l=0.13u

* r50 to stopp, mode 10
xtn7    stopp  gn7    r50   vss   sg13_lv_nmos w=2u l=0.13u
xtp7    stopp  gp7    r50   vdd   sg13_lv_pmos w=4u l=0.13u

* vin2 to stopp, mode 11
xtn8    stopp  gn8    vin2  vss   sg13_lv_nmos w=2u l=0.13u
xtp8    stopp  gp8    vin2  vdd   sg13_lv_pmos w=4u l=0.13u

* r90 to stopn, mode 00
xtn9    stopn  gn9    r90   vss   sg13_lv_nmos w=2u l=0.13u
xtp9    stopn  gp9    r90   vdd   sg13_lv_pmos w=4u l=0.13u

* vin1 to stopn, modes 01 10
xtn10   stopn  gn10   vin1  vss   sg13_lv_nmos w=2u l=0.13u
xtp10   stopn  gp10   vin1  vdd   sg13_lv_pmos w=4u l=0.13u

* r50 to stopn, mode 11
xtn11   stopn  gn11   r50   vss   sg13_lv_nmos w=2u l=0.13u
xtp11   stopn  gp11   r50   vdd   sg13_lv_pmos w=4u l=0.13u

.ends inmux
