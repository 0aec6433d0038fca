=============================
Pyrtic design review findings
=============================

1 Plan review
=============

The plan was reviewed before design work began. The following table gives each
fault that was shown with a failing case, its severity, the fix taken into the
design, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - cmp_eod decides after the edge that samples it, so 12.8 discharge
       clocks would read 14 and a 20 ns coarse pulse 17
     - serious
     - The count is the number of rising-edge samples that saw vcap above
       vhold, and ctrl drops the first decision, which is the cleared state
     - logic bench (12.8 reads 13, 16.0 reads 16), delay_2ns and pulse_20ns
       on transistors, the planted fault no_latency_comp
   * - 2
     - A latch still holding "below" from the last conversion would end
       conversions 2 to 4 of one enable at once
     - serious
     - ctrl pulses eod_clr before every discharge, and the latch is set to
       "above" by it
     - modes (four conversions on one enable), logic bench
   * - 3
     - Mirror gate lines sized for matching would take about 590 ns to settle
       from a 50 uS diode
     - serious
     - Ich and Idis of a range share one PMOS gate line driven by a
       high-current unmatched pre-mirror, and the NMOS turnaround diode runs
       at several times Idis
     - wake row (delay_2ns starts its conversion at ready) at every corner,
       core_wake
   * - 4
     - A passive hold node steps 0.16 V when a window opens, about 0.64 LSB
     - serious
     - vhold is driven by a unity-gain PMOS-input buffer of vbase, which also
       resets the capacitor
     - hold_stability row (hold_loop), delay_2ns
   * - 5
     - Four matched devices at 0.5 percent use the whole 1 percent ratio
       limit, with no room for the scatter of a 30-sample sigma
     - serious
     - Each matched device is sized for 0.35 percent
     - ratio_mismatch row (ratio, 30 samples, both ranges)
   * - 6
     - A kit XOR passes start and stop to the window 59 to 104 ps apart at
       the slow corner
     - serious
     - Both window edges pass through the same kind of cell in the same
       direction
     - window_skew_ps of delay_2ns at three corners (Section 3)
   * - 7
     - An NMOS-input StrongARM has no gate drive at 0.38 V at ss_cold
     - serious
     - cmp_eod has a PMOS input pair
     - cmp_eod bench, delay_2ns and pulse_20ns at ss_cold
   * - 8
     - Short-channel input pairs both starve at r50 at ss_cold
     - serious
     - Input pairs on 0.5 um channels or longer, tails at about 80 mV of
       saturation voltage
     - cmp_ct bench, pulse_20ns and modes at ss_cold
   * - 9
     - A stop edge before the start edge, vin1 high at arm, or ringing could
       open the window with no flag
     - serious
     - stop capture is armed by the start event, chg is start_seen and not
       stop_seen, and the event flip-flops are released after the matrix
       closes; a window that never closes ends by time-out with ovr
     - logic bench (stop first in every mode, vin1 high at re-arm), the
       whole-circuit run with vin2 leading (Section 3)
   * - 10
     - The time-out could not act within full scale plus one clock, so the
       count could wrap
     - minor
     - Time-out counted after the synchronised start, counter saturating at
       63, ovr held until the next result
     - logic bench overrange cases
   * - 11
     - The CPU time of a whole-circuit run was underestimated
     - minor
     - 100 ps maximum step, only the nodes needed are saved
     - CI time of each landing
   * - 12
     - Clocking every flip-flop would leave little power margin
     - minor
     - Only registers that change are clocked, and the wake timer reuses the
       counter
     - power row
   * - 13
     - Isolating every logic-driven line would leak about 144 nA at ff_hot
     - minor
     - Switch drivers sit on the switched rail or are gated by ena on vdd,
       and only the nine outputs are isolated
     - leakage row; the planted fault header_gate_en is not caught yet,
       because its faulted run does not finish (pending)

2 Second review
===============

A second reading of the plan found three more cases. The following table gives
each, with the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A stop edge that follows the start by less than the start flip-flop's
       clock-to-output plus the stop flip-flop's setup is lost, so a 0.2 ns
       delay reads as overrange
     - serious
     - A flip-flop clocked by the undelayed start arms the stop capture, and
       both events reach the window flip-flops through matched delay chains
       longer than that arming path
     - logic bench (0, 0.2 and 0.5 ns), short_delay row (delay_2ns at 0,
       0.2 and 0.5 ns, every corner)
   * - S2
     - Two complementary gate signals (high side falling, low side rising)
       have a dead time that no mode can read, because mode 11 starts and
       stops only on rising edges
     - serious
     - Pins fall1, fall2 and swap, and 16 matrix gates. ctrl decodes them
       and orders the raw start and stop edges, so a stop first sets ovr in
       the delay mode. The matrix and the top level do not wire them yet
     - logic bench (every edge selection, stops 0.1, 0.3 and 0.6 ns before
       the start)
   * - S3
     - A range change reaches the mirrors and the hold buffer only two clocks
       before the event flip-flops are released, so vhold is unsettled
     - serious
     - ctrl samples and applies mode and range at the start of wake and of
       every re-arm. A re-arm that changes the range waits 40 clocks, which
       covers the settling of the mirrors and the hold buffer; one that keeps
       it waits 16 clocks, until vhold is back within 1 mV at ss_cold
     - logic bench (re-arm of 16 and 40 clocks in both directions), the
       range_step run (Section 3)

3 Review of the first circuit
=============================

The first whole circuit was reviewed again with more nodes saved. The
following table gives each finding, the repair taken into the design, and the
run that covers it. Whole-circuit figures are from the sign-off run on the
extracted core unless the entry says otherwise, and block figures from the
block's own bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Finding
     - Repair
     - Covered by, with the figures
   * - 14
     - cmp_eod kicked vcap and vhold at every clock by up to 31 mV
     - A continuous-time PMOS preamplifier, on while en is high, ahead of a
       latch whose second stage runs only during the discharge
     - cmp_eod bench, schematic core: kick 0.30, 0.21 and 0.29 mV at tt, ss_cold and ff_hot
       against 1 mV. On the extracted core with the shielded layout the kick is
       -0.50 mV and the lag 0.261 ns at tt
   * - 15
     - vhold unsettled at the start of a conversion and moved by vdump
     - vhold and vdump have their own buffers of vbase, vhold its own bias
       line, and the layout shields vhold and vbase
     - core_conv: drift 0.79, 0.64 and 0.79 mV and reset offset -0.31,
       -0.39 and -0.46 mV (schematic core). Whole circuit on the extracted
       core (signoff sim, revision a8d7871): delay_2ns drift 3.43, 3.76 and
       2.74 mV and reset offset 2.83, 2.11 and 3.99 mV at tt, ss_cold and
       ff_hot; pulse_20ns drift 8.70, 8.51 and 8.05 mV. The budget of 1 mV
       is not met there and the item stays in signoff/pending with its three
       attempts (design failure note "Coupling onto vhold in the drawn
       core"). core_wake at ss_cold: vhold within 1 mV 106.5 ns after
       enable, 0.34 mV off at ready
   * - 16
     - The window driver shortened the window by one gate delay
     - Equal-depth complementary inputs on both cross-coupled pairs, and the
       window closed on the stop flop's Q through an inverter
     - delay_2ns: window_skew_ps +54.3, +136.1 and +39.8 at tt, ss_cold and
       ff_hot against 30 ps, listed in signoff/pending. A layout with the
       driver nets on short jumpers, and a nand2 close path in ctrl, read
       +2.05, +29.3 and +18.5 ps, but delayed the discharge on vcap by about
       1.3 ns and were taken out (design failure note "Charge window
       lengthened by the drawn core")
   * - 17, 22
     - Rows met by cancelling errors, and a hidden error of about +1 LSB at
       ss_cold
     - Each error term measured on its own
     - delay_2ns and pulse_20ns print every term in LSB. The record "Pyrtic
       conversion error terms" gives them at each corner and at ss_cold
       launched 300 ns after ready, which reads the same count, so the
       errors are steady-state ones. The rounding point is the largest term
   * - 18
     - KLU stalled the faulted leakage run
     - The leakage bench selects Sparse 1.3
     - The header_gate_en fault is caught by the leakage row in `signoff run`
   * - 19
     - The systematic ratio was 3.3 to 3.6 percent low at ff_hot
     - Range switches placed ahead of the cascodes, so the matched units'
       drains sit at the same voltage in both ranges
     - ratio bench: within 0.7 percent of 16 and 2 at every corner on the
       schematic core (design failure note "Systematic error of the current
       ratio"). On the extracted core the coupling onto the bias lines took
       the coarse ratio to -1.38 percent at ff_hot. With pbias, nbias and ncas
       shielded it is within 0.78 percent at every corner in both ranges
       (design failure note "Current ratio on the extracted core"). The gain
       error of -2.1 percent at ss_cold in core_conv is open
   * - 20
     - Delays under about 150 ps read 0
     - Not repaired; the offset window of the replica correction is not built
     - short_delay in signoff/pending
   * - 21
     - A continuous-time comparator alone lags the ramp by about 4 ns
     - The preamplifier feeds a clocked latch
     - cmp_eod bench: lag 0.28, 0.28 and 0.25 ns at tt, ss_cold and ff_hot
       against 0.3 ns at ss_cold
   * - 23
     - The rounding point depends on two unmatched paths
     - Not repaired
     - delay_2ns prints rounding_ns: the first counted decision comes 0.27 ns
       after, 0.51 ns before and 0.60 ns after the sink switches at tt,
       ss_cold and ff_hot, against 1.25 ns within 60 ps (design failure note
       "Rounding point of the discharge"); listed in signoff/pending
   * - 24
     - A same-range re-arm could start before vhold returned
     - The same-range re-arm waits 16 clocks; vhold returns within 1 mV in
       27.5 ns at ss_cold (core_conv)
     - logic bench, and modes printing the reset offset of each of its four
       conversions
   * - 25
     - The fault that moves a model figure was aimed at the slowest bench
     - The fault waits for the model and will be aimed at delay_2ns
     - fault_model in signoff/pending
   * - 26
     - A 0.8 ns fine pulse read overrange at tt
     - See the pulse-width record
     - short_pulse in signoff/pending

4 Review of the model, the flow and the datasheet
=================================================

The model, the flow of ctrl and the datasheet were reviewed at revision
e523299, with a clean-clone CI run and nominal runs of the ratio testbench at
every corner. The following table gives each finding, the repair and the run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Finding
     - Repair
     - Covered by, with the figures
   * - 37
     - The charge and discharge currents moved with process by up to 18
       percent from an exact reference, because the pre-mirror copy's drain
       followed vdd and the PMOS threshold
     - Cascoded diode stack at the pin gating one cascode per range above the
       copy, range switches below the cascodes at the density of the pin's
       switch, line diodes closed through replica switches and cascodes
       (failure note "Mirror bank currents over corners")
     - ratio bench, row current_error (project's own): current_error_pct 0.45, 3.80 and 3.35 percent at tt, ss_cold and ff_hot, the worse of both currents and both ranges (fine 80.13 and 5.02 uA at tt, 76.96 and 4.82 uA at ss_cold, 82.04 and 5.15 uA at ff_hot; coarse 8.02 and 4.02, 7.72 and 3.86, 8.21 and 4.13 uA), met against 5 percent (clean-clone CI run of revision d257803)
   * - 38
     - The fine-tap fault reran the whole-circuit 2 ns conversion at three
       corners, 1,261 s of the faults stage
     - The fault now fails the ratio bench's row ratio_error (project's own,
       within 1 percent at every corner and range, nominal)
     - ratio bench, row ratio_error: with the fault the fine ratio reads +99.50 percent at tt, so the fault is caught; the faults stage took 204 s in the clean-clone CI run of revision d257803, against 1,262 s at e523299
   * - 39
     - The model agreed with the transistors at 2 ns by construction, since
       its window, injection and sink terms came from a 2 ns conversion
     - The core terms come from the core ramp deck and core windows of 1 and
       3 ns, and the timing terms from a 3 ns conversion
     - model bench at every corner, row model_agreement: the model's count 14, 14 and 13 equals the transistors' 14, 14 and 13 at tt, ss_cold and ff_hot (codes 13.54 against 13.74, 14.08 against 14.16, 13.27 against 13.02; clean-clone CI run of revision d257803)
   * - 40
     - The model's linearity ignored the charge window that never opens
     - The steering pair's opening threshold, from core windows of 0 to
       0.5 ns, in the model's charge term
     - model bench, stretch row model_inl: 1.24, 1.50 and 1.23 LSB over 0.2 to 3.9 ns at tt, ss_cold and ff_hot, missed, most of it in the short windows that leave the steering pair part way (clean-clone CI run of revision d257803; note "Pyrtic converter model", Section 6)
   * - 41
     - The datasheet offered a dead-time monitor, gave no range for vdrv and
       the inputs, no enabled supply current, and no condition for its
       average power
     - The datasheet gives every mode's edges and thresholds, the rising-edge
       limit of the delay mode, the input bound above vdd, the supply
       current with en held high and the condition of the 1.93 uW
     - supply_en bench at every corner and range, inmux_range bench
       (datasheet "Pyrtic datasheet")
   * - 42
     - CI printed make's last line, not the count
     - .ci/run prints the count line of make on a fresh clone and fails
       without it
     - .ci/run's log: count=14 from make on a fresh clone (clean-clone CI run of revision d257803)

5 Review of the drawn core
==========================

The converter with its drawn core was reviewed at revision dbf9f8b, cell by
cell, against a clean-clone CI run, and a reviewer read the revised plan. The
following table gives each finding, the repair and the run that covers it.
Findings 27, 28 and 32 are repaired by the core's redraw for timing, which is
not built yet, so they stay open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Finding
     - Repair
     - Covered by, with the figures
   * - 27
     - The core's wiring, not its circuit, sets the extracted errors (window,
       vhold drift, reset offset)
     - Open. A compact steering tile with abutted drivers and no router
     - hold_node and window_skew on the pending list; since finding 45 the
       window is within 30 ps only as offsetting core and ctrl shares
   * - 28
     - The discharge start reaches the sink 1.16 to 2.06 ns after its clock
       edge, so the rounding point is the largest error term
     - In part. The discharge starts a whole period ahead of the first
       sample, which centres the rounding point over the corners; the
       matched paths are not built
     - rounding_point on the pending list
   * - 29
     - The dead time of a half bridge cannot be read
     - Pins fall1, fall2 and swap, 16 matrix gates of one size and driver,
       and the select decode in ctrl (note "Control logic edge selection and event order")
     - logic bench over every edge selection; delay_fall row, +1.81, +3.06
       and +1.12 LSB at tt, ss_cold and ff_hot (clean-clone CI run of
       revision d257803, pending list); the swap case +1.81 LSB at tt
       (signoff sim of revision fac8fe9)
   * - 30
     - The fixture's transmission-line delay sets the run time
     - One slewed node in the fixture in place of the line, used by every
       bench; an event-driven XSPICE delay was built first and ran slower,
       so it was replaced (record "Pyrtic bench delay element")
     - record "Pyrtic bench delay element": delay_2ns at tt took 642.8 s of CPU with the line, 715.6 s with an event-driven XSPICE element, which was therefore replaced, and 348.7 s with a slewed node; pulse_20ns 425.2 s, modes 969.7 s and power 770.2 s with the slewed node
   * - 31
     - A falling input decides later than a rising one
     - Not repaired. Three cells were tried (design failure notes "Decision time of cmp_ct" and "Small-swing summing node of cmp_ct"); 20 uA top sources balanced the directions but lost the r10 case over mismatch, so the cell is unchanged
     - cmp_ct bench, pulse_skew_ps at every corner: 112.4, 113.6 and 65.7 ps at tt, ss_cold and ff_hot (record "cmp_ct start and stop comparator record"); delay_fall on the pending list
   * - 32
     - The comparator clock's replica switches the opposite way to its twin
     - Open, with finding 28
     - rounding_point on the pending list
   * - 33
     - A stop just before the start reads as a valid 0
     - A cross-coupled nand pair orders the raw start and stop edges ahead
       of the window flops. In the delay mode a stop first sets ovr, in the
       other modes it is ignored
     - logic bench (stops 0.1, 0.3 and 0.6 ns first, delay and pulse
       modes); delay_2ns at tt with swap = 1, fall2 = 1 and the stop edge
       0.3 ns first reads 63 with ovr set (signoff sim of revision d562903)
   * - 34
     - An integer start-up correction cannot remove a fractional offset
     - Not built. The replica correction is a later mode
     - none yet
   * - 35
     - CI moves past the 30-minute aim
     - The slewed-node fixture delay, the fine-tap fault on the ratio
       bench, and the core's configuration run beside the whole circuit's
     - the closing clean-clone CI run, of revision 6e3d82c: 44 minutes 21
       seconds on 8 cores (specification group 2,451 s, faults 193 s),
       against 59 minutes 32 seconds at e523299; over the 30-minute aim
       (pending list, run_time)
   * - 36
     - The start and stop comparators' delays differ by about 80 ps sigma
     - Not repaired, with finding 31. The cmp_ct bench now prints decision_ns (0.545, 0.717 and 0.497 ns) and the pair difference
     - row cmp_pair_mismatch (project's own, 30 samples at tt): 158.0 ps at three sigma against 60 ps, on the pending list;
       delay_2ns_mismatch
   * - 43
     - A 2.0 ns delay read +2.11 LSB at ss_cold on a 50 ps step, hidden by the
       benches' 100 ps step, and both range ends set ovr
     - Discharge started a period ahead of the first sample, two-finger
       steering gates (note "Count reading high at the slow corner")
     - delay_2ns, pulse_2ns and range_end rows
   * - 44
     - The buffer loops had 50 to 58 degrees on the extracted core
     - Buffer rows of their own, inner nodes on short spines
     - hold_loop on the extracted core, twelve states: 68.6, 73.6 and 64.0
       degrees
   * - 45
     - The 4.0 ns fine end read 27 with ovr at ss_cold: steering-driver
       complement inputs lagged behind 42 to 52 fF
     - Transmission gates three times wider (note "Fine range end over full
       scale at the slow corner")
     - range_end, delay_2ns

6 Recorded runs
===============

The following runs cover findings that no row judges. Each was made with
`signoff sim signoff/pyrtic.toml BENCH --corner CORNER` on the schematic of
the whole circuit, with ctrl as its kit cells.

The window residual of finding 6 is read by delay_2ns as window_skew_ps: the
width of the charge window at the steering pair of the TVC, timed midway
between the gate edges of the pair, less the interval between the rising
outputs of the start and stop comparators. The following table gives it for
the 2.0 ns delay on the first circuit.

=========  ==============  =============
Corner     window_skew_ps  delay_2ns LSB
=========  ==============  =============
tt         -122            -0.8
ss_cold    -184            +0.2
ff_hot     -76             -0.8
=========  ==============  =============

The residual is larger than the 30 ps that the plan budgets for window
forming, so it stays open in signoff/pending. The delay row is still met at
every corner.

For finding 9 the lead bench runs the delay mode with vin2 rising 2 ns before
vin1, both staying high. At tt the stop edge was ignored, the window was
closed by the time-out, and the result was code 60 with ovr set, followed by a
normal re-arm.

For case S3 the range_step bench runs coarse, fine and coarse conversions on
one enable. Its run at ss_cold did not finish within the 30 minutes that
signoff allows a run, so it gave no figure; the case is covered by the logic
bench alone and the transistor run is listed in signoff/pending.
