# =============================================================================
# test_model_sweep.py            transistor INL beside the model's
# =============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "tools"))

import model_sweep  # noqa: E402

HEADER = ("run,group,bench,corner,tdelay_ns,vdd,temp,state,revision,count,error_lsb,"
          "code_analog\n")


def sweep(tmp_path, rows):
    path = tmp_path / "delay_sweep.csv"
    path.write_text("# generated\n" + HEADER + "".join(row + "\n" for row in rows))
    return path


def row(delay, code, state="read", corner="tt", group="transfer"):
    return f"r,{group},delay_2ns,{corner},{delay},1.2,27,{state},abc1234,0,0,{code}"


def test_transistor_codes_of_read_runs_at_tt_in_order(tmp_path):
    path = sweep(tmp_path, [row(2.0, 13.48), row(1.0, 6.67), row(0.5, "", "failed"),
                            row(3.0, 19.92), row(2.0, 13.95, corner="ss_cold"),
                            row(2.0, 13.38, group="supply")])
    assert model_sweep.transistor_codes(path) == ([1.0, 2.0, 3.0], [6.67, 13.48, 19.92])


def test_transistor_codes_too_few_or_garbled(tmp_path):
    with pytest.raises(ValueError):
        model_sweep.transistor_codes(sweep(tmp_path, [row(1.0, 6.67), row(2.0, 13.48)]))
    with pytest.raises(ValueError):
        model_sweep.transistor_codes(sweep(tmp_path, [row(1.0, 6.67), row(2.0, "x"),
                                                      row(3.0, 19.9)]))
    with pytest.raises(FileNotFoundError):
        model_sweep.transistor_codes(tmp_path / "none.csv")


@pytest.mark.parametrize("bow", [0.5, -0.5])
def test_inl_of_a_bow_in_either_sign(bow):
    delays = [1.0, 2.0, 3.0]
    codes = [6.4, 12.8 + bow, 19.2]
    # the line through three points sits a third of the bow off each
    assert model_sweep.inl(delays, codes) == pytest.approx(abs(bow) * 2 / 3)


def test_model_codes_at_the_sweep_delays():
    curve = [{"delay_ns": "1.00", "code": "6.8"}, {"delay_ns": "1.50", "code": "10.1"}]
    assert model_sweep.model_codes(curve, [1.5, 1.0]) == [10.1, 6.8]
    with pytest.raises(ValueError, match="2.0"):
        model_sweep.model_codes(curve, [1.0, 2.0])
