# =============================================================================
# test_pyrtic_model.py            known answers of the model's terms
# =============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "model"))

import pyrtic_model as model  # noqa: E402

TCLK = 2.5e-9


def core(charge_slope=80e-3 / 1e-9, discharge_slope=5e-3 / 1e-9):
    times = np.linspace(0, 4e-9, 41)
    return model.Core(times, charge_slope * times, np.array([0.05, 0.15, 0.25]),
                      np.full(3, discharge_slope), 0.0)


def ideal():
    return model.Parameters(
        tclk=TCLK,
        comparator=model.Comparator(d0=100e-12, flux=1e-12),
        front=model.Front(2e-9, 2e-9, 2.0e9, 2.0e9, 0.6, 0.0),
        core=core(),
        window=model.Window(0.0, 0.0, 0.0, 0.0, TCLK / 2),
        eod=model.EndOfDischarge(0.0, 0.0, 50e-12),
        noise=model.Noise(1e-3, 1e-3, 0.0))


# comparator delay
def test_step_delay_is_flux_over_overdrive():
    comparator = model.Comparator(d0=100e-12, flux=20e-12)
    assert model.comparator_delay(comparator, 1e15, 0.1) == pytest.approx(300e-12, rel=1e-3)


def test_ramp_delay_is_root_of_twice_flux_over_slope():
    comparator = model.Comparator(d0=0.0, flux=1e-10)
    assert model.comparator_delay(comparator, 2e8, 0.6) == pytest.approx(1e-9, rel=1e-6)


def test_slower_ramp_decides_later():
    comparator = model.Comparator(d0=0.0, flux=1e-12)
    assert model.comparator_delay(comparator, 1e9, 0.6) > model.comparator_delay(comparator, 2e9, 0.6)


# event interval and window
def test_stop_load_and_slopes_enter_with_their_signs():
    parameters = ideal()
    base = model.event_interval(parameters, 2e-9)
    parameters.front.load_stop = -30e-12
    assert model.event_interval(parameters, 2e-9) == pytest.approx(base - 30e-12)
    parameters.front.slope_stop = 1.0e9
    assert model.event_interval(parameters, 2e-9) > base - 30e-12


def test_window_times_out_after_three_clocks():
    assert model.charge_window(ideal(), 10e-9) == (3 * TCLK, True)
    assert model.charge_window(ideal(), 2e-9) == (2e-9, False)


# count
def test_ideal_count_of_two_nanoseconds():
    count, over = model.count(ideal(), 2e-9)
    assert (count, over) == (13, False)
    assert model.analog_code(ideal(), 2e-9) == pytest.approx(12.8, abs=1e-3)


def test_ratio_of_half_doubles_the_count():
    parameters = ideal()
    parameters.core = core(discharge_slope=2.5e-3 / 1e-9)
    assert model.analog_code(parameters, 2e-9) == pytest.approx(25.6, abs=1e-3)


def test_positive_reset_offset_reads_high():
    parameters = ideal()
    parameters.window.v_reset = 12.5e-3
    assert model.analog_code(parameters, 2e-9) == pytest.approx(13.8, abs=1e-3)


def test_counted_decisions_edges():
    assert model.counted_decisions(-1e-12, TCLK) == 0
    assert model.counted_decisions(0.1e-9, TCLK) == 1
    assert model.counted_decisions(TCLK + 1e-12, TCLK) == 2


def test_count_saturates_and_sets_ovr_past_full_scale():
    parameters = ideal()
    assert model.count(parameters, 4.5e-9)[1]
    parameters.core = core(discharge_slope=0.5e-3 / 1e-9)
    assert model.count(parameters, 7e-9) == (63, True)


def test_quantisation_within_half_an_lsb():
    assert model.quantisation(12.8) == pytest.approx(0.2)
    assert model.quantisation(13.3) == pytest.approx(-0.3)


# worst and nonlinearity
def test_integral_nonlinearity_of_a_bow():
    delays = np.linspace(0, 1, 101)
    codes = 10 * delays + 0.5 * (delays - 0.5) ** 2
    assert model.integral_nonlinearity(delays, codes) == pytest.approx(0.0833, abs=2e-3)
    assert model.integral_nonlinearity(delays, -codes) == pytest.approx(0.0833, abs=2e-3)


def test_ratio_error_sign():
    assert model.ratio_error(16.16, 16) == pytest.approx(0.01)
    assert model.ratio_error(15.84, 16) == pytest.approx(-0.01)


def test_jitter_of_comparators_alone():
    parameters = ideal()
    expected = math.hypot(1e-3 / 2e9, 1e-3 / 2e9) / 156.25e-12
    parameters.noise = model.Noise(1e-3, 0.0, 0.0)
    assert model.jitter(parameters, 156.25e-12) == pytest.approx(expected)


# short windows and the sink's start
def short(parameters):
    parameters.core.short_window = np.array([0.0, 0.2e-9, 0.4e-9, 0.5e-9])
    parameters.core.short_rise = np.array([0.0, 0.0, 10e-3, 20e-3])
    parameters.core.full_window = 1.0e-9
    parameters.window.gate_skew = -0.1e-9
    parameters.window.skew = 0.05e-9
    parameters.window.v_close = 4e-3
    return parameters


def test_short_window_reads_the_core_windows():
    parameters = short(ideal())
    assert model.held_rise(parameters, 0.25e-9) == pytest.approx(0.0, abs=1e-12)
    assert model.held_rise(parameters, 0.55e-9) == pytest.approx(15e-3, abs=1e-9)
    assert model.held_rise(parameters, -1e-9) == pytest.approx(0.0, abs=1e-12)


def test_long_window_takes_the_charge_curve_and_injection():
    parameters = short(ideal())
    assert model.held_rise(parameters, 2e-9) == pytest.approx(80e6 * 2.05e-9 + 4e-3, abs=1e-9)
    parameters.window.v_close = -4e-3
    assert model.held_rise(parameters, 2e-9) == pytest.approx(80e6 * 2.05e-9 - 4e-3, abs=1e-9)


def test_bridge_joins_the_short_and_long_windows():
    parameters = short(ideal())
    end = 80e6 * 1.15e-9 + 4e-3
    # gate window 0.75 ns, half way from 0.5 to 1.0 ns
    assert model.held_rise(parameters, 0.85e-9) == pytest.approx((20e-3 + end) / 2, abs=1e-9)
    assert model.held_rise(parameters, 0.6e-9 - 1e-15) == pytest.approx(20e-3, abs=1e-6)
    assert model.held_rise(parameters, 1.1e-9) == pytest.approx(end, abs=1e-9)


def test_held_voltage_adds_the_level_before_the_window():
    parameters = short(ideal())
    parameters.window.v_reset = -0.5e-3
    assert model.held_voltage(parameters, 2e-9) == pytest.approx(
        model.held_rise(parameters, 2e-9) - 0.5e-3, abs=1e-12)


def test_ramp_of_a_level_below_vhold_is_none():
    parameters = ideal()
    assert model.ramp_time(parameters, -1e-3) == 0.0
    parameters.window.v_hold = 2e-3
    assert model.ramp_time(parameters, -1e-3) > 0


def test_ramp_near_vhold_follows_the_sink_start():
    parameters = ideal()
    parameters.core.sink_lag = 1e-9
    parameters.core.start_drop = np.array([1e-3, 2e-3, 16e-3])
    parameters.core.start_time = np.array([0.5e-9, 0.8e-9, 4.4e-9])
    assert model.ramp_time(parameters, 0.5e-3) == pytest.approx(0.25e-9, abs=1e-15)
    assert model.ramp_time(parameters, 1.5e-3) == pytest.approx(0.65e-9, abs=1e-15)
    assert model.ramp_time(parameters, 20e-3) == pytest.approx(1e-9 + 20e-3 / 5e6, abs=1e-13)


def test_count_is_the_rounded_code():
    parameters = ideal()
    for delay in (0.9e-9, 1.3e-9, 2e-9, 2.6e-9):
        code = model.analog_code(parameters, delay)
        assert model.count(parameters, delay)[0] == math.floor(code + 0.5)


def test_short_delay_reads_zero_when_nothing_is_held():
    parameters = short(ideal())
    parameters.window.rounding = 0.2e-9
    assert model.count(parameters, 0.2e-9)[0] == 0
    assert model.count(parameters, 2e-9)[0] > 10


def test_full_rise_interpolates_the_long_windows():
    parameters = short(ideal())
    parameters.core.long_window = np.array([1e-9, 3e-9])
    parameters.core.long_skew = np.array([-40e-12, 60e-12])
    parameters.core.long_close = np.array([10e-3, 4e-3])
    assert model.full_rise(parameters, 2e-9) == pytest.approx(80e6 * 2.01e-9 + 7e-3, abs=1e-9)
    assert model.full_rise(parameters, 0.9e-9) == pytest.approx(80e6 * 0.86e-9 + 10e-3, abs=1e-9)
    assert model.full_rise(parameters, 3.5e-9) == pytest.approx(80e6 * 3.56e-9 + 4e-3, abs=1e-9)
    parameters.core.long_close = np.array([4e-3, 10e-3])
    assert model.full_rise(parameters, 2e-9) == pytest.approx(80e6 * 2.01e-9 + 7e-3, abs=1e-9)
    assert model.full_rise(parameters, 1e-9) == pytest.approx(80e6 * 0.96e-9 + 4e-3, abs=1e-9)
