===============================
Count lost at the slow corner
===============================

1 Failure
=========

The 2 ns delay read code 0 at ss_cold (delay_2ns bench, signoff sim) while
the converter itself worked: vcap was charged and discharged, and cmp_eod held
eod high for twelve samples.

2 Cause
=======

ctrl used eod directly in the counter, the state register and the
result-load logic. At ss_cold cmp_eod needs up to about 1.4 ns from its clock
edge near the threshold, and eod_clk trails clk through the clock gate, so eod
fell only 0.7 ns before the next rising edge. At that edge the state register
saw eod low and moved to the result state, the counter still counted, and the
result register did not load, so the result stayed 0.

3 Fix
=====

eod is sampled into one flip-flop on the rising clock edge, and only that copy
is used by every decision. ctrl compensates the extra clock of latency, so the
count is still the number of samples that saw vcap above vhold. A late or
metastable decision can now cost one count near the crossing, never the
result.
