# ----------------------------------------------------------------------
# figures.py  state, match, quadrature, compression, wake-up and noise figures
# ----------------------------------------------------------------------

import math

import numpy as np

from .table import MeasurementError
from .waveform import (
    crossing_time,
    crossings,
    excursion,
    mean_excursion,
    phase_settle_time,
    ratio_phasor,
    settle_time,
)

STATES            = 16
CODES             = 15
STEP_DEG          = 360.0 / STATES
LINEAR_POINTS     = 3
LINEAR_SPREAD_DB  = 0.2
COMPRESSION_DB    = 1.0
SETTLE_TOLERANCE  = 0.03
MIN_RESULTANT     = 1e-3
NOISE_ROUNDING    = 1e-6
KVL_TOLERANCE     = 0.01
PHASE_BAND_DEG    = 1.0
STEP_SLACK_DEG    = 30.0
GAIN_SLACK        = 2.0
EDGE_DELAY_MAX    = 2e-9
BEFORE_WINDOW     = 8e-9


def wrap_deg(angle):
    return 180.0 - np.mod(180.0 - np.asarray(angle, dtype=float), 360.0)


def _state_values(values, what, count=STATES, items="states"):
    values = np.asarray(values, dtype=float)
    if values.shape != (count,):
        raise MeasurementError(
            f"{what} holds {values.size} values, not one for each of "
            f"the {count} {items}"
        )
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{what} holds a non-finite value")
    return values


# ---- phase states ----------------------------------------------------

def _phase_residuals(phase_deg):
    phase = _state_values(phase_deg, "phase")
    errors = wrap_deg(phase - STEP_DEG * np.arange(STATES))

    # Errors spread evenly round the circle (a reversed rotation or an
    # exchanged I/Q pair) leave no resultant to take a mean from, so state 0
    # sets the offset there.
    resultant = np.mean(np.exp(1j * np.radians(errors)))
    if abs(resultant) < MIN_RESULTANT:
        offset = float(errors[0])
    else:
        offset = float(np.degrees(np.angle(resultant)))
    return wrap_deg(errors - offset), offset


def rms_phase_error_deg(phase_deg):
    residuals, _ = _phase_residuals(phase_deg)
    return float(np.sqrt(np.mean(residuals ** 2)))


def state_errors(phase_deg, gain_db):
    residuals, offset = _phase_residuals(phase_deg)
    phase = np.asarray(phase_deg, dtype=float)
    gain = _state_values(gain_db, "gain")
    steps = wrap_deg(np.roll(phase, -1) - phase)
    spread = gain - gain.mean()
    return {
        "rms_phase_error_deg": float(np.sqrt(np.mean(residuals ** 2))),
        "rms_gain_error_db":   float(np.sqrt(np.mean(spread ** 2))),
        "mean_gain_db":        float(gain.mean()),
        "mean_step_deg":       float(steps.mean()),
        "offset_deg":          offset,
        "error_deg":           residuals,
    }


def states_ok(phase_deg, tolerance_deg=STEP_DEG / 2.0):
    residuals, _ = _phase_residuals(phase_deg)
    return int(np.count_nonzero(np.abs(residuals) <= tolerance_deg))


# ---- gate lines ------------------------------------------------------

CHANNELS = ("i", "q")
LINES    = ("p", "n", "d")
BITS     = 4
FULL     = 15


def state_codes(state):
    angle = math.radians(STEP_DEG * state)
    return round(FULL * math.cos(angle)), round(FULL * math.sin(angle))


def line_on(code, bit):
    if not (abs(code) >> bit) & 1:
        return "d"
    return "n" if code < 0 else "p"


def line_names():
    return [f"{channel}{line}{bit}" for channel in CHANNELS
            for line in LINES for bit in range(BITS - 1, -1, -1)]


def offline_margin_v(states, levels):
    """Smallest gap between the lowest on line and the highest off line
    of one PGA, over the states and both channels. levels maps each of
    line_names() to one voltage a state. Every line must be on in at
    least one of the states and off in another."""
    states = np.asarray(states)
    if len(set(states.tolist())) != states.size or not np.all(
            np.isin(states, np.arange(STATES))):
        raise MeasurementError("states must be distinct and within 0 to 15")
    never_on = set(line_names())
    never_off = set(line_names())
    for state in states:
        codes = dict(zip(CHANNELS, state_codes(int(state))))
        for channel in CHANNELS:
            for bit in range(BITS):
                wanted = line_on(codes[channel], bit)
                for line in LINES:
                    name = f"{channel}{line}{bit}"
                    (never_on if line == wanted else never_off).discard(name)
    for lines, what in ((never_on, "on"), (never_off, "off")):
        if lines:
            raise MeasurementError(
                f"lines never {what} in these states: "
                f"{' '.join(sorted(lines))}"
            )
    worst = math.inf
    for row, state in enumerate(states):
        codes = dict(zip(CHANNELS, state_codes(int(state))))
        for channel in CHANNELS:
            on, off = [], []
            for bit in range(BITS):
                wanted = line_on(codes[channel], bit)
                for line in LINES:
                    value = float(levels[f"{channel}{line}{bit}"][row])
                    if not math.isfinite(value):
                        raise MeasurementError(
                            f"state {state}: line {channel}{line}{bit} "
                            f"has no level"
                        )
                    (on if line == wanted else off).append(value)
            worst = min(worst, min(on) - max(off))
    if not math.isfinite(worst):
        raise MeasurementError("no state to take a margin from")
    return worst


# ---- magnitude codes of one PGA --------------------------------------

def phase_spread_deg(phase_deg):
    phase = _state_values(phase_deg, "phase", CODES, "magnitude codes")

    # spread about the circular mean, so a cluster astride 180 degrees
    # is not read as a full turn
    centre = np.degrees(np.angle(np.mean(np.exp(1j * np.radians(phase)))))
    offsets = wrap_deg(phase - centre)
    return float(offsets.max() - offsets.min())


# ---- mismatch samples ------------------------------------------------

def sample_spread(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError("a spread needs at least two samples")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a sample is not finite")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    return {
        "worst":            float(values.max()),
        "mean":             mean,
        "sigma":            sigma,
        "mean_plus_3sigma": mean + 3.0 * sigma,
    }


# ---- compression -----------------------------------------------------

def _sweep(pin_dbm, pout_dbm):
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pin.ndim != 1 or pin.shape != pout.shape:
        raise MeasurementError("input and output powers differ in shape")
    if pin.size <= LINEAR_POINTS:
        raise MeasurementError(
            f"sweep has {pin.size} steps, too few to show compression"
        )
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(pout))):
        raise MeasurementError("sweep holds a non-finite power")
    if np.any(np.diff(pin) <= 0.0):
        raise MeasurementError("input power does not rise through the sweep")
    return pin, pout - pin


def small_signal_gain_db(pin_dbm, pout_dbm):
    _, gain = _sweep(pin_dbm, pout_dbm)
    linear = gain[:LINEAR_POINTS]
    if np.ptp(linear) > LINEAR_SPREAD_DB:
        raise MeasurementError(
            f"sweep does not start in the linear region (gain of the lowest "
            f"{LINEAR_POINTS} steps spreads {np.ptp(linear):.3f} dB)"
        )
    return float(linear.mean())


def p1db_in_dbm(pin_dbm, pout_dbm):
    pin, gain = _sweep(pin_dbm, pout_dbm)
    small_signal = small_signal_gain_db(pin_dbm, pout_dbm)
    target = small_signal - COMPRESSION_DB

    # first fall through the target, going up in power
    below = np.flatnonzero(gain <= target)
    if below.size == 0:
        raise MeasurementError(
            f"sweep never compresses by {COMPRESSION_DB:g} dB (least gain "
            f"{gain.min():.3f} dB, small-signal {small_signal:.3f} dB)"
        )
    k = below[0]
    fraction = (target - gain[k - 1]) / (gain[k] - gain[k - 1])
    return float(pin[k - 1] + fraction * (pin[k] - pin[k - 1])), small_signal


# ---- wake-up ---------------------------------------------------------

def wakeup_figures(t, currents, en, ready, release, vdd, final_window):
    if not currents:
        raise MeasurementError("no tail current to judge")
    en_edge = crossing_time(t, en, vdd / 2.0, rising=True)
    ready_edge = crossing_time(t, ready, vdd / 2.0, rising=True)
    release_edge = crossing_time(t, release, vdd / 2.0, rising=True,
                                 after=en_edge)
    settled = max(
        settle_time(t, current, en_edge, SETTLE_TOLERANCE, final_window)
        for current in currents
    )

    # release disturbance, worst tail
    swings = [excursion(t, current, release_edge, final_window)
              for current in currents]
    return {
        "settle_ns":         (settled - en_edge) * 1e9,
        "ready_margin_ns":   (ready_edge - settled) * 1e9,
        "release_peak_pct":  100.0 * max(peak for peak, _ in swings),
        "release_dip_pct":   100.0 * max(dip for _, dip in swings),
    }


def worst_wakeup(runs):
    if not runs:
        raise MeasurementError("no wake-up run to judge")
    return {
        "settle_ns":         max(run["settle_ns"] for run in runs),
        "ready_margin_ns":   min(run["ready_margin_ns"] for run in runs),
        "release_peak_pct":  max(run["release_peak_pct"] for run in runs),
        "release_dip_pct":   max(run["release_dip_pct"] for run in runs),
    }


# ---- noise -----------------------------------------------------------

def noise_figure_db(total_output_noise_v2, source_output_noise_v2):
    total = float(total_output_noise_v2)
    source = float(source_output_noise_v2)
    if not (math.isfinite(total) and math.isfinite(source)):
        raise MeasurementError("noise power is not finite")
    if source <= 0.0:
        raise MeasurementError("source noise at the output is not positive")
    ratio = total / source
    if ratio < 1.0 - NOISE_ROUNDING:
        raise MeasurementError(
            f"output noise {total:.6g} V^2 is below the source's own "
            f"{source:.6g} V^2"
        )
    return 10.0 * math.log10(max(ratio, 1.0))


# ---- input match -----------------------------------------------------

def reflection_db(source_v, input_v, input_i, source_ohm):
    source = np.asarray(source_v, dtype=complex)
    voltage = np.asarray(input_v, dtype=complex)
    current = np.asarray(input_i, dtype=complex)
    if not (source.shape == voltage.shape == current.shape):
        raise MeasurementError("source, voltage and current differ in shape")
    if np.any(current == 0.0):
        raise MeasurementError("no input current")

    # The source EMF must equal the port voltage plus the drop on the
    # source resistance. A current summed over both sides, or a voltage
    # taken from one side only, is off by a factor of 2 and fails here.
    drop = source - voltage - source_ohm * current
    worst = float(np.max(np.abs(drop) / np.abs(source)))
    if worst > KVL_TOLERANCE:
        raise MeasurementError(
            f"source EMF differs from the port voltage plus the source "
            f"drop by {100.0 * worst:.3g} % of the EMF"
        )

    impedance = voltage / current
    gamma = (impedance - source_ohm) / (impedance + source_ohm)
    return 20.0 * np.log10(np.abs(gamma))


# ---- quadrature ------------------------------------------------------

def quadrature_figures(i_alone, q_alone):
    i_alone = complex(i_alone)
    q_alone = complex(q_alone)
    if i_alone == 0.0 or q_alone == 0.0:
        raise MeasurementError("a channel has zero gain")
    ratio = q_alone / i_alone
    return {
        "quadrature_deg": float(wrap_deg(math.degrees(np.angle(ratio)))),
        "iq_ratio_db":    20.0 * math.log10(abs(ratio)),
    }


# ---- phase word change -----------------------------------------------

def code_edge(t, code, vdd, t_edge, t_stop):
    # exactly one crossing of the marked pin inside the window
    found = crossings(t, code, vdd / 2.0)
    found = found[(found >= t_edge) & (found <= t_stop)]
    if found.size != 1:
        raise MeasurementError(
            f"{found.size} crossings of the code pin between "
            f"{t_edge:.6g} and {t_stop:.6g} s, not one"
        )
    edge = float(found[0])
    if edge - t_edge > EDGE_DELAY_MAX:
        raise MeasurementError(
            f"code pin crosses at {edge:.6g} s, over "
            f"{EDGE_DELAY_MAX:.3g} s after its edge at {t_edge:.6g} s"
        )
    return edge


def switch_figures(t, vsrc, vout, currents, code, vdd, t_edge, t_stop,
                   final_window, step_deg, freq, settle=True):
    if not currents:
        raise MeasurementError("no tail current to judge")
    edge = code_edge(t, code, vdd, t_edge, t_stop)

    # The step from the phase just before the edge to the final phase
    # must be the state change, so that an exchanged edge, a flipped
    # sign or a dead channel fails here.
    before = ratio_phasor(t, vsrc, vout, freq, edge - BEFORE_WINDOW, edge)
    after = ratio_phasor(t, vsrc, vout, freq, t_stop - final_window, t_stop)
    step = float(wrap_deg(math.degrees(np.angle(after / before))))
    if abs(wrap_deg(step - step_deg)) > STEP_SLACK_DEG:
        raise MeasurementError(
            f"phase steps {step:.1f} deg at {edge:.6g} s, not "
            f"{step_deg:g} +/- {STEP_SLACK_DEG:g} deg"
        )
    gain = abs(after / before)
    if not 1.0 / GAIN_SLACK <= gain <= GAIN_SLACK:
        raise MeasurementError(
            f"gain changes by a factor of {gain:.3g} at {edge:.6g} s"
        )

    figures = {
        "step_deg": step,
        "tail_pct": 100.0 * max(
            mean_excursion(t, current, freq, edge, t_stop, final_window)[0]
            for current in currents
        ),
    }
    if settle:
        settled = phase_settle_time(t, vsrc, vout, freq, edge, t_stop,
                                    final_window, PHASE_BAND_DEG)
        figures["settle_ns"] = (settled - edge) * 1e9
    return figures
