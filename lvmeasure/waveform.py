# ----------------------------------------------------------------------
# waveform.py  tone phasors, crossings and settling of transients
# ----------------------------------------------------------------------

import math

import numpy as np

from .table import MeasurementError

MIN_POINTS_PER_PERIOD = 10
MAX_STEP_PERIODS      = 0.25
HARMONICS             = 3
MIN_WINDOW_POINTS     = 3


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError("time and value arrays differ in shape")
    if t.size < 2:
        raise MeasurementError("waveform has fewer than 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("waveform holds a non-finite value")
    if np.any(np.diff(t) <= 0.0):
        raise MeasurementError("time does not increase")
    return t, v


# ---- tone phasor -----------------------------------------------------

def tone_phasor(t, v, freq, t_start, t_stop):
    t, v = _waveform(t, v)
    if not freq > 0.0:
        raise MeasurementError(f"tone frequency {freq} is not positive")
    if t_start < t[0] or t_stop > t[-1] or t_stop <= t_start:
        raise MeasurementError(
            f"window {t_start:.6g} to {t_stop:.6g} s is not inside "
            f"the record ({t[0]:.6g} to {t[-1]:.6g} s)"
        )

    # whole periods only
    periods = math.floor((t_stop - t_start) * freq * (1.0 + 1e-9))
    if periods < 2:
        raise MeasurementError(
            f"window {t_start:.6g} to {t_stop:.6g} s holds fewer than "
            f"2 periods of {freq:.6g} Hz"
        )
    t_end = t_start + periods / freq
    inside = (t >= t_start) & (t <= t_end)
    if np.count_nonzero(inside) < MIN_POINTS_PER_PERIOD * periods:
        raise MeasurementError(
            f"window {t_start:.6g} to {t_stop:.6g} s holds "
            f"{np.count_nonzero(inside)} points, fewer than "
            f"{MIN_POINTS_PER_PERIOD} a period"
        )
    times = t[inside]
    values = v[inside]
    gap = np.diff(np.concatenate(([t_start], times, [t_end]))).max()
    if gap > MAX_STEP_PERIODS / freq:
        raise MeasurementError(
            f"window {t_start:.6g} to {t_stop:.6g} s has a step of "
            f"{gap:.4g} s, over {MAX_STEP_PERIODS:g} of a period"
        )

    # The fit carries harmonics up to the third, so that compression does
    # not leak into the tone. Each point is weighted by its share of the
    # window, so that dense steps near breakpoints do not dominate.
    steps = np.diff(times)
    weights = np.sqrt(0.5 * (np.concatenate(([0.0], steps)) +
                             np.concatenate((steps, [0.0]))))

    # fit of c + sum of a_h cos + b_h sin
    angle = 2.0 * math.pi * freq * times
    basis = [np.ones_like(angle)]
    for harmonic in range(1, HARMONICS + 1):
        basis += [np.cos(harmonic * angle), np.sin(harmonic * angle)]
    basis = np.column_stack(basis)
    solution, _, _, _ = np.linalg.lstsq(
        basis * weights[:, None], values * weights, rcond=None
    )
    return complex(solution[1], -solution[2])


# ---- edges -----------------------------------------------------------

def crossing_time(t, v, level, rising=True, after=None):
    t, v = _waveform(t, v)
    if rising:
        found = (v[:-1] < level) & (v[1:] >= level)
    else:
        found = (v[:-1] > level) & (v[1:] <= level)
    for k in np.flatnonzero(found):
        time = t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])
        if after is None or time >= after:
            return float(time)
    direction = "rising" if rising else "falling"
    raise MeasurementError(f"no {direction} crossing of {level:.6g}")


# ---- settling --------------------------------------------------------

def _final_value(t, i, final_window):
    # time-weighted over the last window
    window_start = t[-1] - final_window
    last = t > window_start
    if np.count_nonzero(last) < MIN_WINDOW_POINTS:
        raise MeasurementError("final window holds too few points")
    times = np.concatenate(([window_start], t[last]))
    values = np.concatenate(([np.interp(window_start, t, i)], i[last]))
    final = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
                  / final_window)
    if final == 0.0:
        raise MeasurementError("final value is zero")
    return final, values


def _windowed(t, i, t_start, final_window):
    t, i = _waveform(t, i)
    if final_window is None or not final_window > 0.0:
        raise MeasurementError("final window must be a positive time")
    if not t[0] <= t_start < t[-1] - final_window:
        raise MeasurementError(
            f"start {t_start:.6g} s leaves no room for a final window "
            f"of {final_window:.6g} s before the end at {t[-1]:.6g} s"
        )
    return t, i


def settle_time(t, i, t_start, tolerance=0.03, final_window=None):
    t, i = _windowed(t, i, t_start, final_window)
    final, values = _final_value(t, i, final_window)
    band = tolerance * abs(final)

    # steady at the end
    spread = float(np.max(values) - np.min(values))
    if spread > band / 3.0 or abs(i[-1] - final) > band:
        raise MeasurementError(
            f"not settled by the end of the run (spread {spread:.4g} "
            f"over the last {final_window:.4g} s, final {final:.4g})"
        )

    # last excursion, judged on raw samples
    outside = np.flatnonzero((np.abs(i - final) > band) & (t >= t_start))
    if outside.size == 0:
        return float(t_start)
    k = outside[-1]
    edge = final + math.copysign(band, i[k] - final)
    return float(t[k] + (edge - i[k]) / (i[k + 1] - i[k]) * (t[k + 1] - t[k]))


# ---- excursion -------------------------------------------------------

def excursion(t, i, t_start, final_window):
    t, i = _windowed(t, i, t_start, final_window)
    final, _ = _final_value(t, i, final_window)

    # Raw samples from the start to the end of the record, as fractions
    # of the final value, so the sign of the current does not matter.
    relative = i[t >= t_start] / final - 1.0
    return float(relative.max()), float(-relative.min())


# ---- all crossings ---------------------------------------------------

def crossings(t, v, level):
    t, v = _waveform(t, v)
    found = ((v[:-1] < level) & (v[1:] >= level)) | \
            ((v[:-1] > level) & (v[1:] <= level))
    k = np.flatnonzero(found)
    return t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])


# ---- phase against time ----------------------------------------------

TRACK_PERIODS = 4
TRACK_STEP    = 0.5


def ratio_phasor(t, reference, v, freq, t_start, t_stop):
    source = tone_phasor(t, reference, freq, t_start, t_stop)
    output = tone_phasor(t, v, freq, t_start, t_stop)
    if source == 0.0 or output == 0.0:
        raise MeasurementError(
            f"no tone from {t_start:.6g} to {t_stop:.6g} s"
        )
    return output / source


def phase_track(t, reference, v, freq, t_start, t_stop,
                periods=TRACK_PERIODS, step=TRACK_STEP):
    t, v = _waveform(t, v)
    _, reference = _waveform(t, reference)

    # Centred windows of whole periods, one every half period. The first
    # window straddles t_start, so the track begins exactly there.
    span = periods / freq
    if t_start - span / 2.0 < t[0] or t_stop > t[-1]:
        raise MeasurementError(
            f"track from {t_start:.6g} to {t_stop:.6g} s does not fit "
            f"the record ({t[0]:.6g} to {t[-1]:.6g} s)"
        )
    centres = np.arange(t_start, t_stop - span / 2.0, step / freq)
    if centres.size < 2:
        raise MeasurementError(
            f"track from {t_start:.6g} to {t_stop:.6g} s is shorter "
            f"than its window"
        )

    # each window sees only its own stretch of the record
    low = np.searchsorted(t, centres - span / 2.0, side="right") - 1
    high = np.searchsorted(t, centres + span / 2.0, side="left") + 1
    ratios = np.empty(centres.size, dtype=complex)
    for n, centre in enumerate(centres):
        part = slice(max(low[n], 0), high[n])
        ratios[n] = ratio_phasor(t[part], reference[part], v[part], freq,
                                 centre - span / 2.0, centre + span / 2.0)
    return centres, ratios


def phase_settle_time(t, reference, v, freq, t_start, t_stop, final_window,
                      tolerance_deg=1.0):
    if not 0.0 < final_window < t_stop - t_start:
        raise MeasurementError(
            f"final window of {final_window:.6g} s does not fit between "
            f"{t_start:.6g} and {t_stop:.6g} s"
        )
    final = ratio_phasor(t, reference, v, freq, t_stop - final_window,
                         t_stop)
    centres, ratios = phase_track(t, reference, v, freq, t_start, t_stop)
    error = np.degrees(np.angle(ratios / final))

    # steady over the final window
    last = centres >= t_stop - final_window
    spread = float(np.ptp(error[last]))
    if spread > tolerance_deg / 3.0:
        raise MeasurementError(
            f"phase not settled by {t_stop:.6g} s (it moves "
            f"{spread:.3g} deg over the last {final_window:.3g} s)"
        )

    # The band narrows by what the phase still moves at the end, so that
    # a final value that is still drifting lengthens the settling time
    # and never shortens it.
    band = tolerance_deg - spread
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        return float(t_start)
    k = outside[-1]
    if k + 1 == centres.size or centres[k] >= t_stop - final_window:
        raise MeasurementError(
            f"phase not settled by {t_stop:.6g} s (outside the band "
            f"inside the final window)"
        )
    a, b = abs(error[k]), abs(error[k + 1])
    time = centres[k] + (a - band) / (a - b) * (centres[k + 1] - centres[k])
    return float(time)


# ---- carrier-period mean ---------------------------------------------

MEAN_STEADY = 0.01


def _running_integral(t, i):
    return np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1])
                                            * np.diff(t))))


def _integral_at(t, i, cumulative, x):
    # exact for the piecewise-linear record
    k = np.clip(np.searchsorted(t, x, side="right") - 1, 0, t.size - 2)
    h = x - t[k]
    slope = (i[k + 1] - i[k]) / (t[k + 1] - t[k])
    return cumulative[k] + i[k] * h + 0.5 * slope * h * h


def period_mean(t, i, freq, centres):
    t, i = _waveform(t, i)
    centres = np.asarray(centres, dtype=float)
    half = 0.5 / freq
    if centres.size == 0:
        raise MeasurementError("no point to average at")
    if centres.min() - half < t[0] or centres.max() + half > t[-1]:
        raise MeasurementError(
            "a carrier period about a point falls outside the record"
        )
    cumulative = _running_integral(t, i)
    return (_integral_at(t, i, cumulative, centres + half)
            - _integral_at(t, i, cumulative, centres - half)) * freq


def mean_excursion(t, i, freq, t_start, t_stop, final_window,
                   steady=MEAN_STEADY):
    t, i = _waveform(t, i)
    half = 0.5 / freq
    if not (t[0] + half <= t_start and t_stop <= t[-1]
            and 0.0 < final_window < t_stop - t_start):
        raise MeasurementError(
            f"window {t_start:.6g} to {t_stop:.6g} s with a final stretch "
            f"of {final_window:.6g} s does not fit the record"
        )

    # The mean over one carrier period takes out the carrier's ripple and
    # its harmonics but keeps any dip of a nanosecond or more.
    inside = (t > t_start) & (t < t_stop - half)
    centres = np.concatenate(([t_start], t[inside], [t_stop - half]))
    mean = period_mean(t, i, freq, centres)

    # settled value over the final stretch, and steady there
    cumulative = _running_integral(t, i)
    settled = float((_integral_at(t, i, cumulative, t_stop)
                     - _integral_at(t, i, cumulative,
                                    t_stop - final_window)) / final_window)
    if settled == 0.0:
        raise MeasurementError("settled current is zero")
    relative = mean / settled - 1.0
    last = centres >= t_stop - final_window
    spread = float(np.ptp(relative[last]))
    if spread > steady:
        raise MeasurementError(
            f"current not settled by {t_stop:.6g} s (its mean moves "
            f"{100.0 * spread:.3g} % over the last {final_window:.3g} s)"
        )
    return float(np.abs(relative).max()), settled
