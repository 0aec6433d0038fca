# =============================================================================
# test_hold_loop.py              the core with its buffer loops opened
# =============================================================================

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "hold_loop"
SPEC = importlib.util.spec_from_file_location("hold_loop", ROOT / "benches" / "hold_loop.py")
hold_loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(hold_loop)


def devices(text):
    return {line.split()[0]: line.split() for line in text.split("\n")
            if line[:1] in ("X", "x")}


def test_extracted_halves_take_the_feedback_ports():
    core = devices(hold_loop.opened((CASES / "extracted.spice").read_text()))
    assert [core[name][2] for name in ("X2", "X3", "X5", "X6")] == ["fbh", "fbh", "fbd", "fbd"]
    # the other input half, the output device and a device of another block keep their nets
    assert (core["X1"][2], core["X4"][1], core["X7"][2]) == ("vbase", "vhold", "vdump")


def test_schematic_buffers_take_the_feedback_ports():
    text = hold_loop.opened((CASES / "schematic.spice").read_text())
    core = devices(text)
    assert core["xhold"][1:4] == ["vbase", "fbh", "vhold"]
    assert core["xdump"][1:4] == ["vbase", "fbd", "vdump"]
    assert core["xmir"][-1] == "mirrors"
    assert text.split("\n")[0].split()[1:2] == ["core_open"]
    assert text.split("\n")[0].split()[-3:] == ["vdump", "fbh", "fbd"]


def test_a_missing_half_fails():
    text = (CASES / "extracted.spice").read_text().replace("X3 xhold_tail vhold", "X3 xhold_tail vbase")
    with pytest.raises(hold_loop.spice.SimulationFailed):
        hold_loop.opened(text)


def test_no_core_fails():
    with pytest.raises(hold_loop.spice.SimulationFailed):
        hold_loop.opened("* no core here\n")
