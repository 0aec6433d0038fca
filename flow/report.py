# =============================================================================
# report.py                            flow figures from the final reports
# =============================================================================
import json
import pathlib
import re
import sys
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")
CHECKS  = ("setup", "hold")
RUN     = pathlib.Path("ihp-sg13g2", "ctrl", "base")

SLACK_LINE = re.compile(r"corner (?P<corner>\S+) (?P<check>\S+) (?P<slack>[-+]?\d+\.\d+)")

# the flow's combined worst slack, rounded as the corner report is
COMBINED_TOLERANCE_NS = 1e-4

KEPT_CELLS = {
    "start_level":    "sg13g2_dllr_1",
    "stop_level":     "sg13g2_dllr_1",
    "start_lean":     "sg13g2_buf_1",
    "start_block":    "sg13g2_nand3_1",
    "stop_block":     "sg13g2_nand3_1",
    "start_grant":    "sg13g2_inv_1",
    "stop_grant":     "sg13g2_inv_1",
    "early_flop":     "sg13g2_dfrbp_1",
    "stop_allow":     "sg13g2_nor2_1",
    "start_gate":     "sg13g2_and2_1",
    "stop_gate":      "sg13g2_and2_1",
    "start_delay0":   "sg13g2_dlygate4sd3_1",
    "start_delay1":   "sg13g2_dlygate4sd3_1",
    "stop_delay0":    "sg13g2_dlygate4sd3_1",
    "stop_delay1":    "sg13g2_dlygate4sd3_1",
    "arm_flop":       "sg13g2_dfrbp_1",
    "start_flop":     "sg13g2_dfrbp_1",
    "stop_flop":      "sg13g2_dfrbp_1",
    "stop_invert":    "sg13g2_inv_1",
    "window_gate":    "sg13g2_and3_1",
    "eod_clock_gate": "sg13g2_lgcp_1",
}


class Unreadable(ValueError):
    """A report that is missing, incomplete or cannot be parsed."""


# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------
def corner_slacks(text):
    """Slack in ns of each (corner, check) from the corner slack report."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise Unreadable(f"corner slack report, line {number}: {line!r}")
        key = (match["corner"], match["check"])
        if key[0] not in CORNERS or key[1] not in CHECKS:
            raise Unreadable(f"corner slack report, line {number}: unknown {key}")
        if key in slacks:
            raise Unreadable(f"corner slack report, line {number}: {key} given twice")
        slacks[key] = float(match["slack"])
    missing = [key for key in ((c, k) for c in CORNERS for k in CHECKS) if key not in slacks]
    if missing:
        raise Unreadable(f"corner slack report lacks {missing}")
    return slacks


def worst_slack(slacks, check):
    """The least slack of one check over the corners."""
    return min(slacks[(corner, check)] for corner in CORNERS)


# -----------------------------------------------------------------------------
# Metrics and violations
# -----------------------------------------------------------------------------
def metrics(text, name):
    try:
        values = json.loads(text)
    except json.JSONDecodeError as error:
        raise Unreadable(f"{name}: {error}") from None
    if not isinstance(values, dict):
        raise Unreadable(f"{name}: not a table of metrics")
    return values


def metric(values, key, name, kind):
    if key not in values:
        raise Unreadable(f"{name} lacks {key}")
    value = values[key]
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise Unreadable(f"{name}: {key} is {value!r}, not a count")
    elif isinstance(value, bool) or not isinstance(value, (int, float)):
        raise Unreadable(f"{name}: {key} is {value!r}, not a number")
    return value


def route_violations(values):
    """Detailed-routing DRC errors and antenna-violating nets."""
    name = "detailed-route metrics"
    return (metric(values, "detailedroute__route__drc_errors", name, int)
            + metric(values, "detailedroute__antenna__violating__nets", name, int))


def drc_items(text):
    """Number of items in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise Unreadable(f"DRC report: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise Unreadable("DRC report has no item list")
    return len(items.findall("item"))


def check_kept(netlist):
    """Every kept kit cell of rtl/ctrl.sv is still in the netlist, unsized."""
    for name, cell in KEPT_CELLS.items():
        if not re.search(rf"^\s*{cell}\s+{name}\s*\(", netlist, re.MULTILINE):
            raise Unreadable(f"final netlist lacks {name} as {cell}")


# -----------------------------------------------------------------------------
# One run
# -----------------------------------------------------------------------------
def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise Unreadable(f"{path}: {error.strerror}") from None


def figures(work):
    reports = work / "reports" / RUN
    logs    = work / "logs" / RUN
    results = work / "results" / RUN

    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    setup = worst_slack(slacks, "setup")
    hold  = worst_slack(slacks, "hold")

    finish = metrics(read(logs / "6_report.json"), "final metrics")
    for check, value in (("setup", setup), ("hold", hold)):
        key = f"finish__timing__{check}__ws"
        combined = metric(finish, key, "final metrics", float)
        if abs(combined - value) > COMBINED_TOLERANCE_NS:
            raise Unreadable(f"{check} slack {value} over the corners, {combined} in the final metrics")

    route = metrics(read(logs / "5_2_route.json"), "detailed-route metrics")
    violations = route_violations(route) + drc_items(read(reports / "6_drc_block.lyrdb"))

    check_kept(read(results / "6_final.v"))

    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": violations}


def main(argv):
    if len(argv) != 2:
        print("usage: report.py WORK", file=sys.stderr)
        return 2
    try:
        found = figures(pathlib.Path(argv[1]))
    except Unreadable as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"violations = {found['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
