# =============================================================================
# benchruns.py                   signoff sim runs and their reST tables
# =============================================================================

import re
import subprocess

RESULT = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<at>(?: \w+=\S+)*): (?P<figures>.*)$")


def simulate(root, config, bench, corner, out, at=(), cores=1, schematic=False):
    """One signoff sim call, one ngspice run a core; returns (runs, failed, log)."""
    args = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0",
            "-j", str(cores), "--out", out] + (["--schematic"] if schematic else [])
    for item in at:
        args += ["--at", item]
    result = subprocess.run(args, cwd=root, capture_output=True, text=True)
    runs, unread = parse(bench, result.stdout)
    failed = (result.returncode != 0 or not runs or bool(unread)
              or "gave no value" in result.stdout)
    return runs, failed, result.stdout + result.stderr


def parse(bench, text):
    """Figures of each run of one bench, keyed by its --at values, and the runs not read.

    A run whose summary holds a value that is not a number (a fault, 'none', or a
    line cut short as '867.94 and 9 more') is left out of the figures and counted
    as not read, so its caller treats it as failed.
    """
    runs, unread = {}, []
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match or match["bench"] != bench:
            continue
        at = tuple(sorted(dict(item.split("=", 1) for item in match["at"].split()).items()))
        figures = {}
        for item in match["figures"].split(", "):
            key, _, value = item.partition("=")
            try:
                figures[key] = float(value)
            except ValueError:
                unread.append(at)
                break
        else:
            runs[at] = figures
    return runs, unread


def table(rows):
    """A simple reST table; the first row is the header."""
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    return [rule, line(rows[0]), rule] + [line(row) for row in rows[1:]] + [rule]


def revision(root):
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                            capture_output=True, text=True)
    return result.stdout.strip() or "unknown"
