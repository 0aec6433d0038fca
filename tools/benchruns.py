# =============================================================================
# benchruns.py                   signoff sim runs and their reST tables
# =============================================================================

import math
import pathlib
import re
import subprocess

RESULT = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<at>(?: \w+=\S+)*): (?P<figures>.*)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SINGLE = re.compile(rf"(?P<name>\w+)=(?P<value>{NUMBER})")
SPREAD = re.compile(rf"(?P<name>\w+)=(?P<low>{NUMBER})\.\.(?P<high>{NUMBER})(?:\(sigma [^)]*\))?")
ELIDED = re.compile(r"(?P<last>.*) and (?P<count>\d+) more")
VERDICT = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+): (?P<figure>.*)$")
PRINTED = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")


class Unreadable(ValueError):
    """A figure or output file of a run that cannot be read."""


class Spread(tuple):
    """The least and greatest of the values printed under one name."""

    def __new__(cls, low, high):
        return super().__new__(cls, (low, high))

    @property
    def low(self):
        return self[0]

    @property
    def high(self):
        return self[1]

    def __format__(self, spec):
        return f"{format(self.low, spec)}..{format(self.high, spec)}"


def simulate(root, config, bench, corner, out, at=(), cores=1, schematic=False, keep=False):
    """One signoff sim call, one ngspice run a core; returns (runs, failed, log)."""
    args = command(config, bench, corner, out, at, cores, schematic)
    result = subprocess.run(args, cwd=root, capture_output=True, text=True)
    record(root, out, "out").write_text(result.stdout + result.stderr)
    record(root, out, "rc").write_text(f"{result.returncode}\n")
    return collect(root, bench, out, keep)


def record(root, out, kind):
    """A file kept beside the call's folder, since signoff sim takes no foreign file in it."""
    folder = pathlib.Path(root) / out
    folder.parent.mkdir(parents=True, exist_ok=True)
    return folder.parent / f"{folder.name}.{kind}"


def command(config, bench, corner, out, at=(), cores=1, schematic=False):
    """The signoff sim command line of one call."""
    args = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0",
            "-j", str(cores), "--out", str(out)] + (["--schematic"] if schematic else [])
    for item in at:
        args += ["--at", item]
    return args


def collect(root, bench, out, keep=False):
    """Figures of a finished call, read again from its folder; returns (runs, failed, log).

    A run whose figures cannot be read marks the call failed and is named in
    the log. With keep, it also stands in runs as None.
    """
    folder = pathlib.Path(root) / out
    try:
        text = record(root, out, "out").read_text()
        code = int(record(root, out, "rc").read_text())
    except (OSError, ValueError) as error:
        return {}, True, f"no finished signoff sim call in {out}: {error}"
    runs, problems = parse(bench, text, folder / "spec" / bench)
    missed = any(status.startswith("missed") for _, status, _ in verdicts(text))
    # signoff sim also exits 1 when a row is missed; that run still has its figures
    failed = bool(problems) or not runs or "gave no value" in text or code != 0 and not missed
    log = text + "".join(f"unreadable run {problem}\n" for problem in problems)
    if not keep:
        runs = {at: figures for at, figures in runs.items() if figures is not None}
    return runs, failed, log


def verdicts(text):
    """(row, status, figure) of each row that signoff sim judged."""
    return [(match["row"], match["status"], match["figure"])
            for match in map(VERDICT.match, text.splitlines()) if match]


def parse(bench, text, runs_folder=None):
    """Figures of each run of one bench, keyed by its --at values; returns (runs, problems).

    A run whose line holds a figure that is not a number, or is no list of
    figures at all, stands as None and is named in problems. Figures past the
    ones that signoff sim lists are read from the run's own log in runs_folder.
    """
    runs, problems = {}, []
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match or match["bench"] != bench:
            continue
        point = f"{match['corner']}{match['at']}"
        at = tuple(sorted(dict(item.split("=", 1) for item in match["at"].split()).items()))
        try:
            figures, elided = figures_of(match["figures"], point)
            runs[at] = complete(figures, elided, runs_folder, point) if elided else figures
        except Unreadable as error:
            runs[at] = None
            problems.append(str(error))
    return runs, problems


def figures_of(text, point):
    """The figures of one run line, and how many signoff sim left out."""
    items = text.split(", ")
    elided = 0
    if items and (match := ELIDED.fullmatch(items[-1])):
        items[-1], elided = match["last"], int(match["count"])
    figures = {}
    for item in items:
        if match := SINGLE.fullmatch(item):
            figures[match["name"]] = float(match["value"])
        elif match := SPREAD.fullmatch(item):
            figures[match["name"]] = Spread(float(match["low"]), float(match["high"]))
        else:
            raise Unreadable(f"{point}: '{item}'")
    return figures, elided


def complete(figures, elided, runs_folder, point):
    """Add the figures that signoff sim left out, from the run's log."""
    if runs_folder is None:
        raise Unreadable(f"{point}: {elided} figures left out and no run folder to read them from")
    folder = runs_folder / re.sub(r"[^\w.+-]", "_", point)
    log = folder / "run.log"
    if not log.exists() and (folder / "command.log").exists():
        log = folder / "command.log"    # a command bench's output
    try:
        printed = logged(log.read_text(errors="replace"))
    except OSError as error:
        raise Unreadable(f"{point}: {elided} figures left out, and {error}") from None
    names = list(printed)
    if names[:len(figures)] != list(figures) or len(names) != len(figures) + elided:
        raise Unreadable(f"{point}: the figures of {log} are not the ones signoff sim listed")

    for name in names:
        values = printed[name]
        if not all(math.isfinite(value) for value in values):
            raise Unreadable(f"{point}: {name} has no value in {log}")
        low, high = min(values), max(values)
        value = low if low == high else Spread(low, high)
        if name in figures:
            if not same(figures[name], value):
                raise Unreadable(f"{point}: {name} reads {figures[name]} listed and {value} in {log}")
            continue
        figures[name] = value
    return figures


def logged(text):
    """{name: [values]} of the lines 'name = number' of an ngspice log, in order."""
    printed = {}
    for match in filter(None, map(PRINTED.match, text.split("\n"))):
        if match[3].strip() == "bytes.":
            continue
        real = re.fullmatch(rf"({NUMBER})(,-?0\.0*e\+00)?", match[2])
        printed.setdefault(match[1].lower(), []).append(float(real[1]) if real else math.nan)
    return printed


def same(listed, value):
    """A figure as signoff sim listed it (five digits) against the log's."""
    if isinstance(listed, Spread) != isinstance(value, Spread):
        return False
    pairs = zip(listed, value) if isinstance(listed, Spread) else [(listed, value)]
    return all(math.isclose(a, b, rel_tol=1e-4, abs_tol=1e-12) for a, b in pairs)


def section(index, title):
    """A numbered reST section heading."""
    heading = f"{index} {title}"
    return [heading, "=" * len(heading), ""]


def last_logged(text):
    """{name: value} of an ngspice log, the last value printed under each name.

    A name whose last value is not a number is left out, so a reader finds
    that figure missing."""
    return {name: values[-1] for name, values in logged(text).items()
            if not math.isnan(values[-1])}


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
