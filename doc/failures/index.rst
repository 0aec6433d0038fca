===============================
Pyrtic design failure notes
===============================

Each note gives one failure met during the design, its cause and its fix,
with the run that showed it. The following table lists them by block.

======================================================  ==============  ==========================================================================
Note                                                    Block           Cause
======================================================  ==============  ==========================================================================
Power-down leakage of cmp_ct                            cmp_ct          output and summing nodes left high with the bias lines parked
Saturated summing stage in cmp_ct                       cmp_ct          top sources smaller than both tails, so a cascode cut off
Start and stop skew of cmp_ct on 1 ns edges             cmp_ct          the idle input pair helps the start and never the stop
Decision time of cmp_ct                                 cmp_ct          y rests 0.45 V above the output threshold and slews on the tail currents
Small-swing summing node of cmp_ct                      cmp_ct          load and replica offsets against a 70 mV swing at r10, no decision
Conversion gain of the core                             core            steered currents landed on vhold, which dipped as the window opened
Core budgets at the supply crossings                    core            headroom of the matched PMOS units at low supply, not isolated
Systematic error of the current ratio                   core            switched-off cascode source recharged at each window edge
Fine range end over full scale at the slow corner       core            complement inputs of the steering drivers slowed by their gates' wiring
Slow coarse current after wake                          core            idle range's cascode bled into the shared steering node
Pre-mirror current and finger width                     mirrors         kit threshold moves with finger width, so one wide finger mirrored high
Mirror bank currents over corners                       mirrors         pre-mirror copy's drain followed vdd and the PMOS threshold
Power-down leakage of the bias legs                     mirrors         legs parked at vdd held the full supply across 1 um devices
Hold node moved by the dump buffer                      holdbuf         the dump buffer took vhold as its input
Hold buffer settling after wake                         holdbuf         output gate slewed at the tail current over the Miller capacitor
Hold level not settled at ready                         holdbuf         hold buffer biased from the comparators' slow pbias line
Channel charge of a cmp_eod input pair switched on      cmp_eod         input pair switched on at the discharge took charge from vcap
Clocked kick of the end-of-discharge latch              cmp_eod         clocked input pair sat directly on vcap and vhold
Latch mismatch in a sample of the 2 ns delay            cmp_eod         preamplifier gain of about 2 leaves the latch offset undivided
cmp_eod latch unresolved at the slow corner             cmp_eod         too little latch transconductance near the input common mode
Offset spread of cmp_eod                                cmp_eod         second preamplifier stage gained about 1
Count lost at the slow corner                           ctrl            eod used unsynchronised by the counter and state register
Gate-level bench on the kit's models                    ctrl            zero-delay kit models against the timed reference model
Stop edges before the start in ctrl                     ctrl            stop flop armed by the raw start, clocked after two delay gates
Kept cells in the OpenROAD flow                         ctrl flow       dont-touch cells on a net over the fanout limit and on clock pins
Density rules on the routed control block               ctrl flow       no fill in the unfilled block for the deck's density rules
Header leakage in power-down                            pwr             narrow header fingers leak far more than wide ones
Operating point with en low                             pwr             the unpowered logic rail had no defined DC level
Reference ladder settling at high vdrv                  inmux           the 1 mV band takes longer as the tap's final value grows
Short pulses in pulse mode                              cmp_ct, ctrl    the stop comparator must fall and rise again before its event
Charge window shortened by its driver                   tvc             one gate more on one side of the cross-coupled driver pair
Rounding point of the discharge                         tvc, ctrl       first counted edge came before the sink switched at ss_cold
Count reading high at the slow corner                   tvc, ctrl       sink ahead of the first sample, long window, hidden by a 100 ps step
Shorted ports in the first core layout                  layout          each PCell column counted twice by the script
Off-grid vias and short tracks in the core              layout          pin offsets between grid points, single-pin tracks too short
Coupling onto vhold in the drawn core                   layout          the spines of vhold and vdump ran side by side
Phase margin of the hold buffers on the drawn core      layout          buffer nodes routed over the core's height on shared spines
Metal1 area of the narrow driver gates                  layout          via pads on narrow columns under the minimum area
Hold-node margins of the drawn core                     layout          capacitance on vhold and its neighbours, not isolated
Current ratio on the extracted core                     layout          coupling of the bias lines to the switching nets
Charge window lengthened by the drawn core              layout          window-driver nets routed through long channels and spines
Decision lag of cmp_eod in the model                    model           lag read from the preamplifier, not from the latch's decision
Core terms of the model read across a moving vhold      model           charge curve read against vhold, which dips while the window is open
Steering pair's window in the model at ss_cold          model           a 1 ns window leaves the pair part way, measures caught the next window
Faulted leakage run that does not finish                benches         KLU stalled with the logic rail on in power-down
Four-conversion run beyond its time-out                 benches         timepoints of the whole-circuit run, spread over the run
Power bench that stopped and read a tail                benches         breakpoints of the fixture's transmission-line delay
Event-driven bench delay late by one step               benches         adc_bridge senses at accepted time points, not at the crossing
Event-driven bench delay that did not save time         benches         XSPICE bridges multiply rejected time points
Mismatch samples stopped by a time step too small       benches         solver's step sequence at a clock edge of the wake, not mended
CI run time over CI's own limit                         benches         device evaluation of every whole-circuit run, 2,196 of 3,300 in ctrl
======================================================  ==============  ==========================================================================
