# =============================================================================
# test_sweep_delay.py            run-log reading of the delay sweep
# =============================================================================

import pytest

import sweep_delay

LOG = """\
code                =  1.300000e+01
count = 1.300000000e+01
ovr_flag = 0.000000000e+00
window_skew_ps = 5.690000000e+01
reset_offset_mv = 2.830000000e+00
vhold_drift_mv = 3.430000000e+00
rounding_ns = 2.500000000e-01
code_analog = 1.345000000e+01
error_lsb = 2.000000000e-01
"""

CMP_LOG = "lag_ns = 2.610000000e-01\nkick_mv = -5.000000000e-01\n"


def folder(root, bench, corner, at, log, out="", rc=0):
    """A finished call in root as run_folder leaves it."""
    base = root / sweep_delay.call_folder(bench, corner, at)
    point = "_".join([corner, *(item.replace("=", "_") for item in at)])
    runs = base / "spec" / bench / point
    runs.mkdir(parents=True)
    if log is not None:
        (runs / "run.log").write_text(log)
    base.with_name(base.name + ".out").write_text(out)
    base.with_name(base.name + ".rc").write_text(f"{rc}\n")
    base.with_name(base.name + ".revision").write_text("abc1234\n")


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_reading_delay():
    figures, missing, note = sweep_delay.reading("delay_2ns", LOG)
    assert missing == [] and note == ""
    assert figures == {"count": 13, "error_lsb": 0.2, "code_analog": 13.45,
                       "vhold_drift_mv": 3.43, "reset_offset_mv": 2.83,
                       "window_skew_ps": 56.9, "rounding_ns": 0.25}


def test_reading_comparator():
    figures, missing, _ = sweep_delay.reading("cmp_eod", CMP_LOG)
    assert figures == {"kick_mv": -0.5, "lag_ns": 0.261} and missing == []


def test_count_from_code_measure():
    log = LOG.replace("count = 1.300000000e+01\n", "")
    figures, missing, note = sweep_delay.reading("delay_2ns", log)
    assert figures["count"] == 13 and missing == []
    assert "code measure" in note


def test_conditions():
    assert sweep_delay.conditions("tt", ["temp=-40"]) == {"tdelay_ns": 2.0, "vdd": 1.2,
                                                          "temp": -40}
    assert sweep_delay.conditions("ss_cold", ["tdelay=1.5n"])["tdelay_ns"] == 1.5
    assert sweep_delay.conditions("tt", ["vdd=1.08"])["vdd"] == 1.08


def test_read_run(tmp_path):
    at = ["tdelay=2.0n"]
    folder(tmp_path, "delay_2ns", "tt", at, LOG,
           out="delay_2ns tt tdelay=2.0n: count=13, error_lsb=0.2\n")
    entry = sweep_delay.result("delay_2ns", "tt", at, root=tmp_path)
    assert entry["state"] == "read" and entry["revision"] == "abc1234"
    assert entry["figures"]["window_skew_ps"] == 56.9


# -----------------------------------------------------------------------------
# Missing and garbled runs
# -----------------------------------------------------------------------------

def test_garbled_figure_is_missing():
    log = LOG.replace("window_skew_ps = 5.690000000e+01",
                      " meas tran iopen when v(x)=0.6 rise=1 failed!\nwindow_skew_ps = failed")
    figures, missing, note = sweep_delay.reading("delay_2ns", log)
    assert missing == ["window_skew_ps"] and "window_skew_ps" not in figures
    assert note == "measure iopen found nothing"


def test_empty_log_misses_every_figure():
    _, missing, note = sweep_delay.reading("cmp_eod", "")
    assert missing == ["kick_mv", "lag_ns"] and note == "no kick_mv, lag_ns"


def test_unfinished_run(tmp_path):
    entry = sweep_delay.result("delay_2ns", "tt", [], root=tmp_path)
    assert entry["state"] == "not run"


def test_missing_run_log(tmp_path):
    folder(tmp_path, "cmp_eod", "tt", [], None, out="cmp_eod tt: lag_ns=0.261, kick_mv=-0.5\n")
    assert sweep_delay.result("cmp_eod", "tt", [], root=tmp_path)["state"] == "failed"


def test_voided_run_fails(tmp_path):
    out = "cmp_eod tt: the measure tzero found nothing; row x, not measured: gave no value\n"
    folder(tmp_path, "cmp_eod", "tt", [], CMP_LOG, out=out, rc=1)
    entry = sweep_delay.result("cmp_eod", "tt", [], root=tmp_path)
    assert entry["state"] == "failed" and entry["note"] == "signoff sim gave no value"


@pytest.mark.parametrize("log", ["lag_ns = 0.26,garbage\nkick_mv = -0.5\n", "lag_ns =\n"])
def test_garbled_comparator(tmp_path, log):
    folder(tmp_path, "cmp_eod", "tt", [], log, out="cmp_eod tt: lag_ns=0.261, kick_mv=-0.5\n")
    assert sweep_delay.result("cmp_eod", "tt", [], root=tmp_path)["state"] == "failed"
