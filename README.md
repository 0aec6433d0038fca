# Pyrtic

Pyrtic is an on-die dead-time and edge-rate monitor for the gate drivers of a multiphase buck
converter, on IHP SG13G2 with 1.2 V sg13_lv MOS. It is a dual-slope time-to-digital converter
that reads the delay, pulse width, or 10 to 90 percent rise or fall time of two gate-drive
signals as a 6-bit count, for an adaptive dead-time loop and for production screens. The fine
range has 156.25 ps steps up to 4 ns and the coarse range 1.25 ns steps up to 40 ns.

Two continuous-time comparators turn the edges of vin1 and vin2 into start and stop events. The
control logic forms the charge window between them, and a current-steering time-to-voltage
converter charges a 1 pF capacitor during the window. The capacitor is then discharged at a small
current while the logic counts the 400 MHz clock, and a clocked comparator ends the count. The
charge and discharge currents never stop. Outside the window they flow into a hold node that a
unity-gain buffer keeps at the capacitor's rest voltage, so the current sources see no step when
the window opens. The count is T x Ich / (Idis x Tclk), so only the current ratio and the clock
set the gain.

## 1 Block diagram

```
 vin1 vin2 vdrv              iref                      clk en mode1 mode0 range
   |   |    |                  |                        |  |    |     |     |
 +-v---v----v--+      +--------v--------+         +-----v--v----v-----v-----v--+
 | inmux       |      | core            |         | ctrl (kit cells on vddl)   |
 | 16 TGs      |      |  mirrors        |<-chg----|  wake, arm, window, hold,  |
 | rhigh ladder|      |  tvc, 1 pF      |<-dis----|  count, re-arm, time-out  |
 +--+------+---+      |  hold buffer    |<-rst----|                            |
    |start |stop      +---+--------+----+         +--+-----------+--------+----+
 +--v--+ +-v---+          | vcap   | vhold         ^ eod       ^ events | count done
 |cmp  | |cmp  |      +---v--------v----+          |           |        | ovr ready
 |_ct  | |_ct  |      | cmp_eod         |----------+           |   +----v-----------+
 +--+--+ +--+--+      +-----------------+                      |   | pwr: header,   |
    +--------+------------ start_evt, stop_evt ----------------+   | isolation, rst |
                                                                   +----------------+
```

## 2 Pins

The following table lists the pins of the top cell pyrtic.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vdrv | supply | gate-driver supply, top of the reference ladder, 1.08 to 1.32 V and at most 19 mV above vdd |
| vin1, vin2 | in | gate-drive signals, 0 to vdrv, read at 10, 50 and 90 percent of vdrv |
| iref | in | 5 uA from a current source on vdd, such as the kit PMOS mirror of every testbench, with no capacitance on the pin beyond the source's own. Capacitance on the pin delays the settling after en rises and raises the average power. The current is sunk to vss with the pin at 0.45 to 0.81 V (ratio bench, ff_hot to ss_cold). |
| clk | in | 400 MHz count clock |
| en | in | 1 converts, 0 powers down |
| mode1, mode0 | in | 00 rise time of vin1, 01 fall time, 10 pulse width of vin1, 11 delay from an edge of one input to an edge of the other |
| range | in | 0 fine (80 uA / 5 uA), 1 coarse (8 uA / 4 uA) |
| fall1, fall2 | in | falling edge of vin1 or vin2 in place of the rising one (delay mode); fall1 = 1 reads the low time in pulse mode |
| swap | in | vin2's edge starts and vin1's edge stops (delay mode) |
| count5 to count0 | out | result |
| done | out | one-clock strobe of a new result |
| ovr | out | overrange, held until the next result |
| ready | out | armed for the next conversion |

## 3 Operation

When en rises, the header powers the logic rail, ctrl leaves reset once the rail is up, samples
mode and range, applies them at once and waits 40 clocks while biases, ladder and hold buffer
settle. It then arms the event flip-flops and asserts ready. The start event opens the window and
the stop event closes it. After two clocks of hold, the discharge starts on a rising clock edge
and the count is the number of samples, one on each later rising edge, that saw the capacitor
above the hold node. The sink switches 0.7 to 1.9 ns after that edge, about half a period ahead
of the first sample, so the count rounds to the nearest code.
The result and a one-clock done pulse follow, and the converter re-arms while en stays high:
after 16 clocks when the range is unchanged, after 40 clocks when it changed. Mode and range are
sampled at the start of each re-arm, so the host sets them for the next conversion before done.
A window that stays open past full scale is closed by a time-out and sets ovr, and so does a count
above full scale (code 26 fine, 32 coarse). When en falls, biases, ladder and matrix switch off
at once and the logic rail is discharged, so the count is read before en falls.

Raise en only once vdd, vdrv and the reference current are within their operating range. With en
held high while the supply ramps up, the first result is wrong, and later results are right.

The edge pins are sampled with mode and range. With the high side's gate on vin1 and the low
side's on vin2, an NMOS high side's two dead times are read with fall1 = 1 (vin1 falling to vin2
rising) and with swap = 1 and fall2 = 1 (vin2 falling to vin1 rising). A stop edge that comes
between arming and the start edge is never read as a count. In the delay mode it sets ovr, since
there it means shoot-through, and in the other modes it is ignored and the window waits for the
next stop edge. The average power of the results table holds with en raised for each conversion
and the edges arriving at ready, as in the power bench; each nanosecond spent armed adds the armed
power of Section 5.3 of "Pyrtic datasheet" for that time. With en held high the monitor draws 0.48
to 0.77 mA from vdd while armed and up to 0.96 mA during wake (supply_en bench, revision 5dbb8e9),
and the datasheet gives that current for each range at each corner.

## 4 Results

The following table gives each row of the specification's limits, and the project's own rows
after them, with its figure at each corner, on the whole circuit with the drawn core simulated
from its extracted layout (capacitance only) and ctrl as its kit cells, at a 50 ps maximum step.
Every figure in the table, and every other one that names no run, is from the clean-clone CI run of
revision 82c7934 (`env -u HOME CI=true .ci/run`).
The corners are tt (1.2 V, 27 C),
ss_cold (ss, 1.08 V, -40 C, passives wcs) and ff_hot (ff, 1.32 V, 85 C, passives bcs).

| Row | Bench | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| delay_2ns | delay_2ns | within 2 LSB | -0.67 | +0.42 | -0.63 | met |
| delay_2ns_mismatch | delay_2ns, 10 fixed-seed samples at tt | within 2 LSB | -1.57 to +0.37 | | | met |
| pulse_20ns | pulse_20ns | within 1 LSB | +0.11 | +0.20 | +0.07 | met |
| rise_1ns | rise_1ns | within 3 LSB | +1.50 | +1.35 | +1.53 | met |
| ratio_mismatch | ratio (core alone), 30 samples at tt | sigma/mean at most 1 % | fine 0.61 %, coarse 0.82 % | | | met |
| power | power | at most 2.5 uW | 2.12 uW | | | met (209.5 pJ a conversion, 24.0 nW idle) |
| wake | delay_2ns | at most 150 ns | 109.8 ns | 110.3 ns | 107.0 ns | met |
| leakage | leakage | at most 500 nA | | | 414.9 nA | met |
| hold_stability | hold_loop, both loops opened in the extracted core, twelve states | at least 60 deg | 68.57 | 73.59 | 63.94 | met |
| function_tt, function | modes | at most 3 LSB | 1.52 | 2.34 | 1.52 | met |
| logic_bench | logic (Icarus) | 0 failures | 0 | | | met |
| logic_reset | logic (Icarus) | 0 unknown outputs | 0 | | | met |
| model_agreement | model, from block runs and a 3 ns conversion, against its own whole-circuit 2 ns run | at most 1 LSB | 0 (12 and 12) | 0 (13 and 13) | 1 (11 and 12) | met |
| flow_setup | flow, worst of the kit's slow and fast Liberty | slack at least 0 | 0.0329 ns | | | met |
| flow_hold | flow, worst of the kit's slow and fast Liberty | slack at least 0 | 0.1045 ns | | | met |
| flow_violations | flow, routing, antenna and block DRC | no violation | 0 | | | met, with the DRC deck's density rules off (flow_density, pending) |
| delay_2ns_stretch (stretch) | delay_2ns | within 1 LSB | -0.67 | +0.42 | -0.63 | printed, met |
| model_inl (stretch) | model, 0.2 to 3.9 ns | at most 1 LSB | 0.62 | 1.70 | 0.25 | printed, ss_cold outside |
| core_area (stretch) | layout | reported | 46,413 um2 | | | printed |
| range_end (own) | range_end, 4.0 ns fine and 40 ns coarse | no ovr | 26 and 32 | 26 and 32 | 25 and 32 | met |
| delay_fall (own) | delay_fall, vin1 falling to vin2 rising | within 2 LSB | +0.89 | +2.14 | +0.16 | not met at ss_cold, pending |
| pulse_2ns (own) | pulse_2ns, 2 ns high pulse between 200 ps edges | within 3 LSB | +0.14 | +2.51 | +0.07 | met |
| ratio_error (own) | ratio, nominal | within 1 % | fine +0.21 %, coarse -0.09 % | fine +0.29 %, coarse +0.04 % | fine +0.22 %, coarse -0.74 % | met |
| current_error (own) | ratio, nominal, worse of the two currents and the two ranges | within 5 % | 0.45 % | 3.80 % | 3.35 % | met |
| cmp_pair_mismatch (own) | cmp_pair (the cmp_ct pair alone), 30 fixed-seed samples at tt | mean and 3 sigma at most 60 ps | 139.1 ps | | | not met, pending |

delay_2ns and pulse_20ns also print each term of the error budget. In delay_2ns the window at the
steering pair is 16.9, 14.9 and 2.6 ps shorter than the interval between the comparator outputs at
tt, ss_cold and ff_hot, within the 30 ps budget only as a sum: the core adds +33.6, +53.9 and +25.4
ps and ctrl -50.3, -78.6 and -44.6 ps (a copy of range_end with ctrl's window nodes saved, signoff
sim of revision 6096599), each share over 30 ps (pending list, window_skew); in pulse_20ns, whose
two edges pass one comparator in opposite directions, it is 46.8, 38.4 and 19.9 ps shorter (-0.04
LSB of the coarse range at most). In delay_2ns the rounding point of the discharge is 1.73, 1.15 and
1.99 ns after the sink switches against 1.25 ns within 60 ps (-0.19, +0.04 and -0.30 LSB), vhold
drifts 4.10, 4.98 and 8.05 mV, and vcap stands 0.82, 2.20 and 1.01 mV above vhold midway through the
window's opening edge, against 1 mV; these three are on the pending list. The 4.0 ns fine end reads
26, 26 and 25 without ovr (analog codes 25.61, 25.79 and 24.84), so the fine range reaches full
scale at every corner; the steering drivers' transmission gates are sized for the window from ctrl's
window gate to the pair, so the core alone stretches a 2 ns window by 33.9, 57.5 and 24.7 ps
(core_conv, signoff sim of revision 82c7934; design failure note "Fine range end over full scale at
the slow corner").
In delay_fall the start comparator, with vin1 falling on its minus input, decides sooner than the
stop comparator with vin2 rising on its plus input, so the count carries a comparator term of +0.87,
+1.69 and +0.59 LSB at tt, ss_cold and ff_hot, and it misses its 2 LSB at ss_cold by 0.14 LSB. With
200 ps edges on the cmp_ct testbench a falling input decides later instead, and with 1 ns edges
sooner (note "cmp_ct start and stop comparator record").

The drawn core has its own configuration, signoff/core.toml, with DRC, LVS, extraction and the
row core_ratio_mismatch on the extracted core at every corner (design note "Converter core
layout"). In the same CI run it ended in SIGNOFF PASS: DRC and LVS clean, core.area_um2 46,413
um2, core_ratio_mismatch 0.60 % at worst over 30 samples at tt on the extracted core, and the
layout fault failing LVS.

The clean-clone CI run of revision 82c7934 took 79 minutes 7 seconds on 8 cores (specification
group 4,496 s, faults 230 s, the core's configuration beside them), and ended in SIGNOFF OPEN for
the whole circuit and SIGNOFF PASS for the core, with make on a fresh clone printing count=12. For
its first 9 minutes two whole-circuit runs of a design trial shared the cores. It is the first
whole CI run with the pulse and rise runs ending where done falls and the leakage run halved. It
is far over the specification's aim of 30 minutes and the project's limit of 45, because the
whole-circuit runs take nearly two thirds of the CPU time (pending list, run_time; design failure
note "CI run time over CI's own limit").

The block benches were also run where the supply and temperature ranges cross the sign-off
corners (`make crossings`, outside CI, record "Pyrtic block benches at crossings", before the
edge selection); the budgets missed there are on the pending list under crossings.

The four planted faults were caught by `signoff run` in the clean-clone CI runs of revisions
89f5c12, fa5d770 and 82c7934; the figures of each fault given here are from the clean-clone CI run of revision d257803. The count without its latency compensation fails the logic bench (214 failures over the
RTL run and the run of the flow's synthesised netlist, also with this revision's ctrl). The header driven by en fails the leakage row (848,167 nA against
500 nA at ff_hot on Sparse 1.3). The layout script that routes one fine charge unit's drain to
vdump fails LVS of the core. One unit of the fine discharge tap left out (in the mirror bank, with
a dummy in its place in the drawn row) moves the fine ratio by +99.5 percent and fails the ratio
bench's row ratio_error, and fails `make model-ratio`, the model's ratio check (fault
fine_tap_unit_model). The open items, with their reasons and best figures, are in signoff/pending.

The model of the converter, its terms and its limits are described in the note "Pyrtic converter
model", and its sweeps over supply and temperature in the record "Pyrtic model sweep". The
datasheet in doc ("Pyrtic datasheet") gives these rows with the delay sweep, the model's figures,
the shortest delay and the plots.

## 5 Sign-off

The project needs `signoff`, the sign-off command of this workplace. It runs the benches at the
corners and mismatch samples of signoff/pyrtic.limits.toml and holds each figure to the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which CI prints.

The two commands are:

```
make        # synthesises ctrl and runs the 2 ns conversion at typical, printing the count
make test   # what CI runs: synthesis, the logic bench, the tests of the flow, the model and the record scripts, the core layout and signoff run of both configurations
```

`make test` needs ngspice 45, Yosys with read_slang, Icarus Verilog, OpenROAD, KLayout, the
OpenROAD flow scripts under FLOW_HOME, Python 3 with the klayout module, numpy, scipy and pytest,
the IHP SG13G2 kit under PDK_ROOT and `signoff` on the PATH. .ci/run checks for them, installs
make, Python 3 and git where they are missing, and installs numpy, scipy and pytest with pip (or
as Debian packages where pip is refused). It runs `make test`, and beside it `make`
on a fresh clone of the commit in build/fresh, so the first command is checked as a new user runs
it.

## 6 Files

The following table lists the folders.

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit a block, and the top level pyrtic.spice |
| rtl | ctrl.sv, the conversion control |
| flow | the OpenROAD flow configuration of ctrl, its constraints, its run script and the parser of its reports (`make flow`, `make flow-bench`) |
| model | the converter model (pyrtic_model.py), its block decks, the command bench that fits it and checks it on transistors (bench.py) and the ratio check of the fine-tap fault |
| tools | Yosys script, the generator of build/ctrl/ctrl.spice, the copy of the kit's cell models that Icarus compiles, the scripts of the crossing, pulse-width, delay and model records (`make crossings`, `make sweep-pulse`, `make sweep-delay`, `make model-sweep`) and of the datasheet's plots (`make plots`) |
| benches | ngspice decks, one a row figure, and the shared bench drivers |
| layout | core.py, which draws the converter core with the kit's PCells into build/gds/core.gds, and plot.py, which makes doc/core_layout.png from it |
| crossings | the configuration of the passive crossing corners, outside CI |
| tests | the Icarus logic bench with the kept cells' delays for its gate-level run, the tests of the flow's report parser and of the model, and the planted faults |
| signoff | both sign-off configurations (pyrtic and core), the locked limits and the pending list |
| doc | the datasheet, design review findings, the core layout note, the flow note, the model note, the note on edge selection and event order, the comparator note, the crossing, pulse-width, delay, model and error-term records; doc/failures holds the notes on design failures with their index |
