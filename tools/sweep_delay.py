# =============================================================================
# sweep_delay.py                 the datasheet's delay runs on transistors
# =============================================================================
"""Run the datasheet's delay and hold-node points and write doc/delay_sweep.rst.

Usage: python3 tools/sweep_delay.py [--jobs N] [--from-runs | --missing]
"""

import argparse
import concurrent.futures
import csv
import math
import pathlib
import re
import shlex
import subprocess
import sys
import textwrap
import tomllib

from benchruns import collect, command, last_logged, record, revision, section, simulate, table

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/pyrtic.toml"
LIMITS = ROOT / "signoff" / "pyrtic.limits.toml"
RUNS = "build/sweep_delay"
OUTPUT = ROOT / "doc" / "delay_sweep.rst"
NUMBERS = ROOT / "doc" / "delay_sweep.csv"
# the pending list is read by nothing that runs
CIRCUIT = ["cells", "benches", "signoff", "layout", "rtl", ":(exclude)signoff/pending"]

# -----------------------------------------------------------------------------
# Points
# -----------------------------------------------------------------------------
# group, bench, corner, --at values
# vdd is set alone, so vdrv and the input swing stay at the corner's 1.2 V.
# These runs were made when the bench stopped at 180 ns, before done of a
# delay above about 2.2 ns at tt, so the longer delays run to 210 ns.
DELAYS_NS = [0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5]
POINTS = ([("transfer", "delay_2ns", "tt", [f"tdelay={delay}n"] + ["tsim=210n"] * (delay > 2))
           for delay in DELAYS_NS]
          + [("supply", "delay_2ns", "tt", [f"vdd={vdd}"]) for vdd in (1.08, 1.32)]
          + [("temperature", "delay_2ns", "tt", [f"temp={temp}"]) for temp in (-40, 85)]
          + [("corners", "delay_2ns", corner, []) for corner in ("ss_cold", "ff_hot")]
          + [("comparator", "cmp_eod", corner, []) for corner in ("tt", "ss_cold", "ff_hot")])

# the deck's own tdelay, where --at leaves it
DEFAULT_DELAY_NS = 2.0
LSB_NS = 0.15625

FIGURES = {"delay_2ns": ["count", "error_lsb", "code_analog", "vhold_drift_mv",
                         "reset_offset_mv", "window_skew_ps", "rounding_ns"],
           "cmp_eod":   ["kick_mv", "lag_ns"]}
COLUMNS = ["run", "group", "bench", "corner", "tdelay_ns", "vdd", "temp", "state", "revision",
           *FIGURES["delay_2ns"], *FIGURES["cmp_eod"]]

FAILED_MEASURE = re.compile(r"^\s*meas \w+ (?P<name>\w+) .* failed!$", re.M)
ABORT = re.compile(r"Timestep too small; time = (?P<time>\S+),")


def call_folder(bench, corner, at):
    return "/".join([RUNS, corner, "_".join([bench] + [item.replace("=", "_") for item in at])])


def label(bench, corner, at):
    return " ".join([bench, corner, *at])


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
# Every point is its own signoff sim call on one thread with its own folder.

def run(bench, corner, at):
    out = call_folder(bench, corner, at)
    stamp = record(ROOT, out, "revision")
    stamp.unlink(missing_ok=True)
    commit = revision(ROOT)
    simulate(ROOT, CONFIG, bench, corner, out, at)
    stamp.write_text(commit + "\n")


def finished(bench, corner, at):
    return record(ROOT, call_folder(bench, corner, at), "revision").exists()


# -----------------------------------------------------------------------------
# Run logs
# -----------------------------------------------------------------------------
# signoff sim voids a run in which a measure found nothing, and cuts its
# summary line after 30 figures, so the figures are read from the run's own
# log and the call's state from signoff sim.

def reading(bench, text):
    """Figures of one run log, the names missing from it and a note on why."""
    printed = last_logged(text)
    figures = {name: printed[name] for name in FIGURES[bench] if name in printed}
    notes = []

    # The print line of count fails with any figure on it, while the
    # bench's code measure still holds the count read at done.
    if bench == "delay_2ns" and "count" not in figures and "code" in printed:
        figures["count"] = math.floor(printed["code"] + 0.5)
        notes.append("count from the code measure")

    missing = [name for name in FIGURES[bench] if name not in figures]
    if abort := ABORT.search(text):
        notes.append(f"aborted at {1e9 * float(abort['time']):.1f} ns, timestep too small")
    elif missing and (failed := FAILED_MEASURE.search(text)):
        notes.append(f"measure {failed['name']} found nothing")
    elif missing:
        notes.append("no " + ", ".join(missing))
    return figures, missing, "; ".join(notes)


def result(bench, corner, at, root=ROOT):
    """State, figures, note and revision of one point."""
    out = call_folder(bench, corner, at)
    entry = {"state": "not run", "figures": {}, "note": "no finished run", "revision": ""}
    stamp = record(root, out, "revision")
    if not stamp.exists():
        return entry
    entry["revision"] = stamp.read_text().strip()

    _, failed, log = collect(root, bench, out, keep=True)
    logs = sorted((pathlib.Path(root) / out / "spec" / bench).glob("*/run.log"))
    if len(logs) != 1:
        entry.update(state="failed", note=f"{len(logs)} run logs where one was expected")
        return entry
    try:
        text = logs[0].read_text(errors="replace")
    except OSError as error:
        entry.update(state="failed", note=str(error))
        return entry

    figures, missing, note = reading(bench, text)
    if failed and not note:
        note = "signoff sim gave no value" if "gave no value" in log else "signoff sim failed"
    entry.update(figures=figures, note=note,
                 state="failed" if failed or missing else "read")
    return entry


def conditions(corner, at):
    """tdelay in ns, vdd and temperature of one point."""
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    values = {"tdelay_ns": DEFAULT_DELAY_NS, "vdd": corners[corner]["vdd"],
              "temp": corners[corner]["temp"]}
    for item in at:
        name, value = item.split("=", 1)
        if name == "tdelay":
            values["tdelay_ns"] = float(value.rstrip("n"))
        elif name in ("vdd", "temp"):
            values[name] = float(value)
    return values


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

def cell(entry, name, digits):
    value = entry["figures"].get(name)
    if value is None:
        return "failed" if entry["state"] == "failed" else "--"
    if name == "count":
        return f"{value:.0f}"
    return f"{value:+.{digits}f}" if name in ("error_lsb", "kick_mv") else f"{value:.{digits}f}"


DELAY_HEADER = ["count", "error (LSB)", "code_analog", "vhold_drift_mv", "reset_offset_mv",
                "window_skew_ps", "rounding_ns"]
DELAY_DIGITS = [0, 2, 2, 2, 2, 1, 3]


def delay_rows(first, points, results):
    rows = [[first, *DELAY_HEADER, "note"]]
    for name, point in points:
        entry = results[point]
        rows.append([name, *(cell(entry, figure, digits) for figure, digits
                             in zip(FIGURES["delay_2ns"], DELAY_DIGITS)), entry["note"]])
    return rows


def revisions(points, results):
    found = list(dict.fromkeys(results[point]["revision"] for _, point in points
                               if results[point]["revision"]))
    return ", ".join(found) or "none"


def same_circuit(results):
    """A sentence saying whether the runs' revisions differ in the circuit."""
    found = list(dict.fromkeys(entry["revision"] for entry in results.values()
                               if entry["revision"]))
    if len(found) < 2:
        return ""
    differ = [commit for commit in found[1:]
              if subprocess.run(["git", "diff", "--quiet", found[0], commit, "--", *CIRCUIT],
                                cwd=ROOT).returncode != 0]
    if differ:
        return (f"The circuit, benches or configuration of revision {', '.join(differ)} differ "
                f"from those of {found[0]}.")
    return (f"The runs were made on revisions {', '.join(found)}, whose circuit, benches and "
            "configuration are the same.")


def write_numbers(results):
    with open(NUMBERS, "w", newline="") as stream:
        stream.write("# generated by tools/sweep_delay.py (make sweep-delay) from the runs of "
                     "doc/delay_sweep.rst\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for group, bench, corner, at in POINTS:
            point = (bench, corner, tuple(at))
            entry = results[point]
            values = conditions(corner, at)
            if bench != "delay_2ns":
                del values["tdelay_ns"]
            values = {name: f"{value:.6g}" for name, value in (values | entry["figures"]).items()}
            values |= {"run": label(bench, corner, at), "group": group, "bench": bench,
                       "corner": corner, "state": entry["state"], "revision": entry["revision"]}
            writer.writerow([values.get(name, "") for name in COLUMNS])


def document(results):
    def points(group):
        return [(conditions(corner, at), (bench, corner, tuple(at)))
                for name, bench, corner, at in POINTS if name == group]

    transfer = [(f"{values['tdelay_ns']}", point) for values, point in points("transfer")]
    reference = next(point for values, point in points("transfer")
                     if values["tdelay_ns"] == DEFAULT_DELAY_NS)
    supply = [(f"{values['vdd']} V, 27 C", point) for values, point in points("supply")]
    supply.insert(1, ("1.2 V, 27 C", reference))
    temperature = [(f"1.2 V, {values['temp']:.0f} C", point)
                   for values, point in points("temperature")]
    temperature.insert(1, ("1.2 V, 27 C", reference))
    corners = [("tt", reference)] + [(point[1], point) for _, point in points("corners")]
    comparator = [(point[1], point) for _, point in points("comparator")]

    intro = ("Generated by tools/sweep_delay.py (make sweep-delay) from signoff sim runs of "
             "delay_2ns on the whole circuit and of cmp_eod's own bench, both with the extracted core "
             "(build/gds/core.gds), one run for each point, with no mismatch sample. tdelay is "
             "the delay of the bench's second edge, and the error is the count less tdelay over "
             "156.25 ps. The other figures are those of the record \"Pyrtic conversion error "
             "terms\". A run in which a measure found nothing is voided by signoff sim and is "
             "listed as failed, with the figures that its log still holds.")
    title = "Pyrtic delay sweep and hold node"
    intro = " ".join(filter(None, [intro, same_circuit(results)]))
    lines = ["=" * len(title), title, "=" * len(title), "", *textwrap.wrap(intro, 78), ""]

    lines += section(1, "Fine-range transfer")
    lines += textwrap.wrap("The following table gives the count of each delay at tt, from runs "
                           f"of revision {revisions(transfer, results)}.", 78) + [""]
    lines += table(delay_rows("tdelay (ns)", transfer, results)) + [""]

    lines += section(2, "Supply and temperature")
    lines += textwrap.wrap("The following table gives the 2 ns delay at tt with vdd or the "
                           "temperature moved, from runs of revision "
                           f"{revisions(supply + temperature, results)}. vdd is set alone, so "
                           "vdrv and the input swing stay at 1.2 V.", 78) + [""]
    lines += table(delay_rows("condition", supply + temperature[:1] + temperature[2:], results))
    lines += [""]

    lines += section(3, "Corners")
    lines += textwrap.wrap("The following table gives the 2 ns delay at the three sign-off "
                           f"corners, from runs of revision {revisions(corners, results)}. The "
                           "hold-node budgets are 1 mV each for vhold_drift_mv and "
                           "reset_offset_mv, and the window's is 30 ps.", 78) + [""]
    lines += table(delay_rows("corner", corners, results)) + [""]

    lines += section(4, "End-of-discharge comparator")
    lines += textwrap.wrap("The following table gives the kick and lag of cmp_eod's own bench, "
                           "against budgets of 1 mV and 0.3 ns, from runs of revision "
                           f"{revisions(comparator, results)}.", 78) + [""]
    rows = [["corner", "kick_mv", "lag_ns", "note"]]
    for name, point in comparator:
        entry = results[point]
        rows.append([name, cell(entry, "kick_mv", 3), cell(entry, "lag_ns", 3), entry["note"]])
    lines += table(rows) + [""]

    lines += section(5, "Failed runs")
    failures = [(label(*point[:2], point[2]), results[point]) for point in results
                if results[point]["state"] != "read"]
    if failures:
        lines += ["The following runs failed or gave no value.", ""]
        lines += [f"- {name}: {entry['state']}, {entry['note']}" for name, entry in failures]
    else:
        lines.append("Every run gave every figure of its table.")
    lines.append("")

    lines += section(6, "Commands")
    lines += ["The runs were made with the following commands.", "", "::", ""]
    lines += ["   " + shlex.join(command(CONFIG, bench, corner, call_folder(bench, corner, at), at))
              for _, bench, corner, at in POINTS]
    return lines, failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once, one thread each")
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--from-runs", action="store_true",
                        help="write the record from the runs already in build/sweep_delay")
    choice.add_argument("--missing", action="store_true",
                        help="run only the points that have no finished run in build/sweep_delay")
    args = parser.parse_args()

    jobs = [point[1:] for point in POINTS
            if not args.from_runs and not (args.missing and finished(*point[1:]))]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for job, _ in zip(jobs, pool.map(lambda job: run(*job), jobs)):
            print(f"{label(*job)}: done", flush=True)

    results = {(bench, corner, tuple(at)): result(bench, corner, at)
               for _, bench, corner, at in POINTS}
    lines, failures = document(results)
    OUTPUT.write_text("\n".join(lines).rstrip() + "\n")
    write_numbers(results)
    print(f"{len(results) - len(failures)} of {len(results)} runs gave every figure; "
          "wrote doc/delay_sweep.rst and doc/delay_sweep.csv")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
