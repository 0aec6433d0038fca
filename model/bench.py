#!/usr/bin/env python3
# =============================================================================
# bench.py                      model fit and its 2 ns check
# =============================================================================
"""Fits the model to block runs at one corner and checks it on transistors.

Run by signoff as the command bench model, in $SIGNOFF_DIR, with
$SIGNOFF_HEADER and $SIGNOFF_NETLIST set for the corner. With --ratio it
runs the ratio bench alone and prints the model's ratio terms. With --sweep
it leaves out the whole-circuit run and writes the model's fine-range
transfer curve and its jitter against the input edge rate into
$SIGNOFF_DIR, for the records of make model-sweep."""

import argparse
import concurrent.futures
import csv
import dataclasses
import math
import os
import pathlib
import sys

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import pyrtic_model as model  # noqa: E402
import spice  # noqa: E402

BOLTZMANN = 1.380649e-23
TCLK = 2.5e-9
LSB = 156.25e-12
DELAY = 2e-9
CALIBRATION_DELAY = 3e-9
INL_DELAYS = np.arange(0.2e-9, 3.9e-9 + 1e-12, 0.1e-9)
CURVE_DELAYS = np.arange(0.1e-9, 4.0e-9 + 1e-12, 0.05e-9)
EDGE_SLOPES = [0.1e9, 0.2e9, 0.5e9, 1e9, 2e9, 5e9]
RATIO_NOMINAL = {0: 16.0, 1: 2.0}
SHORT_LIMIT = 0.55e-9
LONG_WINDOWS = (1e-9, 3e-9)
BLOCK_WORKERS = 2

DECKS = {
    "cmp_ct_drive": "model/decks/cmp_ct_drive.sp",
    "front":        "model/decks/front.sp",
    "timing":       "model/decks/timing.sp",
    "core_ramp":    "model/decks/core_ramp.sp",
    "core_windows": "model/decks/core_windows.sp",
    "noise":        "model/decks/noise.sp",
    "eod_edge":     "model/decks/eod_edge.sp",
    "ratio_fine":   "benches/ratio.sp",
    "ratio_coarse": "benches/ratio.sp",
    "delay_2ns":    "benches/delay_2ns.sp",
}
PARAMS = {"ratio_fine": {"coarse": "0"}, "ratio_coarse": {"coarse": "1"},
          "delay_2ns": {"tdelay": "2n"}, "front": {"tdelay": "3n"}}


# -----------------------------------------------------------------------------
# Reading the runs
# -----------------------------------------------------------------------------
def drive_cases(text):
    """cmp_ct cases as (overdrive V, slope V/s, delay s) and the stop's load."""
    rows = spice.tagged(text, "drive_case", 4)
    if len(rows) < 3:
        raise spice.SimulationFailed(f"cmp_ct_drive: {len(rows)} cases in its log")
    cases = np.array([[float(od), float(slope) * 1e9, float(delay) * 1e-12]
                      for _, od, slope, delay in rows])
    load = spice.figures("cmp_ct_drive", text, ["stop_load_ps"])["stop_load_ps"] * 1e-12
    return cases, load


def edge_cases(text):
    """cmp_eod cases as (lead of the edge over the crossing s, below, settle s).

    Every case must have decided "above" on the edge before."""
    rows = spice.tagged(text, "edge_case", 5)
    if len(rows) < 4:
        raise spice.SimulationFailed(f"eod_edge: {len(rows)} cases in its log")
    level = spice.figures("eod_edge", text, ["level_v"])["level_v"]
    values = np.array(rows, dtype=float)
    if np.any(values[:, 2] < level):
        raise spice.SimulationFailed("eod_edge: a case decided below before its edge")
    return [(lead * 1e-12, after < level, settle * 1e-12)
            for _, lead, _, after, settle in values]


def effective_lag(cases):
    """Midpoint between the latest crossing still read "below" and the earliest
    read "above", as the edge's lead over the crossing; the decisions must flip
    exactly once along the lead."""
    ordered = sorted(cases)
    flags = [below for _, below, _ in ordered]
    flips = sum(1 for a, b in zip(flags, flags[1:]) if a != b)
    if flips != 1 or flags[0] or not flags[-1]:
        raise spice.SimulationFailed("eod_edge: decisions do not flip once from above to below")
    index = flags.index(True)
    return (ordered[index - 1][0] + ordered[index][0]) / 2


def charge_curve(text):
    """Rise of vcap against time from the window's opening."""
    rows = np.array(spice.tagged(text, "charge_point", 2), dtype=float)
    if len(rows) < 4 or np.any(np.diff(rows[:, 0]) <= 0):
        raise spice.SimulationFailed("core_ramp: charge curve missing or out of order")
    return rows[:, 0] * 1e-9, rows[:, 1]


def sink_start(text):
    """Time from the sink's switching to each drop of vcap (V, s), in order."""
    rows = np.array(spice.tagged(text, "sink_drop", 2), dtype=float)
    if len(rows) < 3 or np.any(np.diff(rows[:, 0]) <= 0) or np.any(np.diff(rows[:, 1]) <= 0):
        raise spice.SimulationFailed("core_ramp: sink drops missing or out of order")
    if rows[0, 1] <= 0:
        raise spice.SimulationFailed("core_ramp: a sink drop before the sink switched")
    return rows[:, 0] * 1e-3, rows[:, 1] * 1e-9


def discharge_spans(text):
    """Discharge slope (V/s) at each level (V) of vcap above vhold."""
    rows = np.array(spice.tagged(text, "discharge_span", 2), dtype=float)
    if len(rows) < 3:
        raise spice.SimulationFailed("core_ramp: fewer than three discharge spans")
    # The highest span holds the sink's turn-on, which the sink lag carries.
    rows = rows[np.argsort(rows[:, 0])][:-1]
    if np.any(rows[:, 1] <= 0):
        raise spice.SimulationFailed("core_ramp: a discharge span does not fall")
    return rows[:, 0], rows[:, 1] * 1e9


def window_cases(text):
    """Core windows as (set length s, gate window s, held rise V, pair window s).

    The pair window is 0 where the window leaves the steering pair part way.
    Needs the case without a window, three short ones, and the 1 and 3 ns
    cases. Every case from the first that switches the pair on must switch
    it, and the 3 ns case must."""
    rows = np.array(spice.tagged(text, "window_case", 5), dtype=float)
    if len(rows) < 5 or np.any(np.diff(rows[:, 0]) <= 0) or rows[0, 0] != 0:
        raise spice.SimulationFailed("core_windows: cases missing or out of order")
    cases = [(length * 1e-9, gate * 1e-9, rise * 1e-3, pair * 1e-9)
             for length, gate, rise, pair, _ in rows]
    lengths = [case[0] for case in cases]
    for length in LONG_WINDOWS:
        if not any(math.isclose(length, found, rel_tol=1e-3) for found in lengths):
            raise spice.SimulationFailed(f"core_windows: no {length * 1e9:g} ns case")
    if sum(1 for case in cases if 0 < case[0] <= SHORT_LIMIT) < 3:
        raise spice.SimulationFailed("core_windows: fewer than three short cases")
    if np.any(np.diff([case[1] for case in cases[1:]]) <= 0) or cases[1][1] <= 0:
        raise spice.SimulationFailed("core_windows: gate windows out of order")
    switched = [case[3] > 0 for case in cases]
    if not switched[-1]:
        raise spice.SimulationFailed("core_windows: the longest window leaves the pair part way")
    if any(a and not b for a, b in zip(switched, switched[1:])):
        raise spice.SimulationFailed("core_windows: a longer window than one that switches "
                                     "the pair leaves it part way")
    return cases


def short_rise(cases):
    """Held rise against the gate window, for every window that leaves the
    pair part way, from the case without a window up."""
    short = [case for case in cases if case[3] <= 0]
    return np.array([case[1] for case in short]), np.array([case[2] for case in short])


def long_terms(core, cases):
    """Gate window, pair window less gate window, and held rise less the
    charge curve at the pair window, for each window of 1 ns and longer that
    switches the pair."""
    return [(gate, pair - gate, rise - model.charge(core, pair))
            for length, gate, rise, pair in cases
            if pair > 0 and length >= LONG_WINDOWS[0] * (1 - 1e-3)]


# -----------------------------------------------------------------------------
# Fits
# -----------------------------------------------------------------------------
def fit_comparator(cases):
    """Least-squares d0, order and flux of the integrator law over every case.

    The flux spans many decades with the order, so its logarithm is fitted,
    from several starting orders. Returns the comparator and the rms residual
    in seconds."""
    def build(x):
        return model.Comparator(d0=x[0] * 1e-9, flux=10.0 ** x[2], order=x[1])

    def residual(x):
        comparator = build(x)
        return [(model.comparator_delay(comparator, slope, od) - delay) * 1e9
                for od, slope, delay in cases]

    best = None
    for order in (0.5, 1.0, 1.5, 2.0):
        start = [0.3, order, math.log10(1e-11) - 9 * (order - 1)]
        solution = least_squares(residual, x0=start, bounds=([0, 0.2, -40], [5, 4, 0]))
        if solution.success and (best is None or solution.cost < best.cost):
            best = solution
    if best is None:
        raise spice.SimulationFailed("comparator fit did not converge")
    rms = math.sqrt(np.mean(np.square(best.fun))) * 1e-9
    return build(best.x), rms


def fit_latch(overdrives, delays):
    """Latch delay a - tau ln(Vod) through the decision delays."""
    slope, intercept = np.polyfit(np.log(overdrives), delays, 1)
    if slope >= 0:
        raise spice.SimulationFailed("cmp_eod: decision delay does not fall with overdrive")
    return intercept, -slope


def sink_lag(core, top, ramp, bottom=0.0):
    """Time a discharge from top to bottom takes beyond its slopes."""
    levels = np.linspace(bottom, top, 201)
    rates = np.array([model.discharge_slope(core, level) for level in levels])
    return ramp - float(np.trapezoid(1.0 / rates, levels))


def noise_density_ratio(density, ohms, kelvin):
    """Tap noise density over that of the tap's resistance, sqrt(4kTR)."""
    return density / math.sqrt(4 * BOLTZMANN * kelvin * ohms)


# -----------------------------------------------------------------------------
# Parameters from the runs
# -----------------------------------------------------------------------------
def parameters(logs):
    """Model parameters and the figures that they come from."""
    cases, load_stop = drive_cases(logs["cmp_ct_drive"])
    comparator, fit_rms = fit_comparator(cases)

    front_names = ["input_interval_ps", "start_slope_v_ns", "stop_slope_v_ns",
                   "start_drive_v", "stop_drive_v", "event_interval_ps"]
    f = spice.figures("front", logs["front"], front_names)
    front = model.Front(interval_source=CALIBRATION_DELAY,
                        interval_input=f["input_interval_ps"] * 1e-12,
                        slope_start=f["start_slope_v_ns"] * 1e9,
                        slope_stop=f["stop_slope_v_ns"] * 1e9,
                        drive=(f["start_drive_v"] + f["stop_drive_v"]) / 2,
                        load_stop=load_stop)

    times, rises = charge_curve(logs["core_ramp"])
    levels, slopes = discharge_spans(logs["core_ramp"])
    core = model.Core(charge_time=times, charge_rise=rises, discharge_level=levels,
                      discharge_slope=slopes, sink_lag=0.0)
    r = spice.figures("core_ramp", logs["core_ramp"], ["sink_v", "bottom_v", "bottom_ns"])
    if r["sink_v"] <= r["bottom_v"] or r["bottom_ns"] <= 0:
        raise spice.SimulationFailed("core_ramp: sink level or bottom time out of order")
    core.sink_lag = sink_lag(core, r["sink_v"], r["bottom_ns"] * 1e-9, r["bottom_v"])
    core.start_drop, core.start_time = sink_start(logs["core_ramp"])

    windows = window_cases(logs["core_windows"])
    core.short_window, core.short_rise = short_rise(windows)
    long = long_terms(core, windows)
    if not long:
        raise spice.SimulationFailed("core_windows: no window of 1 ns or longer switches the pair")
    core.full_window = min(case[1] for case in windows if case[3] > 0)
    core.long_window, core.long_skew, core.long_close = (np.array(column) for column in zip(*long))

    # The timing run is 3 ns long, away from the 2 ns of the comparison, and
    # gives only the window forming and hold-node terms.
    t = spice.figures("timing", logs["timing"],
                      ["event_ps", "gate_skew_ps", "window_skew_ps", "reset_before_mv",
                       "rounding_ns", "hold_shift_mv", "vhold_drift_mv", "charge_mv",
                       "held_mv", "ramp_ns"])
    window = model.Window(skew=t["window_skew_ps"] * 1e-12,
                          v_close=float(np.mean(core.long_close)),
                          v_reset=t["reset_before_mv"] * 1e-3,
                          v_hold=t["hold_shift_mv"] * 1e-3,
                          rounding=t["rounding_ns"] * 1e-9,
                          gate_skew=t["gate_skew_ps"] * 1e-12)

    cases = edge_cases(logs["eod_edge"])
    lag = effective_lag(cases)
    edge_slope = spice.figures("eod_edge", logs["eod_edge"], ["slope_mv_ns"])["slope_mv_ns"] * 1e6
    below = [(edge_slope * (lead - lag), settle) for lead, is_below, settle in cases if is_below]
    delay_a, delay_tau = fit_latch([od for od, _ in below], [settle for _, settle in below])
    eod = model.EndOfDischarge(lag=lag, delay_a=delay_a, delay_tau=delay_tau)

    n = spice.figures("noise", logs["noise"],
                      ["ct_in_v", "eod_out_v", "eod_gain", "core_out_v", "tap_density", "tap_ohm"])
    if n["eod_gain"] <= 0:
        raise spice.SimulationFailed("noise: cmp_eod gain is not positive")
    noise = model.Noise(comparator=n["ct_in_v"], end_of_discharge=n["eod_out_v"] / n["eod_gain"],
                        core=n["core_out_v"])

    found = model.Parameters(tclk=TCLK, comparator=comparator, front=front, core=core,
                             window=window, eod=eod, noise=noise)
    timing_events = t["event_ps"] * 1e-12
    timing_held = window.v_reset + model.held_rise(found, timing_events)
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    terms = {
        "comparator_d0_ps":      comparator.d0 * 1e12,
        "comparator_order":      comparator.order,
        "comparator_fit_rms_ps": fit_rms * 1e12,
        "stop_load_ps":          load_stop * 1e12,
        "event_model_ps":        model.event_interval(found, CALIBRATION_DELAY) * 1e12,
        "event_front_ps":        f["event_interval_ps"],
        "event_2ns_ps":          model.event_interval(found, DELAY) * 1e12,
        "window_skew_ps":        t["window_skew_ps"],
        "gate_skew_ps":          t["gate_skew_ps"],
        "close_first_ns":        core.long_window[0] * 1e9,
        "close_first_mv":        core.long_close[0] * 1e3,
        "close_3ns_mv":          core.long_close[-1] * 1e3,
        "pair_first_ps":         core.long_skew[0] * 1e12,
        "pair_3ns_ps":           core.long_skew[-1] * 1e12,
        "full_window_ns":        core.full_window * 1e9,
        "close_mv":              window.v_close * 1e3,
        "close_2ns_mv":          float(np.interp(DELAY, core.long_window, core.long_close)) * 1e3,
        "short_0p4ns_mv":        float(np.interp(0.4e-9, core.short_window, core.short_rise)) * 1e3,
        "short_last_mv":         core.short_rise[-1] * 1e3,
        "reset_mv":              t["reset_before_mv"],
        "hold_shift_mv":         t["hold_shift_mv"],
        "drift_mv":              t["vhold_drift_mv"],
        "rounding_ns":           t["rounding_ns"],
        "sink_lag_ns":           core.sink_lag * 1e9,
        "check_3ns_held_mv":     timing_held * 1e3,
        "timing_3ns_held_mv":    t["held_mv"],
        "check_3ns_ramp_ns":     model.ramp_time(found, timing_held) * 1e9,
        "timing_3ns_ramp_ns":    t["ramp_ns"],
        "eod_lag_ps":            lag * 1e12,
        "eod_slope_mv_ns":       edge_slope * 1e-6,
        "latch_tau_ps":          delay_tau * 1e12,
        "tap_noise_ratio":       noise_density_ratio(n["tap_density"], n["tap_ohm"], kelvin),
    }
    return found, terms


def ratio_terms(logs):
    """Current ratio of both ranges through the model's ratio error."""
    terms = {}
    for coarse, name in ((0, "fine"), (1, "coarse")):
        key = f"ratio_{name}"
        if key not in logs:
            continue
        ratio = spice.figures(key, logs[key], ["ratio"])["ratio"]
        terms[f"{key}"] = ratio
        terms[f"{key}_error_pct"] = 100 * model.ratio_error(ratio, RATIO_NOMINAL[coarse])
    return terms


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def simulate(names):
    """Every run, the whole circuit beside the blocks; any failure raises.

    At most three ngspice runs go at once: the whole circuit and two blocks."""
    whole = [name for name in names if name == "delay_2ns"]
    blocks = [name for name in names if name != "delay_2ns"]
    workers = len(whole) + BLOCK_WORKERS
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(spice.run, name, DECKS[name], PARAMS.get(name))
                   for name in whole + blocks}
        return {name: future.result() for name, future in futures.items()}


def predictions(parameters):
    """The model's 2 ns count and code, and its fine-range linearity and jitter.

    The gain is the slope of the codes over 0.2 to 3.9 ns against one code
    per LSB, in percent."""
    codes = [model.analog_code(parameters, delay) for delay in INL_DELAYS]
    count, _ = model.count(parameters, DELAY)
    return {
        "model_count": count,
        "model_code":  model.analog_code(parameters, DELAY),
        "inl_lsb":     model.integral_nonlinearity(INL_DELAYS, codes),
        "gain_pct":    100 * (np.polyfit(INL_DELAYS, codes, 1)[0] * LSB - 1),
        "jitter_lsb":  model.jitter(parameters, LSB),
    }


def jitter_against_slope(parameters):
    """Jitter estimate with both comparator inputs at each edge rate."""
    rows = []
    for slope in EDGE_SLOPES:
        front = dataclasses.replace(parameters.front, slope_start=slope, slope_stop=slope)
        rows.append((slope * 1e-9, model.jitter(dataclasses.replace(parameters, front=front), LSB)))
    return rows


def write_rows(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def sweep(folder):
    """Block runs only; transfer curve and jitter rows go into folder."""
    names = [name for name in DECKS if name != "delay_2ns"]
    logs = simulate(names)
    found, terms = parameters(logs)
    terms.update(ratio_terms(logs))
    write_rows(folder / "transfer.csv", ["delay_ns", "code", "count"],
               [(f"{delay * 1e9:.2f}", f"{model.analog_code(found, delay):.4f}",
                 model.count(found, delay)[0]) for delay in CURVE_DELAYS])
    write_rows(folder / "jitter.csv", ["edge_v_ns", "jitter_lsb"],
               [(f"{slope:g}", f"{value:.4f}") for slope, value in jitter_against_slope(found)])
    terms.update(predictions(found))
    return terms


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ratio", action="store_true", help="ratio bench and ratio terms only")
    parser.add_argument("--sweep", action="store_true", help="block runs and records only")
    options = parser.parse_args(argv)

    try:
        if options.ratio:
            report(ratio_terms(simulate(["ratio_fine"])))
            return 0
        if options.sweep:
            report(sweep(pathlib.Path(os.environ["SIGNOFF_DIR"])))
            return 0

        logs = simulate(list(DECKS))
        found, terms = parameters(logs)
        terms.update(ratio_terms(logs))

        whole = spice.figures("delay_2ns", logs["delay_2ns"], ["count", "code_analog"])
        figures = predictions(found)
        # code_analog is read at the crossing, so it is compared without the lag
        crossing = figures["model_code"] - model.decision_shift(found) / TCLK
        figures.update({
            "model_crossing_code": crossing,
            "transistor_count":    whole["count"],
            "transistor_code":     whole["code_analog"],
            "agreement_lsb":       abs(figures["model_count"] - whole["count"]),
            "crossing_gap_lsb":    crossing - whole["code_analog"],
        })
        report(terms)
        report(figures)
    except (spice.SimulationFailed, KeyError, ValueError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
