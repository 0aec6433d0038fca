# =============================================================================
# test_report.py                       parser of the flow's final reports
# =============================================================================

import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("flow_report", ROOT / "flow" / "report.py")
report = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(report)

SLACKS = """\
corner slow setup -0.0300
corner slow hold 0.2000
corner fast setup 0.1500
corner fast hold 0.0100
"""

DRC_CLEAN = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories/>
 <items>
 </items>
</report-database>
"""

DRC_TWO = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <items>
  <item><category>'M1.b'</category><values><value>edge-pair: (0,0;1,0)</value></values></item>
  <item><category>'M2.b'</category><values><value>edge-pair: (0,0;1,0)</value></values></item>
 </items>
</report-database>
"""

NETLIST = "\n".join(f" {cell} {name} (.A(a)," for name, cell in report.KEPT_CELLS.items())


def write_run(work, slacks=SLACKS, setup_ws=-0.03, hold_ws=0.01, drc_errors=2, antenna=1,
              drc=DRC_TWO, netlist=NETLIST):
    reports = work / "reports" / report.RUN
    logs    = work / "logs" / report.RUN
    results = work / "results" / report.RUN
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)
    (reports / "6_corner_slack.rpt").write_text(slacks)
    (reports / "6_drc_block.lyrdb").write_text(drc)
    (logs / "6_report.json").write_text(json.dumps(
        {"finish__timing__setup__ws": setup_ws, "finish__timing__hold__ws": hold_ws}))
    (logs / "5_2_route.json").write_text(json.dumps(
        {"detailedroute__route__drc_errors": drc_errors,
         "detailedroute__antenna__violating__nets": antenna}))
    (results / "6_final.v").write_text(netlist)
    return work


# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------
def test_slacks_keep_sign_and_corner():
    slacks = report.corner_slacks(SLACKS)
    assert slacks[("slow", "setup")] == -0.03
    assert slacks[("fast", "setup")] == 0.15
    assert slacks[("slow", "hold")] == 0.2
    assert slacks[("fast", "hold")] == 0.01


@pytest.mark.parametrize("slow, fast, worst", [(-0.2, 0.1, -0.2), (0.1, -0.2, -0.2),
                                                (0.3, 0.05, 0.05), (0.05, 0.3, 0.05)])
def test_worst_over_corners_in_both_orders(slow, fast, worst):
    text = (f"corner slow setup {slow:.4f}\ncorner slow hold {fast:.4f}\n"
            f"corner fast setup {fast:.4f}\ncorner fast hold {slow:.4f}\n")
    slacks = report.corner_slacks(text)
    assert report.worst_slack(slacks, "setup") == worst
    assert report.worst_slack(slacks, "hold") == worst


@pytest.mark.parametrize("text", [
    "",
    SLACKS.replace("corner fast hold 0.0100\n", ""),
    SLACKS + "corner fast hold 0.0100\n",
    SLACKS.replace("0.1500", "0.15 ns"),
    SLACKS.replace("-0.0300", "nan"),
    SLACKS.replace("fast setup", "typ setup"),
    SLACKS + "worst slack max 0.15\n",
])
def test_garbled_slack_report_fails(text):
    with pytest.raises(report.Unreadable):
        report.corner_slacks(text)


# -----------------------------------------------------------------------------
# Violations
# -----------------------------------------------------------------------------
def test_drc_items():
    assert report.drc_items(DRC_CLEAN) == 0
    assert report.drc_items(DRC_TWO) == 2


@pytest.mark.parametrize("text", ["", "<report-database><items>", "<other><items/></other>",
                                  "<report-database/>"])
def test_garbled_drc_report_fails(text):
    with pytest.raises(report.Unreadable):
        report.drc_items(text)


@pytest.mark.parametrize("values", [
    {"detailedroute__route__drc_errors": 0},
    {"detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": -1},
    {"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0},
])
def test_incomplete_route_metrics_fail(values):
    with pytest.raises(report.Unreadable):
        report.route_violations(values)


# -----------------------------------------------------------------------------
# Whole run
# -----------------------------------------------------------------------------
def test_figures_of_a_run(tmp_path):
    found = report.figures(write_run(tmp_path))
    assert found == {"setup_slack_ns": -0.03, "hold_slack_ns": 0.01, "violations": 5}


def test_main_prints_three_figures(tmp_path, capsys):
    assert report.main(["report.py", str(write_run(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = -0.0300", "hold_slack_ns = 0.0100", "violations = 5"]


@pytest.mark.parametrize("change", [
    {"setup_ws": 0.15},
    {"hold_ws": 0.2},
    {"netlist": NETLIST.replace("sg13g2_dlygate4sd3_1 stop_delay1", "sg13g2_buf_1 stop_delay1")},
    {"netlist": NETLIST.replace("sg13g2_and3_1", "sg13g2_and3_2")},
    {"drc": "<report-database>"},
])
def test_inconsistent_run_fails(tmp_path, capsys, change):
    assert report.main(["report.py", str(write_run(tmp_path, **change))]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("missing", ["reports/6_corner_slack.rpt", "reports/6_drc_block.lyrdb",
                                     "logs/6_report.json", "logs/5_2_route.json",
                                     "results/6_final.v"])
def test_missing_report_fails(tmp_path, capsys, missing):
    work = write_run(tmp_path)
    folder, name = missing.split("/")
    (work / folder / report.RUN / name).unlink()
    assert report.main(["report.py", str(work)]) == 1
    assert capsys.readouterr().out == ""
