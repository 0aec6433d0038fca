* test input: the buffer devices of a flat core as Magic extracts it, with
* each feedback input device in two halves and one half's drain and source
* written the other way round
.subckt core iref ena enb chg dis rst coarse vcap vhold nbias pbias vddl vdd vss
X1 xhold_out1 vbase xhold_tail vdd sg13_lv_pmos w=2u l=0.5u
X2 xhold_mir vhold xhold_tail vdd sg13_lv_pmos w=2u l=0.5u
X3 xhold_tail vhold xhold_mir vdd sg13_lv_pmos w=2u l=0.5u
X4 vhold xhold_out1 vss vss sg13_lv_nmos w=12u l=0.5u
X5 xdump_mir vdump xdump_tail vdd sg13_lv_pmos w=2u l=0.5u
X6 xdump_mir vdump xdump_tail vdd sg13_lv_pmos w=2u l=0.5u
X7 xtvc_x vdump xtvc_y vdd sg13_lv_pmos w=2u l=0.5u
C1 vhold vss 1e-15
.ends
