* =============================================================================
* cmp_pair.spice                  matched start and stop comparator pair
* =============================================================================
* Shared by cmp_ct.sp and cmp_pair.sp. Start and stop share one pair of bias
* diodes, as both share the mirror bank's lines, so the pair difference holds
* the comparators' mismatch alone. Each drives a kit flop, as in ctrl.

.subckt pair inp_start inp_stop inn out_start out_stop en vdd
ibn    vdd   nb    5u
ibp    pb    0     5u
xdn    nb    nb    0     0     sg13_lv_nmos w=4u  l=1u
xdp    pb    pb    vdd   vdd   sg13_lv_pmos w=12u l=1u
xstart inp_start inn out_start en nb pb vdd 0 cmp_ct
xstop  inp_stop  inn out_stop  en nb pb vdd 0 cmp_ct
xls    qa    qna   out_start 0 vdd   vdd   0     sg13g2_dfrbp_1
xlp    qb    qnb   out_stop  0 vdd   vdd   0     sg13g2_dfrbp_1
.ends pair
