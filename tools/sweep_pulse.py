# =============================================================================
# sweep_pulse.py                 fine-range pulse widths on transistors
# =============================================================================
"""Read fine-range pulses of 0.3 to 4 ns and write doc/pulse_sweep.rst.

Usage: python3 tools/sweep_pulse.py [--corner NAME[=W,W,...]]... [--jobs N]
                                    [--from-runs | --missing]
"""

import argparse
import array
import concurrent.futures
import os
import pathlib
import re
import shlex
import shutil
import subprocess
import sys
import textwrap

from benchruns import Unreadable, command, last_logged, record, revision, section, simulate, table

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "pulse_sweep.rst"
CONFIG = "signoff/pyrtic.toml"
RUNS = "build/sweep_pulse"
BENCH = "pulse_20ns"

# the recorded sweep, and the default
# ss_cold reads no stop event at 1.5 ns and reads within 1 LSB at 2.0 ns, so
# it has 1.7 ns in between.
WIDTHS_NS = [0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.5, 2.0, 3.0, 4.0]
SWEEP = {"tt":      WIDTHS_NS,
         "ss_cold": [0.8, 1.0, 1.2, 1.5, 1.7, 2.0, 3.0],
         "ff_hot":  [0.8, 1.0, 1.2, 1.5, 2.0, 3.0]}
ABORT = re.compile(r"Timestep too small; time = (?P<time>\S+),")


# -----------------------------------------------------------------------------
# Run logs
# -----------------------------------------------------------------------------
# signoff sim cuts its summary line after 30 figures, so count and error_lsb
# are read from each run's own log. The last value printed under a name wins.

def run_folder(out, width):
    folders = [folder for folder in (out / "spec" / BENCH).glob(f"*_twidth_{width}n")
               if folder.is_dir()]
    return folders[0] if len(folders) == 1 else None


def row(width, folder):
    """Table row of one width; the second item is True when the run gave a count."""
    if folder is None or not (folder / "run.log").exists():
        return [f"{width}", "", "", "", "", "no run"], False
    text = (folder / "run.log").read_text(errors="replace")
    figures = last_logged(text)
    events = [name for name, key in (("start", "tstart"), ("stop", "tstop")) if key not in figures]
    note = f"no {' or '.join(events)} event" if events else ""
    if abort := ABORT.search(text):
        note = f"aborted at {1e9 * float(abort['time']):.1f} ns, timestep too small"
    # width_ns is printed with count, so a run with no count keeps only the measure
    pin = (f"{figures['width_ns']:.3f}" if "width_ns" in figures
           else f"{1e9 * figures['width']:.3f}" if "width" in figures
           else "" if abort else "not crossed")
    if not {"count", "ovr_flag", "error_lsb"} <= figures.keys():
        return [f"{width}", pin, "no value", "", "",
                note or ("no result by the end of the run" if "code" not in figures
                         else "no value")], False
    return [f"{width}", pin, f"{figures['count']:.0f}", f"{figures['ovr_flag']:.0f}",
            f"{figures['error_lsb']:+.2f}", note], True


# -----------------------------------------------------------------------------
# Sweep
# -----------------------------------------------------------------------------
# Every width is its own signoff sim call on one thread with its own folder,
# so a width added later runs alone and leaves the others' runs in place.

def corner_sweep(text):
    """A --corner value, NAME or NAME=W,W,... in ns."""
    name, _, listed = text.partition("=")
    if not listed:
        return name, SWEEP.get(name, WIDTHS_NS)
    try:
        return name, [float(width) for width in listed.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"widths of {name} are not numbers: {listed}") from None


def call_folder(corner, width):
    return f"{RUNS}/{corner}/{width}n"


def arguments(width):
    return ["coarse=0", f"twidth={width}n"]


def run(corner, width):
    out = call_folder(corner, width)
    stamp = record(ROOT, out, "revision")
    stamp.unlink(missing_ok=True)
    shutil.rmtree(waves_folder(corner, width), ignore_errors=True)
    # Rows outside their limits make signoff sim exit 1, and its cut summary
    # lines read as failed runs, so only the run logs decide below.
    simulate(ROOT, CONFIG, BENCH, corner, out, arguments(width))
    stamp.write_text(revision(ROOT) + "\n")


def finished(corner, width):
    return record(ROOT, call_folder(corner, width), "revision").exists()


# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------
# The bench writes no raw file, so the deck that signoff sim wrote for a run
# is run again in a folder of its own, in the same ngspice set-up, with the
# event path saved and written out.

EVENT_PATH = ["xtb.xdut.xctrl.listen", "xtb.xdut.xctrl.stop_mid", "xtb.xdut.xctrl.stop_seen",
              "xtb.xdut.chg"]


def waves_folder(corner, width):
    return ROOT / f"{call_folder(corner, width)}.waves"


def rerun(corner, width):
    out = ROOT / call_folder(corner, width)
    source = run_folder(out, width)
    target = waves_folder(corner, width)
    shutil.rmtree(target, ignore_errors=True)
    target.mkdir(parents=True)
    if source is None or not (out / "spice" / ".spiceinit").exists():
        (target / "run.log").write_text(f"no deck of signoff sim in {out.relative_to(ROOT)}\n")
        return
    deck = (source / "run.sp").read_text()
    saves = ".save " + " ".join(f"v({node})" for node in EVENT_PATH)
    deck = deck.replace("\n.control\nrun\n", f"\n{saves}\n.control\nrun\nwrite waves.raw\n", 1)
    (target / "run.sp").write_text(deck)
    shutil.copy(source / "cells.spice", target)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(out / "spice"))
    with open(target / "run.log", "w") as log:
        subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=target, env=environment,
                       stdout=log, stderr=subprocess.STDOUT)


def waveforms(path):
    """{node: values} of a binary ngspice raw file, time included."""
    try:
        data = path.read_bytes()
    except OSError as error:
        raise Unreadable(str(error)) from None
    head, found, body = data.partition(b"Binary:\n")
    lines = head.decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + index].split()[1].lower() for index in range(count)]
    except (StopIteration, ValueError, IndexError):
        raise Unreadable(f"{path}: no header of a binary raw file") from None
    if not found or len(body) < 8 * count * points:
        raise Unreadable(f"{path}: {len(body)} bytes of data where {count} vectors of "
                         f"{points} points were written")
    values = array.array("d")
    values.frombytes(body[:8 * count * points])
    names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in names]
    return {name: values[index::count] for index, name in enumerate(names)}


def edges(waves, node, level, after):
    """(time, 'rise' or 'fall') of every crossing of level after a time."""
    times, values = waves["time"], waves[node]
    found = []
    for index in range(1, len(times)):
        before, now = values[index - 1] - level, values[index] - level
        if times[index] <= after or (before < 0) == (now < 0):
            continue
        found.append((times[index - 1] + (times[index] - times[index - 1]) * before / (before - now),
                      "rise" if now >= 0 else "fall"))
    return found


def first(found, kind, after=0.0):
    return next((time for time, edge in found if edge == kind and time > after), None)


def deck_value(folder, name):
    match = re.search(rf"(?m)^\.param {name}=(\S+)$", (folder / "run.sp").read_text())
    return float(match[1])


def event_path(corner, width):
    """Times in ns of the pulse at the pin and of the event path, from ready on."""
    folder = waves_folder(corner, width)
    waves = waveforms(folder / "waves.raw")

    # the second run must read the pulse exactly as the first
    again = last_logged((folder / "run.log").read_text(errors="replace")).get("width")
    source = run_folder(ROOT / call_folder(corner, width), width)
    if source is None:
        raise Unreadable(f"{folder}: no first run")
    once = last_logged((source / "run.log").read_text(errors="replace")).get("width")
    if again is None or again != once:
        raise Unreadable(f"{folder}: the second run reads the pulse as {again}, the first as {once}")

    vmid, vref = deck_value(folder, "vdd") / 2, deck_value(folder, "vdrv") / 2
    ready = first(edges(waves, "ready", vmid, 0), "rise")
    if ready is None:
        raise Unreadable(f"{folder}: ready never rises")
    pin = edges(waves, "vin1", vref, ready)
    start = edges(waves, "xtb.xdut.start_evt", vmid, ready)
    stop = edges(waves, "xtb.xdut.stop_evt", vmid, ready)
    middle = edges(waves, "xtb.xdut.xctrl.stop_mid", vmid, ready)
    window = edges(waves, "xtb.xdut.chg", vmid, ready)
    times = {"lead": first(pin, "rise"), "trail": first(pin, "fall"),
             "start": first(start, "rise"), "stop_fall": first(stop, "fall")}
    times["stop_rise"] = first(stop, "rise", times["stop_fall"] or ready)
    # ctrl gates an output that was already high at arming until it has
    # fallen once, so stop_mid may rest low through the leading edge; the
    # stop edge has passed the first delay cell when stop_mid rises after
    # stop_evt's fall.
    times["middle_rise"] = first(middle, "rise", times["stop_fall"] or ready)
    times["open"] = first(window, "rise")
    times["close"] = first(window, "fall", times["open"] or ready)
    times["listen_off"] = first(edges(waves, "xtb.xdut.xctrl.listen", vmid, ready), "fall")
    peak = max(value for time, value in zip(waves["time"], waves["xtb.xdut.start_evt"]) if time > ready)
    return {name: None if time is None else 1e9 * time for name, time in times.items()}, peak


def reading(corner, width, cells):
    """A sentence on how the event path took one width."""
    try:
        times, peak = event_path(corner, width)
    except (Unreadable, OSError) as error:
        return f"The waveforms of {width} ns could not be read ({error}).", False
    at = f"At {width} ns"
    if times["lead"] is not None and times["trail"] is not None:
        at += f" ({times['trail'] - times['lead']:.2f} ns at the pin)"
    if times["start"] is None:
        return (f"{at} start_evt never rises after ready and peaks at {peak:.2f} V, so the "
                "window never opens."), True
    after = f"{times['start'] - times['lead']:.2f} ns after the leading edge at the pin"
    if times["stop_fall"] is None:
        return f"{at} start_evt rises {after}, and stop_evt never falls.", True
    if times["stop_rise"] is None:
        closed = (f", so the window (chg) stays open until listen falls at "
                  f"{times['listen_off']:.1f} ns" if times["listen_off"] is not None else "")
        return (f"{at} start_evt rises {after}. stop_evt falls "
                f"{times['stop_fall'] - times['lead']:.2f} ns after the leading edge but never "
                f"rises again{closed}."), True
    if times["middle_rise"] is None:
        return (f"{at} start_evt rises {after}. stop_evt is low for "
                f"{times['stop_rise'] - times['stop_fall']:.2f} ns, and the low pulse does not "
                "pass ctrl's first stop delay cell (stop_mid)."), True
    interval = times["stop_rise"] - times["start"]
    pin = times["trail"] - times["lead"]
    open_for = (f", and chg is high for {times['close'] - times['open']:.2f} ns"
                if None not in (times["open"], times["close"]) else "")
    return (f"{at} start_evt and stop_evt rise {interval:.2f} ns apart, "
            f"{1000 * (interval - pin):+.0f} ps against the pulse at the pin{open_for}. "
            f"The count is {cells[2]} ({cells[4]} LSB)."), True


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

def corner_rows(corner, widths):
    """Table rows of one corner, the shortest width within 1 LSB, the runs' revisions and
    how many widths gave no count."""
    rows = [["width (ns)", "width at the pin (ns)", "count", "ovr", "error (LSB)", "note"]]
    within, missing, revisions = [], 0, []
    for width in widths:
        out = call_folder(corner, width)
        if finished(corner, width):
            revisions.append(record(ROOT, out, "revision").read_text().strip())
            cells, counted = row(width, run_folder(ROOT / out, width))
        else:
            cells, counted = row(width, None)
        rows.append(cells)
        missing += not counted
        if counted and cells[3] == "0" and abs(float(cells[4])) <= 1:
            within.append(width)

    # the shortest width from which every longer one reads within 1 LSB
    from_width = None
    for width in sorted(widths, reverse=True):
        if width not in within:
            break
        from_width = width
    return rows, from_width, list(dict.fromkeys(revisions)), missing


def boundary(corner, widths, from_width):
    """The shortest passing and the longest failing width, where the sweep has them."""
    failing = [width for width in widths if finished(corner, width)
               and (from_width is None or width < from_width)]
    return [width for width in (from_width, max(failing, default=None)) if width is not None]


def corner_section(index, corner, widths, rows, from_width, revisions):
    """Lines of one corner's section, and how many of its waveforms could not be read."""
    lines = section(index, corner)
    lines += textwrap.wrap(f"The following table gives the count of each width at {corner}, "
                           f"from runs of revision {', '.join(revisions) or 'none'}.", 78) + [""]
    lines += table(rows) + [""]
    if from_width is None:
        lines.append("No width of the sweep reads within 1 LSB together with every longer one.")
    else:
        pin = rows[1 + widths.index(from_width)][1]
        lines += textwrap.wrap(f"Every width from {from_width} ns ({pin} ns at the pin) up reads "
                               "within 1 LSB with no overrange, against the target of 0.5 ns "
                               "at the pin.", 78)
    lines.append("")

    unread = 0
    sentences = []
    for width in boundary(corner, widths, from_width):
        sentence, read = reading(corner, width, rows[1 + widths.index(width)])
        sentences.append(sentence)
        unread += not read
    if sentences:
        lines += textwrap.wrap(" ".join(sentences), 78) + [""]

    lines += ["The runs were made with the following commands.", "", "::", ""]
    lines += ["   " + shlex.join(command(CONFIG, BENCH, corner, call_folder(corner, width),
                                         arguments(width)))
              for width in widths]
    return lines + [""], unread


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", type=corner_sweep, action="append",
                        help="a corner, or NAME=W,W,... with its own widths in ns; "
                             "default: " + ", ".join(SWEEP))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--from-runs", action="store_true",
                        help="write the record from the runs already in build/sweep_pulse")
    choice.add_argument("--missing", action="store_true",
                        help="run only the widths and waveforms that have no finished run "
                             "in build/sweep_pulse")
    args = parser.parse_args()
    sweeps = dict(args.corner or SWEEP.items())

    def start(jobs, work):
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for (corner, width), _ in zip(jobs, pool.map(lambda job: work(*job), jobs)):
                print(f"{corner} {width} ns: done", flush=True)

    if not args.from_runs:
        start([(corner, width) for corner, widths in sweeps.items() for width in widths
               if not (args.missing and finished(corner, width))], run)

    # waveforms of the widths on either side of each corner's boundary
    results = {corner: corner_rows(corner, widths) for corner, widths in sweeps.items()}
    if not args.from_runs:
        start([(corner, width) for corner, widths in sweeps.items()
               for width in boundary(corner, widths, results[corner][1])
               if not (args.missing and (waves_folder(corner, width) / "waves.raw").exists())],
              rerun)

    intro = ("Generated by tools/sweep_pulse.py (make sweep-pulse) from signoff sim runs of "
             "the pulse_20ns bench with coarse=0, one run for each width, on the extracted "
             "core (build/gds/core.gds), because the bench probes the core's flat net names. "
             "Width is the pulse that the bench launches, and width at the pin is the time "
             "vin1 spends above 50 percent of vdrv. The error is the count less the width at "
             "the pin over 156.25 ps. A start or stop event is missing when its comparator "
             "output does not rise after ready.")
    waves = ("The bench writes no waveforms, so the decks of the shortest width within 1 LSB "
             "and of the longest one below it were run once more in ngspice with the event "
             "path saved. Their edges are given from the leading edge of the pulse at the pin. "
             "In pulse mode start_evt rises on the leading edge, and stop_evt falls on the "
             "leading edge and rises on the trailing one. chg is the window gate of ctrl.")
    lines = ["=======================", "Fine-range pulse widths",
             "=======================", "", *textwrap.wrap(intro, 78), "",
             *textwrap.wrap(waves, 78), ""]
    missing = total = 0
    for index, (corner, widths) in enumerate(sweeps.items(), 1):
        rows, from_width, revisions, absent = results[corner]
        body, unread = corner_section(index, corner, widths, rows, from_width, revisions)
        lines += body
        missing += absent + unread
        total += len(widths)
    OUTPUT.write_text("\n".join(lines).rstrip() + "\n")
    print(f"{total - sum(result[3] for result in results.values())} of {total} widths gave a "
          f"count; wrote doc/pulse_sweep.rst")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
