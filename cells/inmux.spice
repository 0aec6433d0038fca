* =============================================================================
* inmux.spice                       input switch matrix and reference ladder
* =============================================================================

.subckt inmux vin1 vin2 vdrv sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9
+             sel10 sel11 sel12 sel13 sel14 sel15 ena enb startp startn stopp stopn
+             vdd vss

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
* 32 always-on cells at about 53 nA of leakage at ff_hot.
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
xdn12   gp12  sel12 ena   vdd   vss   sg13g2_nand2_1
xdi12   gn12  gp12  vdd   vss   sg13g2_inv_1
xdn13   gp13  sel13 ena   vdd   vss   sg13g2_nand2_1
xdi13   gn13  gp13  vdd   vss   sg13g2_inv_1
xdn14   gp14  sel14 ena   vdd   vss   sg13g2_nand2_1
xdi14   gn14  gp14  vdd   vss   sg13g2_inv_1
xdn15   gp15  sel15 ena   vdd   vss   sg13g2_nand2_1
xdi15   gn15  gp15  vdd   vss   sg13g2_inv_1

* -----------------------------------------------------------------------------
* Transmission gates
* -----------------------------------------------------------------------------
* Every gate has the same size and driver, so the paths from either input to
* the four comparator inputs match. 2 um NMOS and 4 um PMOS give about 400 Ohm
* at mid-rail at ss_cold, small against the 1 kOhm source.

* vin1 to startp, rise time, high time, delay from vin1 rising
xtn0    startp gn0    vin1  vss   sg13_lv_nmos w=2u l=0.13u
xtp0    startp gp0    vin1  vdd   sg13_lv_pmos w=4u l=0.13u

* r90 to startp, fall time
xtn1    startp gn1    r90   vss   sg13_lv_nmos w=2u l=0.13u
xtp1    startp gp1    r90   vdd   sg13_lv_pmos w=4u l=0.13u

* r50 to startp, low time, delay from a falling edge
xtn2    startp gn2    r50   vss   sg13_lv_nmos w=2u l=0.13u
xtp2    startp gp2    r50   vdd   sg13_lv_pmos w=4u l=0.13u

* vin2 to startp, delay from vin2 rising
xtn3    startp gn3    vin2  vss   sg13_lv_nmos w=2u l=0.13u
xtp3    startp gp3    vin2  vdd   sg13_lv_pmos w=4u l=0.13u

* r10 to startn, rise time
xtn4    startn gn4    r10   vss   sg13_lv_nmos w=2u l=0.13u
xtp4    startn gp4    r10   vdd   sg13_lv_pmos w=4u l=0.13u

* vin1 to startn, fall time, low time, delay from vin1 falling
xtn5    startn gn5    vin1  vss   sg13_lv_nmos w=2u l=0.13u
xtp5    startn gp5    vin1  vdd   sg13_lv_pmos w=4u l=0.13u

* r50 to startn, high time, delay from a rising edge
xtn6    startn gn6    r50   vss   sg13_lv_nmos w=2u l=0.13u
xtp6    startn gp6    r50   vdd   sg13_lv_pmos w=4u l=0.13u

* vin2 to startn, delay from vin2 falling
xtn7    startn gn7    vin2  vss   sg13_lv_nmos w=2u l=0.13u
xtp7    startn gp7    vin2  vdd   sg13_lv_pmos w=4u l=0.13u

* vin1 to stopp, rise time, low time, delay to vin1 rising
xtn8    stopp  gn8    vin1  vss   sg13_lv_nmos w=2u l=0.13u
xtp8    stopp  gp8    vin1  vdd   sg13_lv_pmos w=4u l=0.13u

* r10 to stopp, fall time
xtn9    stopp  gn9    r10   vss   sg13_lv_nmos w=2u l=0.13u
xtp9    stopp  gp9    r10   vdd   sg13_lv_pmos w=4u l=0.13u

* r50 to stopp, high time, delay to a falling edge
xtn10   stopp  gn10   r50   vss   sg13_lv_nmos w=2u l=0.13u
xtp10   stopp  gp10   r50   vdd   sg13_lv_pmos w=4u l=0.13u

* vin2 to stopp, delay to vin2 rising
xtn11   stopp  gn11   vin2  vss   sg13_lv_nmos w=2u l=0.13u
xtp11   stopp  gp11   vin2  vdd   sg13_lv_pmos w=4u l=0.13u

* r90 to stopn, rise time
xtn12   stopn  gn12   r90   vss   sg13_lv_nmos w=2u l=0.13u
xtp12   stopn  gp12   r90   vdd   sg13_lv_pmos w=4u l=0.13u

* vin1 to stopn, fall time, high time, delay to vin1 falling
xtn13   stopn  gn13   vin1  vss   sg13_lv_nmos w=2u l=0.13u
xtp13   stopn  gp13   vin1  vdd   sg13_lv_pmos w=4u l=0.13u

* r50 to stopn, low time, delay to a rising edge
xtn14   stopn  gn14   r50   vss   sg13_lv_nmos w=2u l=0.13u
xtp14   stopn  gp14   r50   vdd   sg13_lv_pmos w=4u l=0.13u

* vin2 to stopn, delay to vin2 falling
xtn15   stopn  gn15   vin2  vss   sg13_lv_nmos w=2u l=0.13u
xtp15   stopn  gp15   vin2  vdd   sg13_lv_pmos w=4u l=0.13u

.ends inmux
