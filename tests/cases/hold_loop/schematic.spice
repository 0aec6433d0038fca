* test input: the core's schematic, each buffer taking its own output as vfb
.subckt core iref ena enb chg dis rst coarse vcap vhold nbias pbias vddl vdd vss
xmir    iref ena enb fsel csel pgf pgc pcasf pcasc ncas ngl nbias pbias pdump phold
+       vbase vdd vss  mirrors
xhold   vbase vhold vhold phold enb vdd vss  holdbuf pull=6
xdump   vbase vdump vdump pdump enb vdd vss  holdbuf pull=3
.ends core
