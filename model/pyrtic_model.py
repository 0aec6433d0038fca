# =============================================================================
# pyrtic_model.py                  dual-slope count from block figures
# =============================================================================
"""Count of the Pyrtic converter from the figures of its blocks.

Times are in seconds and voltages in volts. A conversion of a delay T between
the pins runs as follows.

    input interval   Tin  = T + skew_matrix
    event interval   Tev  = Tin + d(S_stop, Vod) + load_stop - d(S_start, Vod)
    gate window      Tg   = Tev + skew_gate
    charge window    Tw   = Tg + skew_pair(Tg)
    held voltage     Vh   = v_reset + rise(Tg)                       (above vhold)
                     rise = charge(Tw) + v_close(Tg)   once the steering pair opens fully
                     rise = held(Tg)               where the window leaves the pair part way
    ramp             Tr   = t_sink_lag + integral of dV / s_dis(V) from 0 to Vh + v_hold
                     Tr   = start(Vh + v_hold)       in the sink's first millivolts
    decision         t_x  = t_sink + Tr + lag_eod
    count            number of latch edges t_sink + r + k Tclk before t_x

where d is the comparator delay for an input of slope S and overdrive Vod,
lag_eod the time after the crossing from which a latch edge decides "below"
at the discharge slope (preamplifier delay, latch aperture, kick and offset
together), r the rounding interval from the sink's switching to the first counted edge,
and the count saturates at 63. ngspice has no periodic noise analysis and its
devices are silent in transient, so the jitter is an estimate from .noise: the
input-referred noise of each comparator and of the core over its bandwidth,
divided by the slope that it sees.
"""

import dataclasses
import math

import numpy as np

COUNT_LIMIT = 63
FULL_FINE = 26
TIMEOUT_CLOCKS = 3


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------
@dataclasses.dataclass
class Comparator:
    """cmp_ct: delay d0 + t, where the order-fold integral of the overdrive reaches flux."""
    d0: float
    flux: float
    order: float = 1.0


@dataclasses.dataclass
class Front:
    """Pins to comparator inputs at the source interval interval_source."""
    interval_source: float
    interval_input: float
    slope_start: float
    slope_stop: float
    drive: float
    load_stop: float


@dataclasses.dataclass
class Core:
    """Charge curve from the window's opening, held rise of short gate windows,
    and discharge slopes against vcap."""
    charge_time: np.ndarray
    charge_rise: np.ndarray
    discharge_level: np.ndarray
    discharge_slope: np.ndarray
    sink_lag: float
    short_window: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(0))
    short_rise: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(0))
    full_window: float = 0.0
    long_window: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(0))
    long_skew: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(0))
    long_close: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(0))
    start_drop: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(0))
    start_time: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(0))


@dataclasses.dataclass
class Window:
    """Window forming, injection and hold-node terms of the drawn core.

    v_reset is vcap above vhold just before the window gate opens, v_close the
    held rise less the charge curve at the steering pair's window, and v_hold
    the change of vcap above vhold from the held rise's read to the sink's
    switching."""
    skew: float
    v_close: float
    v_reset: float
    v_hold: float
    rounding: float
    gate_skew: float = 0.0


@dataclasses.dataclass
class EndOfDischarge:
    """cmp_eod: effective lag of the decision behind the crossing, latch resolution."""
    lag: float
    delay_a: float
    delay_tau: float


@dataclasses.dataclass
class Noise:
    """Input-referred rms noise from .noise, in volts."""
    comparator: float
    end_of_discharge: float
    core: float


@dataclasses.dataclass
class Parameters:
    tclk: float
    comparator: Comparator
    front: Front
    core: Core
    window: Window
    eod: EndOfDischarge
    noise: Noise


# -----------------------------------------------------------------------------
# Terms
# -----------------------------------------------------------------------------
def comparator_delay(comparator, slope, overdrive):
    """Delay of cmp_ct for an input that ramps at slope up to overdrive.

    The gain stages act as a cascade of integrators of fractional order m, so
    the output turns once S (t^(m+1) - (t - tr)^(m+1)) / Gamma(m+2) reaches
    the flux, where tr = overdrive / slope ends the ramp. Order 1 is a single
    integrating node: a step gives d0 + flux / Vod."""
    order, rise = comparator.order, overdrive / slope
    norm = math.gamma(order + 2)

    def integral(t):
        return slope * (t ** (order + 1) - max(t - rise, 0.0) ** (order + 1)) / norm

    low, high = 0.0, 1e-12
    while integral(high) < comparator.flux:
        high *= 2
    for _ in range(80):
        middle = (low + high) / 2
        if integral(middle) < comparator.flux:
            low = middle
        else:
            high = middle
    return comparator.d0 + (low + high) / 2


def event_interval(parameters, delay):
    """Start-to-stop event interval for a delay between the pins."""
    front = parameters.front
    interval = delay + front.interval_input - front.interval_source
    start = comparator_delay(parameters.comparator, front.slope_start, front.drive)
    stop = comparator_delay(parameters.comparator, front.slope_stop, front.drive)
    return interval + stop + front.load_stop - start


def charge_window(parameters, events):
    """Window at the steering pair; a time-out closes it after three clocks."""
    limit = TIMEOUT_CLOCKS * parameters.tclk
    window = events + parameters.window.skew
    return min(window, limit), window > limit


def charge(core, window):
    """Rise of vcap over a window, read on the charge curve of the core.

    Past the curve's end the last slope continues."""
    times, rises = core.charge_time, core.charge_rise
    if window <= times[-1]:
        return float(np.interp(window, times, rises))
    slope = (rises[-1] - rises[-2]) / (times[-1] - times[-2])
    return float(rises[-1] + slope * (window - times[-1]))


def full_rise(parameters, gate):
    """Held rise of a gate window that switches the steering pair fully.

    The pair's window and the injection are interpolated in the gate window
    between the long core windows, and held at the nearest one outside them.
    Without long core windows the timing terms skew and v_close stand."""
    core, terms = parameters.core, parameters.window
    limit = TIMEOUT_CLOCKS * parameters.tclk
    if not len(core.long_window):
        window = min(gate - terms.gate_skew + terms.skew, limit)
        return charge(core, window) + terms.v_close
    window = min(gate + float(np.interp(gate, core.long_window, core.long_skew)), limit)
    return charge(core, window) + float(np.interp(gate, core.long_window, core.long_close))


def held_rise(parameters, events):
    """Rise of vcap over a window, from its level before the window gate opens.

    Gate windows up to the longest that leaves the pair part way are read on
    those core windows. Those from the shortest that switches it (full_window)
    take the charge curve and the injection. A straight line joins the two."""
    core = parameters.core
    gate = events + parameters.window.gate_skew
    if not len(core.short_window):
        return full_rise(parameters, gate)
    last = core.short_window[-1]
    if gate <= last:
        return float(np.interp(gate, core.short_window, core.short_rise))
    if gate >= core.full_window:
        return full_rise(parameters, gate)
    end = full_rise(parameters, core.full_window)
    share = (gate - last) / (core.full_window - last)
    return float(core.short_rise[-1] + share * (end - core.short_rise[-1]))


def held_voltage(parameters, events):
    """vcap above vhold once the window has closed: level before it plus rise."""
    return parameters.window.v_reset + held_rise(parameters, events)


def discharge_slope(core, level):
    """Discharge slope at a level above vhold, a straight fit of the spans."""
    fit = np.polyfit(core.discharge_level, core.discharge_slope, 1)
    return float(np.polyval(fit, level))


def discharge_time(core, top):
    """Time from the sink's switching to remove top volts.

    A level at or below vhold crosses at once. One within the sink's first few
    millivolts is read on the start of the core's own discharge, where the
    sink is still turning on."""
    if top <= 0:
        return 0.0
    if len(core.start_drop) and top < core.start_drop[-1]:
        return float(np.interp(top, np.r_[0.0, core.start_drop], np.r_[0.0, core.start_time]))
    levels = np.linspace(0.0, top, 201)
    rates = np.array([discharge_slope(core, level) for level in levels])
    return core.sink_lag + float(np.trapezoid(1.0 / rates, levels))


def ramp_time(parameters, held):
    """From the sink's switching to vcap's crossing of vhold."""
    return discharge_time(parameters.core, held + parameters.window.v_hold)


def decision_shift(parameters):
    """cmp_eod's effective lag at the discharge slope; negative when an edge
    just before the crossing already decides "below"."""
    return parameters.eod.lag


def latch_delay(eod, overdrive):
    """Regenerative latch: a - tau ln(overdrive / 1 V)."""
    return eod.delay_a - eod.delay_tau * math.log(overdrive)


def metastable_overdrive(eod, available):
    """Least overdrive that the latch resolves within the time available."""
    return math.exp((eod.delay_a - available) / eod.delay_tau)


def analog_code(parameters, delay):
    """Position of the crossing on the counted edges, in clocks, plus one half.

    Rounding this code gives the count, so the code is the model's
    fractional count."""
    return crossing_time(parameters, delay) / parameters.tclk + 0.5


def crossing_time(parameters, delay):
    """Decision point after the first counted edge: ramp, lag, less the rounding."""
    events = event_interval(parameters, delay)
    ramp = ramp_time(parameters, held_voltage(parameters, events))
    return ramp + decision_shift(parameters) - parameters.window.rounding


def counted_decisions(crossing, tclk):
    """Latch edges at 0, Tclk, 2 Tclk ... that decide "above" before the crossing.

    ctrl holds the discharge start for two clocks and counts from the first
    gated edge, so the latency of the stale samples is compensated and the
    first edge of the discharge is the first one counted."""
    if crossing <= 0:
        return 0
    return math.floor(crossing / tclk) + 1


def count(parameters, delay):
    """Count and ovr for a delay between the pins, fine range."""
    _, timed_out = charge_window(parameters, event_interval(parameters, delay))
    crossing = crossing_time(parameters, delay)
    result = min(counted_decisions(crossing, parameters.tclk), COUNT_LIMIT)
    return result, timed_out or result > FULL_FINE


def quantisation(code):
    """Count less the fractional code, within half an LSB."""
    return math.floor(code + 0.5) - code


def ratio_error(ratio, nominal):
    """Relative error of a charge-to-discharge ratio."""
    return ratio / nominal - 1


def integral_nonlinearity(delays, codes):
    """Largest distance of the codes from their least-squares line, in LSB."""
    delays, codes = np.asarray(delays), np.asarray(codes)
    fit = np.polyfit(delays, codes, 1)
    return float(np.max(np.abs(codes - np.polyval(fit, delays))))


def jitter(parameters, lsb):
    """rms count jitter in LSB from the .noise estimate.

    The comparators' noise moves each event by noise over the slope at its
    input. cmp_eod's and the core's noise move the crossing by noise over the
    discharge slope, in clocks."""
    noise, front = parameters.noise, parameters.front
    events = math.hypot(noise.comparator / front.slope_start,
                        noise.comparator / front.slope_stop) / lsb
    slope = discharge_slope(parameters.core, 0.0)
    ramp = math.hypot(noise.end_of_discharge, noise.core) / slope / parameters.tclk
    return math.hypot(events, ramp)
