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
    runs = parse(bench, result.stdout)
    failed = result.returncode != 0 or not runs or "gave no value" in result.stdout
    return runs, failed, result.stdout + result.stderr


def parse(bench, text):
    """Figures of each run of one bench, keyed by its --at values."""
    runs = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match or match["bench"] != bench:
            continue
        figures = {}
        for item in match["figures"].split(", "):
            key, _, value = item.partition("=")
            figures[key] = float(value)
        at = dict(item.split("=", 1) for item in match["at"].split())
        runs[tuple(sorted(at.items()))] = figures
    return runs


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
