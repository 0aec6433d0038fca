# =============================================================================
# test_bench.py                   model bench readers, fits and runs
# =============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import pyrtic_model as model  # noqa: E402
import spice  # noqa: E402

Failed = spice.SimulationFailed

COMPARATOR  = model.Comparator(d0=250e-12, flux=8e-16, order=1.5)
DRIVES      = [("s1", 0.01, 17.8), ("s2", 0.03, 23.2), ("s3", 0.1, 35.0), ("s4", 0.3, 45.0),
               ("r1", 0.6, 9.6), ("r2", 0.6, 4.8), ("r3", 0.6, 1.92), ("r4", 0.6, 0.96),
               ("r5", 0.6, 0.48)]
EDGE_SLOPE  = 4.418e6
LATCH_A     = 0.55e-9
LATCH_TAU   = 70e-12
BELOW_LEADS = [500, 400, 300, 200, 100, 50, 0, -50, -100, -140]
ABOVE_LEADS = [-190, -250, -400]
EDGE_LAG    = -165e-12


# -----------------------------------------------------------------------------
# Block logs at a known answer
# -----------------------------------------------------------------------------
def printed(**figures):
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def drive_log():
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for node, overdrive, slope in DRIVES:
        delay = model.comparator_delay(COMPARATOR, slope * 1e9, overdrive)
        lines += ["tin                 =  5.019672e-09",
                  f"drive_case {node} {overdrive} {slope} {delay * 1e12:.9g}"]
    return "\n".join(lines) + "\n" + printed(cases=9, stop_load_ps=-30.406)


def front_log():
    return printed(pin_interval_ps=2974.6, input_interval_ps=2996.3,
                   start_slope_v_ns=1.8229, stop_slope_v_ns=1.9476, start_drive_v=0.5852,
                   stop_drive_v=0.5760, start_delay_ps=729.4, stop_delay_ps=674.5,
                   event_interval_ps=2941.4)


def timing_log():
    return printed(event_ps=2991.9, logic_skew_ps=-47.4, gate_skew_ps=-3.5, window_skew_ps=24.7,
                   reset_offset_mv=4.3916, reset_before_mv=-0.1542, charge_mv=204.5534,
                   held_mv=208.1, rounding_ns=0.18675, ramp_ns=48.529, vhold_drift_mv=1.1333,
                   held_drift_mv=-1.5327, hold_shift_mv=-1.27)


SINK_LAG    = 1.2e-9
SINK_DROPS  = [(0.5, 0.27), (1, 0.47), (2, 0.78), (4, 1.36), (8, 2.43), (16, 4.44)]
SHORT_CASES = [(0, 0, 0.06), (0.1, 0.0967, 0.06), (0.2, 0.1976, 0.06), (0.3, 0.2976, 0.07),
               (0.4, 0.3976, 8.94), (0.5, 0.498, 17.18), (0.7, 0.6976, 30.0)]
LONG_CASES  = [(1, 0.998, 0.9425, 8e-3), (1.5, 1.498, 1.4925, 5e-3), (3, 2.998, 3.0425, 2e-3)]


def ramp_log():
    lines = [f"charge_point {k / 10:g} {0.0685 * k / 10:.6g}" for k in range(31)]
    # spans as the deck lists them, lowest first, the sink's turn-on on top
    levels = [0.0309 + k * 0.0218 for k in range(8)]
    slopes = [0.00434] * 7 + [0.00409]
    lines += [f"discharge_span {level:.6g} {slope}" for level, slope in zip(levels, slopes)]
    lines += [f"sink_drop {drop:g} {time:g}" for drop, time in SINK_DROPS]
    bottom_ns = SINK_LAG * 1e9 + (0.2227 - 0.02) / 0.00434
    return "\n".join(lines) + "\n" + printed(sink_v=0.2227, bottom_v=0.02, bottom_ns=bottom_ns)


def windows_log(short=SHORT_CASES, long=LONG_CASES):
    lines = [f"window_case {length:g} {gate:g} {rise:g} 0 0.2" for length, gate, rise in short]
    for length, gate, pair, close in long:
        rise = 1e3 * (68.5e6 * pair * 1e-9 + close)
        lines.append(f"window_case {length} {gate} {rise:.9g} {pair} 1.2")
    return "\n".join(lines) + "\n"


def edge_log():
    lines = []
    for case, lead in enumerate(BELOW_LEADS + ABOVE_LEADS, start=1):
        if lead in BELOW_LEADS:
            overdrive = EDGE_SLOPE * (lead * 1e-12 - EDGE_LAG)
            settle = (LATCH_A - LATCH_TAU * math.log(overdrive)) * 1e12
            after = -9.85e-06
        else:
            settle, after = 0, 1.19995
        lines += ["tcross              =  1.853716e-08",
                  f"edge_case {case} {lead} 1.1999 {after} {settle:.6f}"]
    return "\n".join(lines) + "\n" + printed(slope_mv_ns=EDGE_SLOPE * 1e-6, clock_ps=2500, level_v=0.6)


def noise_log():
    return printed(trip_offset_mv=-0.7809, ct_level_v=0.600018, eod_gain=2.30924,
                   tap_ohm=68152.3, ct_in_v=0.00128585, eod_out_v=0.00142343,
                   core_out_v=0.000297868, tap_density="3.44117E-08", tap_hz="1E+06")


def block_logs():
    return {"cmp_ct_drive": drive_log(), "front": front_log(), "timing": timing_log(),
            "core_ramp": ramp_log(), "core_windows": windows_log(), "eod_edge": edge_log(),
            "noise": noise_log()}


def without(text, name):
    return "\n".join(line for line in text.split("\n") if not line.startswith(name))


def ramp_core(levels, slopes, lag=0.0):
    times = np.linspace(0, 4e-9, 41)
    return model.Core(times, 68.5e6 * times, np.asarray(levels, dtype=float),
                      np.asarray(slopes, dtype=float), lag)


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------
def test_drive_cases_in_volts_and_seconds():
    text = ("drive_case s1 0.01 17.7662 3193.21\n"
            "tout                =  6.889864e-09\n"
            "drive_case r1 0.6 9.6 680.049\n"
            "drive_case r5 0.6 0.48 857.522\n"
            "stop_load_ps = -3.040600000e+01\n")
    cases, load = bench.drive_cases(text)
    assert cases == pytest.approx(np.array([[0.01, 17.7662e9, 3193.21e-12],
                                            [0.6, 9.6e9, 680.049e-12],
                                            [0.6, 0.48e9, 857.522e-12]]), rel=1e-9)
    assert load == pytest.approx(-30.406e-12, rel=1e-9)


def test_drive_cases_need_three_cases_and_the_stop_load():
    two = "drive_case s1 0.01 17.7 3193\ndrive_case r1 0.6 9.6 680\nstop_load_ps = -30\n"
    with pytest.raises(Failed, match="2 cases"):
        bench.drive_cases(two)
    with pytest.raises(Failed, match="stop_load_ps"):
        bench.drive_cases(without(drive_log(), "stop_load_ps"))


def test_charge_curve_in_seconds():
    text = ("charge_point 0 0\ncharge_point 0.1 0.00345\n"
            "charge_point 0.2 0.0077\ncharge_point 0.3 0.0129\n")
    times, rises = bench.charge_curve(text)
    assert times == pytest.approx([0, 0.1e-9, 0.2e-9, 0.3e-9], rel=1e-9, abs=1e-21)
    assert rises == pytest.approx([0, 0.00345, 0.0077, 0.0129])


def test_charge_curve_out_of_order_or_short():
    with pytest.raises(Failed, match="out of order"):
        bench.charge_curve("charge_point 0 0\ncharge_point 0.2 0.0077\n"
                           "charge_point 0.1 0.00345\ncharge_point 0.3 0.0129\n")
    with pytest.raises(Failed, match="missing"):
        bench.charge_curve("charge_point 0 0\ncharge_point 0.1 0.00345\n")


def test_discharge_spans_drop_the_highest_and_sort():
    text = ("discharge_span 0.0700 0.00435\n"
            "discharge_span 0.2700 0.00409\n"
            "discharge_span 0.0366 0.00434\n"
            "discharge_span 0.1033 0.00436\n")
    levels, slopes = bench.discharge_spans(text)
    assert levels == pytest.approx([0.0366, 0.0700, 0.1033])
    assert slopes == pytest.approx([4.34e6, 4.35e6, 4.36e6])


def test_discharge_spans_that_rise_or_are_too_few():
    with pytest.raises(Failed, match="does not fall"):
        bench.discharge_spans("discharge_span 0.03 0.0043\ndischarge_span 0.07 -0.0001\n"
                              "discharge_span 0.10 0.0043\n")
    with pytest.raises(Failed, match="fewer than three"):
        bench.discharge_spans("discharge_span 0.03 0.0043\ndischarge_span 0.07 0.0043\n")


def test_sink_start_in_volts_and_seconds():
    drop, time = bench.sink_start("sink_drop 0.5 0.27\nsink_drop 1 0.47\nsink_drop 2 0.78\n")
    assert drop == pytest.approx([0.5e-3, 1e-3, 2e-3])
    assert time == pytest.approx([0.27e-9, 0.47e-9, 0.78e-9])


@pytest.mark.parametrize("text", [
    "sink_drop 0.5 0.27\nsink_drop 1 0.47\n",
    "sink_drop 1 0.47\nsink_drop 0.5 0.27\nsink_drop 2 0.78\n",
    "sink_drop 0.5 0.47\nsink_drop 1 0.27\nsink_drop 2 0.78\n",
    "sink_drop 0.5 -0.1\nsink_drop 1 0.27\nsink_drop 2 0.78\n",
])
def test_sink_start_short_out_of_order_or_before_the_sink(text):
    with pytest.raises(Failed):
        bench.sink_start(text)


def test_window_cases_in_seconds_and_volts():
    cases = bench.window_cases(windows_log())
    assert len(cases) == 10
    assert cases[4] == pytest.approx((0.4e-9, 0.3976e-9, 8.94e-3, 0.0), abs=1e-15)
    assert cases[-1][3] == pytest.approx(3.0425e-9, abs=1e-15)


@pytest.mark.parametrize("drop", ["window_case 1 ", "window_case 3 ", "window_case 0 "])
def test_window_cases_without_a_needed_case(drop):
    with pytest.raises(Failed):
        bench.window_cases(without(windows_log(), drop))


def test_window_cases_longest_leaves_the_pair_part_way():
    text = windows_log().replace(" 3.0425 ", " 0 ")
    with pytest.raises(Failed, match="longest"):
        bench.window_cases(text)


def test_window_cases_switch_then_part_way():
    text = windows_log().replace(" 1.4925 ", " 0 ")
    with pytest.raises(Failed, match="part way"):
        bench.window_cases(text)


def test_window_cases_out_of_order_or_garbled():
    lines = windows_log().strip().split("\n")
    lines[4], lines[5] = lines[5], lines[4]
    with pytest.raises(Failed):
        bench.window_cases("\n".join(lines))
    with pytest.raises(Failed, match="unparsed"):
        bench.window_cases(windows_log() + "window_case 0.6 0.6 20\n")


def test_long_terms_of_each_switched_case_of_1_ns_and_longer():
    core = ramp_core([0.05, 0.15], [4.34e6] * 2)
    long = bench.long_terms(core, bench.window_cases(windows_log()))
    assert [gate for gate, _, _ in long] == pytest.approx([0.998e-9, 1.498e-9, 2.998e-9],
                                                          abs=1e-15)
    assert [skew for _, skew, _ in long] == pytest.approx([-55.5e-12, -5.5e-12, 44.5e-12],
                                                          abs=1e-16)
    assert [close for _, _, close in long] == pytest.approx([8e-3, 5e-3, 2e-3], abs=1e-9)


def test_short_rise_takes_every_window_left_part_way():
    # a slow corner: the 1 ns window still leaves the pair part way
    short = SHORT_CASES + [(1, 0.997, 26.55)]
    cases = bench.window_cases(windows_log(short, LONG_CASES[1:]))
    gates, rises = bench.short_rise(cases)
    assert gates[-1] == pytest.approx(0.997e-9)
    assert rises[-1] == pytest.approx(26.55e-3)
    core = ramp_core([0.05, 0.15], [4.34e6] * 2)
    assert [gate for gate, _, _ in bench.long_terms(core, cases)] == pytest.approx(
        [1.498e-9, 2.998e-9], abs=1e-15)


def test_edge_cases_in_seconds_with_the_after_decision():
    text = ("edge_case 1 533.21 1.1999 -9.85156E-06 1076.99\n"
            "edge_case 12 -21.22 1.1999 -9.84959E-06 1224.73\n"
            "edge_case 15 -174.33 1.1999 1.19995 0\n"
            "edge_case 18 -407.22 1.1999 1.19995 0\n"
            "level_v = 0.6\n")
    cases = bench.edge_cases(text)
    assert [below for _, below, _ in cases] == [True, True, False, False]
    assert [lead for lead, _, _ in cases] == pytest.approx([533.21e-12, -21.22e-12,
                                                            -174.33e-12, -407.22e-12])
    assert [settle for _, _, settle in cases] == pytest.approx([1076.99e-12, 1224.73e-12, 0, 0])


def test_edge_case_below_before_its_edge():
    text = ("edge_case 1 533.21 1.1999 -9.85E-06 1076.99\n"
            "edge_case 2 485.08 -9.8E-06 -9.85E-06 1083.61\n"
            "edge_case 15 -174.33 1.1999 1.19995 0\n"
            "edge_case 18 -407.22 1.1999 1.19995 0\n"
            "level_v = 0.6\n")
    with pytest.raises(Failed, match="below before its edge"):
        bench.edge_cases(text)


def test_edge_cases_all_below_before_their_edges():
    text = "".join(f"edge_case {case} {lead} 2e-06 -9.85E-06 1100\n"
                   for case, lead in enumerate([300, 100, -100, -300], start=1)) + "level_v = 0.6\n"
    with pytest.raises(Failed, match="below before its edge"):
        bench.edge_cases(text)


def test_edge_cases_without_their_level():
    text = "".join(f"edge_case {case} {lead} 1.1999 1.19995 0\n"
                   for case, lead in enumerate([300, 100, -100, -300], start=1))
    with pytest.raises(Failed, match="level_v"):
        bench.edge_cases(text)


# -----------------------------------------------------------------------------
# Effective lag
# -----------------------------------------------------------------------------
LAG_CASES = [(320e-12, True, 1.1e-9), (180e-12, True, 1.2e-9), (60e-12, True, 1.3e-9),
             (-20e-12, False, 0.0), (-130e-12, False, 0.0), (-250e-12, False, 0.0)]


@pytest.mark.parametrize("cases", [LAG_CASES, LAG_CASES[::-1]], ids=["falling", "rising"])
def test_effective_lag_between_the_last_below_and_first_above(cases):
    assert bench.effective_lag(cases) == pytest.approx(20e-12, abs=1e-18)


@pytest.mark.parametrize("flags", [
    [False, True, False, True, True, True],
    [False] * 6,
    [True] * 6,
    [True, True, True, False, False, False],
], ids=["twice", "never_below", "never_above", "reversed"])
def test_effective_lag_needs_one_flip_from_above_to_below(flags):
    leads = [-250e-12, -130e-12, -20e-12, 60e-12, 180e-12, 320e-12]
    with pytest.raises(Failed, match="flip once"):
        bench.effective_lag([(lead, flag, 0.0) for lead, flag in zip(leads, flags)])


# -----------------------------------------------------------------------------
# Fits
# -----------------------------------------------------------------------------
def test_comparator_fit_recovers_d0_and_order():
    cases = np.array([[overdrive, slope * 1e9, model.comparator_delay(COMPARATOR, slope * 1e9,
                                                                      overdrive)]
                      for _, overdrive, slope in DRIVES])
    found, rms = bench.fit_comparator(cases)
    assert found.d0 == pytest.approx(250e-12, abs=0.5e-12)
    assert found.order == pytest.approx(1.5, abs=0.01)
    assert found.flux == pytest.approx(8e-16, rel=0.05)
    assert rms < 0.1e-12


def test_latch_fit_recovers_a_and_tau():
    overdrives = np.logspace(-4, -2, 7)
    delays = 0.55e-9 - 70e-12 * np.log(overdrives)
    delay_a, delay_tau = bench.fit_latch(overdrives, delays)
    assert delay_a == pytest.approx(0.55e-9, rel=1e-6)
    assert delay_tau == pytest.approx(70e-12, rel=1e-6)


def test_latch_delay_that_rises_with_overdrive():
    overdrives = np.logspace(-4, -2, 7)
    with pytest.raises(Failed, match="does not fall"):
        bench.fit_latch(overdrives, 0.55e-9 + 70e-12 * np.log(overdrives))


def test_sink_lag_of_a_linear_discharge():
    core = ramp_core([0.05, 0.15, 0.25], [4.34e6] * 3)
    ramp = 0.1425855 / 4.34e6 + 0.19e-9
    assert bench.sink_lag(core, 0.1425855, ramp) == pytest.approx(0.19e-9, abs=1e-15)


def test_sink_lag_of_a_sloped_discharge():
    # slope 4 mV/ns at vhold rising by 1 mV/ns every 100 mV
    core = ramp_core([0.05, 0.15, 0.25], [4.5e6, 5.5e6, 6.5e6])
    top = 0.2
    travel = math.log((4e6 + 10e6 * top) / 4e6) / 10e6
    assert bench.sink_lag(core, top, travel + 0.3e-9) == pytest.approx(0.3e-9, abs=1e-13)


def test_sink_lag_to_a_bottom_level():
    core = ramp_core([0.05, 0.15, 0.25], [4.34e6] * 3)
    ramp = (0.2227 - 0.02) / 4.34e6 + 1.2e-9
    assert bench.sink_lag(core, 0.2227, ramp, 0.02) == pytest.approx(1.2e-9, abs=1e-15)
    assert bench.sink_lag(core, 0.2227, ramp) == pytest.approx(1.2e-9 - 0.02 / 4.34e6, abs=1e-15)


def test_noise_density_ratio_against_4ktr():
    assert bench.noise_density_ratio(4.0704e-9, 1e3, 300) == pytest.approx(1.0, abs=1e-4)
    assert bench.noise_density_ratio(8.1407e-9, 1e3, 300) == pytest.approx(2.0, abs=1e-4)
    assert bench.noise_density_ratio(3.44117e-8, 68152.3, 300.15) == pytest.approx(1.02382,
                                                                                  abs=1e-5)


def test_ratio_terms_in_percent_with_sign():
    terms = bench.ratio_terms({"ratio_fine": "ratio = 16.16\n",
                               "ratio_coarse": "ratio = 1.97\n"})
    assert terms["ratio_fine"] == pytest.approx(16.16)
    assert terms["ratio_fine_error_pct"] == pytest.approx(1.0)
    assert terms["ratio_coarse"] == pytest.approx(1.97)
    assert terms["ratio_coarse_error_pct"] == pytest.approx(-1.5)


def test_ratio_terms_of_the_fine_range_alone():
    terms = bench.ratio_terms({"ratio_fine": "ratio = 15.92\n"})
    assert terms == pytest.approx({"ratio_fine": 15.92, "ratio_fine_error_pct": -0.5})


# -----------------------------------------------------------------------------
# Parameters from every block log
# -----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def fitted():
    with pytest.MonkeyPatch.context() as patch:
        patch.delenv("SIGNOFF_TEMP", raising=False)
        return bench.parameters(block_logs())


def test_parameters_carry_each_figure(fitted):
    _, terms = fitted
    assert terms["comparator_d0_ps"] == pytest.approx(250, abs=0.5)
    assert terms["comparator_order"] == pytest.approx(1.5, abs=0.01)
    assert terms["stop_load_ps"] == pytest.approx(-30.406)
    assert terms["sink_lag_ns"] == pytest.approx(1.2, abs=1e-6)
    assert terms["eod_lag_ps"] == pytest.approx(-165, abs=1e-9)
    assert terms["eod_slope_mv_ns"] == pytest.approx(4.418)
    assert terms["latch_tau_ps"] == pytest.approx(70, rel=1e-5)
    assert terms["close_first_ns"] == pytest.approx(0.998)
    assert terms["close_first_mv"] == pytest.approx(8.0, abs=1e-6)
    assert terms["close_3ns_mv"] == pytest.approx(2.0, abs=1e-6)
    assert terms["close_mv"] == pytest.approx(5.0, abs=1e-6)
    assert terms["full_window_ns"] == pytest.approx(0.998)
    assert terms["reset_mv"] == pytest.approx(-0.1542)
    assert terms["gate_skew_ps"] == pytest.approx(-3.5)
    assert terms["short_last_mv"] == pytest.approx(30.0)


def test_parameters_take_the_timing_terms_alone(fitted):
    found, _ = fitted
    assert found.window.skew == pytest.approx(24.7e-12)
    assert found.window.v_reset == pytest.approx(-0.1542e-3)
    assert found.window.v_hold == pytest.approx(-1.27e-3)
    assert found.window.rounding == pytest.approx(0.18675e-9)
    assert found.front.interval_source == pytest.approx(3e-9)


def test_parameters_held_rise_at_two_nanoseconds(fitted):
    found, _ = fitted
    # gate window 1.9965 ns, a third of the way from the 1.5 to the 3 ns window
    share = (1.9965 - 1.498) / 1.5
    pair = 1.9965e-9 + (-5.5e-12 + share * 50e-12)
    close = 5e-3 - share * 3e-3
    assert model.held_rise(found, 2e-9) == pytest.approx(68.5e6 * pair + close, abs=1e-9)


def test_parameters_long_terms_of_each_switched_window(fitted):
    found, _ = fitted
    assert found.core.long_window == pytest.approx([0.998e-9, 1.498e-9, 2.998e-9], abs=1e-15)
    assert found.core.long_skew == pytest.approx([-55.5e-12, -5.5e-12, 44.5e-12], abs=1e-16)
    assert found.core.long_close == pytest.approx([8e-3, 5e-3, 2e-3], abs=1e-9)


def test_parameters_do_not_read_the_timing_charge_or_ramp(fitted):
    logs = block_logs()
    logs["timing"] = logs["timing"].replace("charge_mv = 204.5534", "charge_mv = 409.1")
    logs["timing"] = logs["timing"].replace("ramp_ns = 48.529", "ramp_ns = 97.0")
    found, _ = bench.parameters(logs)
    assert model.analog_code(found, 2e-9) == pytest.approx(model.analog_code(fitted[0], 2e-9))


def test_parameters_noise_terms(fitted):
    found, terms = fitted
    assert found.noise.end_of_discharge == pytest.approx(0.00142343 / 2.30924)
    assert terms["tap_noise_ratio"] == pytest.approx(1.02382, abs=1e-5)


@pytest.mark.parametrize("deck, name", [
    ("cmp_ct_drive", "stop_load_ps"),
    ("front", "stop_slope_v_ns"),
    ("timing", "gate_skew_ps"),
    ("timing", "reset_before_mv"),
    ("timing", "hold_shift_mv"),
    ("core_ramp", "discharge_span"),
    ("core_ramp", "sink_drop"),
    ("core_ramp", "bottom_v"),
    ("core_windows", "window_case"),
    ("eod_edge", "slope_mv_ns"),
    ("noise", "tap_ohm"),
])
def test_parameters_with_a_figure_missing(deck, name):
    logs = block_logs()
    logs[deck] = without(logs[deck], name)
    with pytest.raises(Failed):
        bench.parameters(logs)


# -----------------------------------------------------------------------------
# Garbled output
# -----------------------------------------------------------------------------
def test_figures_take_the_last_value():
    text = "ramp_ns = 31\nRAMP_NS = 33.04\n"
    assert spice.figures("timing", text, ["ramp_ns"]) == {"ramp_ns": 33.04}


@pytest.mark.parametrize("text", [
    "charge_mv = 137\n",
    "ramp_ns = \n",
    "ramp_ns = 33\nramp_ns = -nan\n",
], ids=["absent", "empty", "not_a_number"])
def test_figures_without_the_name(text):
    with pytest.raises(Failed, match="no ramp_ns"):
        spice.figures("timing", text, ["ramp_ns"])


@pytest.mark.parametrize("line", ["drive_case r1 0.6 9.6", "drive_case r1 0.6 9.6 680.049 12"],
                         ids=["short", "long"])
def test_tagged_row_of_the_wrong_width(line):
    with pytest.raises(Failed, match="unparsed line"):
        spice.tagged(f"drive_case s1 0.01 17.77 3193.21\n{line}\n", "drive_case", 4)


def test_tagged_reads_only_its_own_tag():
    text = "drive_cases 9\n  drive_case s1 0.01 17.77 3193.21\ncharge_point 0 0\n"
    assert spice.tagged(text, "drive_case", 4) == [["s1", "0.01", "17.77", "3193.21"]]


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------
def failing_run(name, deck, params=None, folder=None):
    raise Failed(f"{name}: ngspice exit 1")


def test_main_fails_when_a_run_fails(monkeypatch, capsys):
    monkeypatch.setattr(bench.spice, "run", failing_run)
    assert bench.main([]) != 0
    assert "ngspice exit 1" in capsys.readouterr().err


def test_main_ratio_fails_when_its_run_fails(monkeypatch, capsys):
    monkeypatch.setattr(bench.spice, "run", failing_run)
    assert bench.main(["--ratio"]) != 0
    assert "ratio_fine" in capsys.readouterr().err


def test_main_ratio_reports_the_fine_range(monkeypatch, capsys):
    runs = []
    monkeypatch.setattr(bench.spice, "run",
                        lambda name, deck, params=None, folder=None:
                        runs.append((name, params)) or "ratio = 16.08\n")
    assert bench.main(["--ratio"]) == 0
    assert runs == [("ratio_fine", {"coarse": "0"})]
    out = capsys.readouterr().out
    assert "ratio_fine = 16.08" in out
    assert "ratio_fine_error_pct = 0.5" in out


def test_main_fails_on_a_missing_figure(monkeypatch, capsys):
    logs = block_logs()
    logs["delay_2ns"] = "count = 13\n"
    monkeypatch.setattr(bench, "simulate", lambda names: logs)
    assert bench.main([]) != 0
    assert "code_analog" in capsys.readouterr().err


@pytest.mark.parametrize("transistor", [12, 13, 15])
def test_main_reports_the_count(monkeypatch, capsys, transistor):
    logs = block_logs()
    logs["delay_2ns"] = f"count = {transistor}\ncode_analog = 12.8\n"
    logs["ratio_fine"] = "ratio = 16.08\n"
    logs["ratio_coarse"] = "ratio = 2.01\n"
    monkeypatch.setattr(bench, "simulate", lambda names: logs)
    assert bench.main([]) == 0
    out = spice.figures("model", capsys.readouterr().out,
                        ["model_count", "model_code", "model_crossing_code", "transistor_count",
                         "agreement_lsb", "crossing_gap_lsb", "eod_lag_ps",
                         "ratio_coarse_error_pct"])
    assert out["model_count"] == 13
    assert out["transistor_count"] == transistor
    assert out["agreement_lsb"] == abs(13 - transistor)
    assert out["model_crossing_code"] == pytest.approx(out["model_code"] + 165e-12 / 2.5e-9,
                                                       abs=1e-5)
    assert out["crossing_gap_lsb"] == pytest.approx(out["model_crossing_code"] - 12.8, abs=1e-4)
    assert out["eod_lag_ps"] == pytest.approx(-165)
    assert out["ratio_coarse_error_pct"] == pytest.approx(0.5)


# -----------------------------------------------------------------------------
# Deck composition
# -----------------------------------------------------------------------------
DECK = """\
range deck for the compose check
.include benches/fixture.spice
.INCLUDE /abs/cells/pyrtic.spice
.param tdelay=2n lsb=156.25p
.param tdis='coarse > 0.5 ? 70n : 60n'
.param tc={trst+10n} trst=300n
.csparam tdelay={tdelay} tc={tc}
.end
"""


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    kit = tmp_path / "pdk" / spice.KIT_CELLS
    kit.parent.mkdir(parents=True)
    kit.write_text("")
    for variable, name in (("SIGNOFF_HEADER", "header.spice"),
                           ("SIGNOFF_NETLIST", "netlist.spice")):
        (tmp_path / name).write_text("")
        monkeypatch.setenv(variable, str(tmp_path / name))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return tmp_path


def compose(folder, params=None, text=DECK):
    deck = folder / "deck.sp"
    deck.write_text(text)
    return spice.compose(deck, params).split("\n")


def test_compose_heads_the_deck_with_the_signoff_files(signoff):
    lines = compose(signoff)
    assert lines[:4] == ["range deck for the compose check",
                         f".include {signoff / 'header.spice'}",
                         f".include {signoff / 'netlist.spice'}",
                         f".include {signoff / 'pdk' / spice.KIT_CELLS}"]


def test_compose_makes_includes_absolute(signoff):
    lines = compose(signoff)
    assert f".include {ROOT / 'benches/fixture.spice'}" in lines
    assert ".include /abs/cells/pyrtic.spice" in lines


@pytest.mark.parametrize("params, line", [
    ({"tdelay": "3n"}, ".param tdelay=3n lsb=156.25p"),
    ({"lsb": "78.125p"}, ".param tdelay=2n lsb=78.125p"),
    ({"tdis": "65n"}, ".param tdis=65n"),
    ({"tdis": "'coarse > 0.5 ? 80n : 50n'"}, ".param tdis='coarse > 0.5 ? 80n : 50n'"),
    ({"tc": "{trst+20n}"}, ".param tc={trst+20n} trst=300n"),
    ({"trst": "200n"}, ".param tc={trst+10n} trst=200n"),
])
def test_compose_sets_a_param(signoff, params, line):
    lines = compose(signoff, params)
    assert line in lines
    assert ".csparam tdelay={tdelay} tc={tc}" in lines


def test_compose_sets_a_quoted_expression(signoff):
    text = DECK.replace("tdis='coarse > 0.5 ? 70n : 60n'", "tdis=90n")
    lines = compose(signoff, {"tdis": "'coarse > 0.5 ? 70n : 60n'"}, text)
    assert ".param tdis='coarse > 0.5 ? 70n : 60n'" in lines


@pytest.mark.parametrize("name", ["tnone", "td", "dis", "lay"])
def test_compose_unknown_param(signoff, name):
    with pytest.raises(Failed, match=f"no .param {name}"):
        compose(signoff, {name: "1n"})


def test_compose_bench_ranges(signoff):
    lines = spice.compose(ROOT / "benches/ratio.sp", {"coarse": "1"}).split("\n")
    assert ".param coarse=1" in lines
    assert ".param tdis='coarse > 0.5 ? 70n : 60n'" in lines


# -----------------------------------------------------------------------------
# ngspice runs
# -----------------------------------------------------------------------------
DIVIDER = """\
divider for the run check
.param rload=1k
v1 in 0 1
r1 in out 1k
r2 out 0 {rload}
.control
op
let half = v(out)
print half
.endc
.end
"""

RC = """\
rc step for the run check
v1 in 0 pulse(0 1 1n 10p 10p 5n 20n)
r1 in out 1k
c1 out 0 1p
.tran 10p 10n
.control
run
{check}
.endc
.end
"""


def test_run_returns_the_log(signoff):
    deck = signoff / "divider.sp"
    deck.write_text(DIVIDER)
    text = spice.run("divider", deck, {"rload": "3k"}, folder=signoff)
    assert spice.figures("divider", text, ["half"])["half"] == pytest.approx(0.75)
    assert (signoff / "divider" / "run.sp").is_file()
    assert (signoff / "divider" / "run.log").read_text() == text


@pytest.mark.parametrize("check", [
    "meas tran tx when v(out)=2 rise=1",
    "let x = v(nowhere)",
    "meas tran tn when v(nowhere)=0.5 rise=1",
], ids=["measure", "node", "measured_node"])
def test_run_with_an_error_line(signoff, check):
    deck = signoff / "rc.sp"
    deck.write_text(RC.format(check=check))
    with pytest.raises(Failed, match="rc: ngspice exit"):
        spice.run("rc", deck, folder=signoff)


def test_run_of_a_netlist_that_stops(signoff):
    deck = signoff / "stop.sp"
    deck.write_text("unknown cell for the run check\nv1 in 0 1\nx1 in out nocell\nr2 out 0 1k\n"
                    ".op\n.end\n")
    with pytest.raises(Failed, match="stop: ngspice exit"):
        spice.run("stop", deck, folder=signoff)


def test_run_with_a_non_zero_exit(signoff):
    deck = signoff / "quit.sp"
    deck.write_text(DIVIDER.replace("print half", "print half\nquit 3"))
    with pytest.raises(Failed, match="quit: ngspice exit 3"):
        spice.run("quit", deck, folder=signoff)
