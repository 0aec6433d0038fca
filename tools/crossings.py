# =============================================================================
# crossings.py                   block benches at the crossing corners
# =============================================================================
"""Run each block's shortest bench at the crossings and write doc/crossings.rst.

Usage: python3 tools/crossings.py [--jobs N] [--missing] [--bench NAME] [--again]
"""

import argparse
import concurrent.futures
import pathlib
import re
import shlex
import subprocess
import sys
import textwrap

from benchruns import Spread, collect, command, record, revision, section, simulate, table, verdicts

ROOT = pathlib.Path(__file__).resolve().parent.parent
SIGNOFF = "signoff/pyrtic.toml"
PASSIVES = "crossings/pyrtic_crossings.toml"
OUTPUT = ROOT / "doc" / "crossings.rst"
RUNS = "build/crossings"
CIRCUIT = ["cells", "benches", "signoff", "crossings", "layout", "rtl", "mk", "Makefile"]

BLOCKS = ["inmux", "cmp_ct", "cmp_eod", "core_conv", "core_wake", "hold_loop", "ratio"]
SWEEPS = {"ratio": ["coarse=0,1"]}

# Whole-circuit benches probe the extracted core's flat net names, so they
# run on the layout. Block benches probe nets inside core's schematic. Those
# that hold core and probe none of its nets run once more on the layout, as
# "NAME extracted".
EXTRACTED = {"delay_2ns"}
LAYOUT = ["cmp_eod extracted", "core_wake extracted", "ratio extracted"]

# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------
# name, configuration, corner, --at values, benches, and the conditions
# (process, temperature, vdd, vdrv, passives) for the table
CROSSINGS = [
    ("ss_cold_1v32", SIGNOFF, "ss_cold", ["vdd=1.32", "vdrv=1.32"], BLOCKS + LAYOUT,
     ("ss", "-40", "1.32", "1.32", "wcs")),
    ("ff_hot_1v08", SIGNOFF, "ff_hot", ["vdd=1.08", "vdrv=1.08"], BLOCKS + LAYOUT,
     ("ff", "85", "1.08", "1.08", "bcs")),
    ("ss_cold_bcs", PASSIVES, "ss_cold_bcs", [], BLOCKS + LAYOUT,
     ("ss", "-40", "1.08", "1.08", "bcs")),
    ("ff_hot_wcs", PASSIVES, "ff_hot_wcs", [], BLOCKS + LAYOUT,
     ("ff", "85", "1.32", "1.32", "wcs")),
    ("ss_cold_vdrv_1v32", SIGNOFF, "ss_cold", ["vdrv=1.32"], ["delay_2ns", "inmux", "cmp_ct"],
     ("ss", "-40", "1.08", "1.32", "wcs")),
    ("ff_hot_vdrv_1v08", SIGNOFF, "ff_hot", ["vdrv=1.08"], ["delay_2ns", "inmux", "cmp_ct"],
     ("ff", "85", "1.32", "1.08", "bcs")),
    ("ss_cold", SIGNOFF, "ss_cold", [], ["delay_2ns"] + BLOCKS + LAYOUT,
     ("ss", "-40", "1.08", "1.08", "wcs")),
    ("ff_hot", SIGNOFF, "ff_hot", [], ["delay_2ns"] + BLOCKS + LAYOUT,
     ("ff", "85", "1.32", "1.32", "bcs")),
]

# The sign-off corners themselves, run on the same netlists, tell a crossing's
# own misses from those the corner already has. They are not judged.
REFERENCES = {"ss_cold", "ff_hot"}

# -----------------------------------------------------------------------------
# Budgets
# -----------------------------------------------------------------------------
# bench, figure, least, greatest, and the term of the error budget (Pyrtic
# architecture, Section 4) or the bench's own condition for working. The
# budgets for settling use ready, 40 clocks after rst_n and 110 ns after en.
INF = float("inf")
BUDGETS = [
    ("inmux", "settle_ns", -INF, 110, "taps within 1 mV by ready, 110 ns after enable"),
    ("inmux", "tg_match_ps", -20, 20, "start and stop path mismatch, 20 ps"),
    ("cmp_ct", "pulse_skew_ps", -375, 375, "pulse-mode start and stop, 0.3 coarse LSB"),
    ("cmp_ct", "slow_pulse_skew_ps", -375, 375, "pulse-mode start and stop, 0.3 coarse LSB"),
    ("cmp_ct", "rise_skew_ps", -150, 150, "PMOS pair at r10 against NMOS pair at r90, 150 ps"),
    ("cmp_eod", "kick_mv", -1, 1, "kick at the decision instant, 1 mV"),
    ("cmp_eod", "lag_ns", -INF, 0.3, "lag behind the discharge ramp, 0.3 ns"),
    ("cmp_eod", "offset_mv", -5, 5, "offset, 5 mV"),
    ("cmp_eod", "first_ok", 1, 1, "first decisions after the enable correct"),
    ("core_conv", "window_loss_ps", -30, 30, "window forming, 30 ps"),
    ("core_conv", "gain_error_pct", -2.5, 2.5,
     "current ratio (1 percent) and steering injection (30 ps) at 2 ns, 2.5 percent"),
    ("core_conv", "reset_offset_mv", -1, 1, "reset offset, 1 mV"),
    ("core_conv", "vhold_drift_mv", -1, 1, "vhold drift to the last decision, 1 mV"),
    ("core_conv", "vhold_return_ns", -INF, 40, "vhold within 1 mV in the 16-clock re-arm, 40 ns"),
    ("core_wake", "wake_ns", -INF, 110, "currents to 0.1 percent and vhold to 1 mV by ready, 110 ns"),
    ("core_wake", "vhold_ready_mv", -1, 1, "vhold at ready, 1 mV"),
    ("hold_loop", "phase_margin_deg", 60, INF, "phase margin, 60 deg"),
    ("ratio", "ratio_error_pct", -1, 1, "systematic current ratio, 1 percent"),
    ("delay_2ns", "error_lsb", -2, 2, "2 ns delay, 2 LSB"),
    ("delay_2ns", "wake_ns", -INF, 150, "enable to a valid conversion, 150 ns"),
    ("delay_2ns", "window_skew_ps", -30, 30, "window forming, 30 ps"),
    ("delay_2ns", "reset_offset_mv", -1, 1, "reset offset, 1 mV"),
    ("delay_2ns", "vhold_drift_mv", -1, 1, "vhold drift to the last decision, 1 mV"),
    ("delay_2ns", "rounding_ns", 1.19, 1.31, "discharge start to the first decision, 1.25 ns within 60 ps"),
]


def deck_of(bench):
    return bench.split()[0]


def arguments(crossing, bench):
    """The --at values and netlist of one run.

    signoff sim refuses to set a parameter that the deck never uses, so vdrv
    is set only where the bench has it.
    """
    deck = (ROOT / "benches" / f"{deck_of(bench)}.sp").read_text()
    at = [item for item in crossing[3]
          if re.search(rf"\b{item.split('=')[0]}\b", deck) or item.startswith("vdd=")]
    return at + SWEEPS.get(deck_of(bench), []), bench not in EXTRACTED and bench not in LAYOUT


def folder(crossing, bench):
    return f"{RUNS}/{crossing[0]}/{bench.replace(' ', '_')}"


def shown(bench, figures):
    """The results that the bench prints as its figures, not its raw measures."""
    deck = (ROOT / "benches" / f"{deck_of(bench)}.sp").read_text()
    printed = set()
    for line in re.findall(r"(?im)^print\s+(.*(?:\n\+.*)*)", deck):
        printed.update(re.findall(r"\w+", line.replace("\n+", " ")))
    printed.update(name.lower() for name in re.findall(r'(?im)^echo\s+"(\w+) = ', deck))
    return [key for key in figures if key in printed]


def number(value, digits=4):
    return f"{value:.{digits}g}"


def within(value, low, high):
    values = value if isinstance(value, Spread) else (value,)
    return all(low <= one <= high for one in values)


def limit(low, high):
    if low == high:
        return f"= {number(low)}"
    if low == -high:
        return f"within +-{number(high)}"
    if high == INF:
        return f"at least {number(low)}"
    if low == -INF:
        return f"at most {number(high)}"
    return f"{number(low)} to {number(high)}"


def sweep_of(at, crossing):
    return " ".join(f"{k}={v}" for k, v in at if f"{k}={v}" not in crossing[3])


def core_of(crossing, bench):
    """Which netlist of core the run simulated, read from the cells it was given."""
    texts = [path.read_text(errors="replace")
             for path in (ROOT / folder(crossing, bench)).glob(f"spec/{deck_of(bench)}/*/cells.spice")]
    if not texts:
        return "unknown"
    if all(re.search(r"(?m)^\* core, extracted by", text) for text in texts):
        return "extracted"
    if all(re.search(r"(?im)^\.subckt core\s", text) for text in texts):
        return "schematic"
    if not any(re.search(r"(?im)^\.subckt core\s", text) for text in texts):
        return "not in the bench"
    return "mixed"


def fault_of(bench, log):
    """The reason that signoff sim gave for a run without figures."""
    for line in log.splitlines():
        match = re.match(rf"^{deck_of(bench)} [^:]*: (.*)$", line)
        if match and not re.match(r"\w+=", match[1]):
            return re.sub(r"; see \S+$", "", match[1])
    return log.strip().splitlines()[-1] if log.strip() else "no output"


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------
def report(results, commits):
    lines = ["=================================", "Pyrtic block benches at crossings",
             "=================================", ""]
    lines += textwrap.wrap(
        "The sign-off corners pair slow transistors with low supply and cold, and fast "
        "transistors with high supply and hot. This record holds the block testbenches "
        "run where the specification's ranges of supply and temperature cross those "
        "pairs, and where the passives lean against the transistors. The sign-off "
        "corners ss_cold and ff_hot were run beside them for reference and are not "
        "judged. The record was generated by tools/crossings.py (make crossings) from "
        f"signoff sim runs of revision {listed(commits)}{alike(commits)}, one run for "
        "each column, with no mismatch sample. A run that gave no value, or a value "
        "that could not be read, is listed as failed and counts as a miss.", 80) + [""]

    lines += section(1, "Crossings")
    lines += ["The following table gives the conditions of each crossing. The corners",
              "ss_cold_bcs and ff_hot_wcs come from the crossing configuration, which CI",
              "never runs.", ""]
    rows = [["crossing", "process", "temp (C)", "vdd (V)", "vdrv (V)", "passives", "corner",
             "configuration"]]
    for name, config, corner, at, _, conditions in CROSSINGS:
        rows.append([name, *conditions, corner + "".join(f" --at {item}" for item in at), config])
    lines += table(rows) + [""]

    lines += section(2, "Runs")
    lines += ["Block testbenches that probe nets inside the core ran on the core's schematic",
              "(--schematic). cmp_eod, core_wake and ratio probe none of those nets, so they",
              "ran a second time on the core extracted from build/gds/core.gds (named",
              "extracted below). delay_2ns probes the extracted core's flat net names, so it",
              "ran on the extracted core only, with the other blocks as schematics and ctrl",
              "as kit cells. The following table gives the command of every run and the",
              "netlist of core that it was given. inmux and cmp_ct hold no core. vdrv is set",
              "only in the testbenches that use it, because signoff sim refuses a parameter",
              "that a deck never uses.", ""]
    rows = [["run", "result", "core", "command"]]
    for crossing in CROSSINGS:
        for bench in crossing[4]:
            at, schematic = arguments(crossing, bench)
            args = command(crossing[1], deck_of(bench), crossing[2], folder(crossing, bench), at, 1,
                           schematic)
            _, failed, log = results[(crossing[0], bench)]
            rows.append([f"{crossing[0]}/{bench}", "failed" if failed else "figures",
                         core_of(crossing, bench), shlex.join(args)])
    lines += table(rows) + [""]

    benches = list(dict.fromkeys(bench for crossing in CROSSINGS for bench in crossing[4]))
    for index, bench in enumerate(benches, 3):
        lines += figures_section(index, bench, results)

    lines += budgets_section(len(benches) + 3, results)
    return "\n".join(lines) + "\n"


def listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def alike(commits):
    """Whether the revisions of the runs hold one circuit."""
    names = [commit.split()[0] for commit in commits]
    if len(names) < 2 or any(" " in commit for commit in commits):
        return ""
    same = all(subprocess.run(["git", "diff", "--quiet", names[0], name, "--", *CIRCUIT],
                              cwd=ROOT).returncode == 0 for name in names[1:])
    return " (which differ in tools/ alone)" if same else " (which differ in the circuit)"


def figures_section(index, bench, results):
    crossings = [crossing for crossing in CROSSINGS if bench in crossing[4]]
    columns, names = [], []
    for crossing in crossings:
        runs, failed, _ = results[(crossing[0], bench)]
        for at, figures in (runs or {(): None}).items():
            columns.append((crossing, at, figures))
            names += shown(bench, figures or {})
    names = list(dict.fromkeys(names))
    title = bench.replace(" extracted", " on the extracted core")
    lines = section(index, title)
    lines += [f"The following table gives the figures of the {title} bench at each crossing.", ""]
    sweeps = {sweep_of(at, crossing) for crossing, at, _ in columns}
    header = ["figure"] + [crossing[0] + (f" {sweep_of(at, crossing)}" if sweeps != {""} else "")
                           for crossing, at, _ in columns]
    rows = [header]
    for name in names:
        rows.append([name] + [number(figures[name]) if figures and name in figures else
                              "failed" if figures is None else "" for _, _, figures in columns])
    if not names:
        rows.append(["(no figure)"] + ["failed"] * len(columns))
    lines += table(rows) + [""]

    judged = [(crossing[0], row, status, figure) for crossing in crossings
              for row, status, figure in verdicts(results[(crossing[0], bench)][2])]
    if judged:
        lines += [f"signoff sim judged the specification's rows of {title} as follows. The",
                  "status is signoff sim's own wording, which says 'on the schematic' for",
                  "every run of signoff sim; the core netlist that each run was given is",
                  "the one named in Section 2.", ""]
        rows = [["crossing", "row", "status", "figure"]]
        rows += [list(entry) for entry in judged]
        lines += table(rows) + [""]
    return lines


def reference_of(crossing):
    """The sign-off corner of the crossing's process."""
    return {"ss": "ss_cold", "ff": "ff_hot"}[crossing[5][0]]


def reading(results, name, bench, sweep, figure):
    """One figure of one run as the record prints it."""
    crossing = next(entry for entry in CROSSINGS if entry[0] == name)
    if (name, bench) not in results:
        return "not run"
    for at, figures in (results[(name, bench)][0] or {(): None}).items():
        if sweep_of(at, crossing) == sweep:
            if figures is None:
                return "failed"
            return number(figures[figure]) if figure in figures else "failed"
    return "failed"


def run_state(results, name, bench):
    if (name, bench) not in results:
        return "not run"
    return "failed" if results[(name, bench)][1] else "gave figures"


def budgets():
    """The budget rows for every bench of the record, layout runs included."""
    labels = list(dict.fromkeys(bench for crossing in CROSSINGS for bench in crossing[4]))
    return [(label, *entry[1:]) for label in labels for entry in BUDGETS if entry[0] == deck_of(label)]


def misses(results):
    """(bench, crossing, sweep, figure, value, budget) of every figure outside its budget."""
    found = []
    for bench, name, low, high, text in budgets():
        for crossing in CROSSINGS:
            if bench not in crossing[4] or crossing[0] in REFERENCES:
                continue
            runs, _, log = results[(crossing[0], bench)]
            for at, figures in (runs or {(): None}).items():
                sweep = sweep_of(at, crossing)
                if figures is None:
                    entry = (bench, crossing[0], sweep, "(run)", "failed", fault_of(bench, log))
                    if entry not in found:
                        found.append(entry)
                elif name not in figures:
                    found.append((bench, crossing[0], sweep, name, "failed", text))
                elif not within(figures[name], low, high):
                    found.append((bench, crossing[0], sweep, name, number(figures[name]), text))
    return found


def budgets_section(index, results):
    lines = section(index, "Budgets")
    lines += ["Each figure is held to its term of the error budget in Pyrtic architecture,",
              "Section 4, or to the bench's own condition for working. Settling is held to",
              "ready, which ctrl asserts 40 clocks after rst_n, 110 ns after en. The gain",
              "error of core_conv at 2 ns carries the current ratio (1 percent) and the",
              "steering injection (30 ps), so it is held to 2.5 percent. The following",
              "table gives the limits and the least and greatest reading over the",
              "crossings, the sign-off corners left out.", ""]
    rows = [["bench", "figure", "limit", "least", "greatest", "budget"]]
    for bench, name, low, high, text in budgets():
        values = []
        for crossing in CROSSINGS:
            if bench in crossing[4] and crossing[0] not in REFERENCES:
                for figures in (results[(crossing[0], bench)][0] or {(): None}).values():
                    if figures and name in figures:
                        value = figures[name]
                        values += list(value) if isinstance(value, Spread) else [value]
        rows.append([bench, name, limit(low, high),
                     number(min(values)) if values else "failed",
                     number(max(values)) if values else "failed", text])
    lines += table(rows) + [""]

    found = misses(results)
    heading = f"{index}.1 Blocks that miss a budget or stop working"
    lines += [heading, "-" * len(heading), ""]
    if not found:
        lines += ["Every block works and holds every budget of the table at every crossing.", ""]
        return lines
    lines += ["The following table lists every figure outside its budget, and every run that",
              "failed, with its crossing. The last column gives the same figure at the",
              "sign-off corner of the crossing's process, so a miss that the corner already",
              "has can be told from one that the crossing brings.", ""]
    rows = [["bench", "crossing", "figure", "value", "sign-off corner", "budget or fault"]]
    for bench, crossing, sweep, name, value, text in found:
        entry = next(one for one in CROSSINGS if one[0] == crossing)
        reference = reference_of(entry)
        if name == "(run)":
            other = run_state(results, reference, bench)
        else:
            other = reading(results, reference, bench, sweep, name)
        rows.append([bench, crossing + (f" {sweep}" if sweep else ""), name, value,
                     f"{reference} {other}", text])
    lines += table(rows) + [""]
    return lines


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def tree(root):
    """The revision, and whether the circuit differs from it (the tools may)."""
    changed = subprocess.run(["git", "status", "--porcelain", "--", *CIRCUIT], cwd=root,
                             capture_output=True, text=True).stdout.strip()
    return revision(root) + " with uncommitted changes" * bool(changed)


def layout_ready():
    """Build the drawn core; the extracted runs cannot start without it."""
    result = subprocess.run(["make", "-s", "build/gds/core.gds"], cwd=ROOT,
                            capture_output=True, text=True)
    return result.returncode == 0, result.stdout + result.stderr


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2, help="signoff sim calls at once, one ngspice each")
    parser.add_argument("--again", action="store_true",
                        help="write the record again from the finished runs in build/crossings")
    parser.add_argument("--missing", action="store_true",
                        help="run only the calls that have no finished record in build/crossings")
    parser.add_argument("--bench", action="append",
                        help="run only this bench (as named in the record); the rest are read back")
    args = parser.parse_args()

    jobs = [(crossing, bench) for crossing in CROSSINGS for bench in crossing[4]]
    # the whole-circuit runs are the longest, so they start first
    jobs.sort(key=lambda job: job[1] not in EXTRACTED)

    ready, message = (True, "") if args.again else layout_ready()
    commit = tree(ROOT)

    def work(job):
        crossing, bench = job
        at, schematic = arguments(crossing, bench)
        out = folder(crossing, bench)
        if args.again or args.missing and record(ROOT, out, "rc").exists() \
                or args.bench and bench not in args.bench:
            return collect(ROOT, deck_of(bench), out, keep=True)
        if not schematic and not ready:
            return {}, True, f"build/gds/core.gds could not be built:\n{message}"
        result = simulate(ROOT, crossing[1], deck_of(bench), crossing[2], out, at,
                          schematic=schematic, keep=True)
        record(ROOT, out, "revision").write_text(commit + "\n")
        return result

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for (crossing, bench), result in zip(jobs, pool.map(work, jobs)):
            results[(crossing[0], bench)] = result
            print(f"{crossing[0]} {bench}: {'failed' if result[1] else 'done'}", flush=True)
            if result[1]:
                print(result[2], file=sys.stderr)

    commits = []
    for crossing, bench in jobs:
        try:
            commits.append(record(ROOT, folder(crossing, bench), "revision").read_text().strip())
        except OSError:
            commits.append("unknown")
    OUTPUT.write_text(report(results, list(dict.fromkeys(commits))))
    failures = sum(failed for _, failed, _ in results.values())
    print(f"{len(jobs) - failures} of {len(jobs)} runs gave figures; wrote doc/crossings.rst")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
