# ----------------------------------------------------------------------
# benches.py  figures of each bench from its written tables
# ----------------------------------------------------------------------

import csv
import math
from pathlib import Path

import numpy as np

from .figures import (
    CODES,
    STATES,
    line_names,
    offline_margin_v,
    STEP_DEG,
    p1db_in_dbm,
    phase_spread_deg,
    quadrature_figures,
    reflection_db,
    rms_phase_error_deg,
    sample_spread,
    small_signal_gain_db,
    state_errors,
    states_ok,
    switch_figures,
    wakeup_figures,
    worst_wakeup,
)
from .table import MeasurementError, read_table
from .waveform import crossing_time, tone_phasor

FREQUENCY_HZ      = 2.45e9
SOURCE_OHM        = 100.0
LOAD_OHM          = 100.0
AMPLITUDE_MATCH   = 0.01
RUNS              = ("a", "b")

# edges of the switch bench by run and states, with their names
SWITCH_EDGES = {
    (1, 0, 4):  ("a", "up"),
    (1, 4, 0):  ("a", "down"),
    (2, 2, 10): ("b", "flip"),
}
SWITCH_SETTLED = ("up", "down")


def _state_order(state, path):
    order = np.argsort(state)
    if not np.array_equal(state[order], np.arange(STATES)):
        raise MeasurementError(
            f"{path}: state column must hold 0 to {STATES - 1} once each"
        )
    return order


def _dbm(watts):
    return 10.0 * math.log10(watts * 1e3)


# ---- states ----------------------------------------------------------

def _phasor(table, name, order):
    return table[f"{name}_re"][order] + 1j * table[f"{name}_im"][order]


def measure_states(directory):
    path = Path(directory) / "states.txt"
    table = read_table(path, ("state", "s21_re", "s21_im", "vs_re", "vs_im",
                              "vin_re", "vin_im", "iin_re", "iin_im"))
    order = _state_order(table["state"], path)
    s21 = _phasor(table, "s21", order)
    if np.any(s21 == 0.0):
        raise MeasurementError(f"{path}: a state has zero gain")
    try:
        s11_db = reflection_db(_phasor(table, "vs", order),
                               _phasor(table, "vin", order),
                               _phasor(table, "iin", order), SOURCE_OHM)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None

    phase = np.degrees(np.angle(s21))
    gain = 20.0 * np.log10(np.abs(s21))
    result = state_errors(phase, gain)
    figures = {
        name: result[name]
        for name in ("rms_phase_error_deg", "rms_gain_error_db",
                     "mean_gain_db", "mean_step_deg")
    }
    figures["s11_worst_db"] = float(s11_db.max())
    for k in range(STATES):
        figures[f"phase_deg_{k}"] = float(phase[k])
        figures[f"gain_db_{k}"] = float(gain[k])
        figures[f"s11_db_{k}"] = float(s11_db[k])

    # DC level of every gate line in every state
    lines_path = Path(directory) / "lines.txt"
    lines = read_table(lines_path, ["state"] + line_names())
    try:
        margin = offline_margin_v(lines["state"],
                                  {name: lines[name]
                                   for name in line_names()})
    except MeasurementError as error:
        raise MeasurementError(f"{lines_path}: {error}") from None
    figures["offline_margin_mv"] = 1e3 * margin
    return figures, []


# ---- quadrature ------------------------------------------------------

def measure_quadrature(directory):
    path = Path(directory) / "quadrature.txt"
    table = read_table(path, ("channel", "s21_re", "s21_im"))
    channel = table["channel"]
    if sorted(channel.tolist()) != [0.0, 1.0]:
        raise MeasurementError(
            f"{path}: channel column must hold 0 (I alone) and 1 (Q alone) "
            f"once each"
        )
    s21 = table["s21_re"] + 1j * table["s21_im"]
    i_alone = s21[channel == 0.0][0]
    q_alone = s21[channel == 1.0][0]
    try:
        figures = quadrature_figures(i_alone, q_alone)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    figures["i_gain_db"] = 20.0 * math.log10(abs(i_alone))
    figures["q_gain_db"] = 20.0 * math.log10(abs(q_alone))
    return figures, []


# ---- one PGA over its magnitude codes ---------------------------------

def measure_pga(directory):
    path = Path(directory) / "pga.txt"
    table = read_table(path, ("code", "s21_re", "s21_im"))
    order = np.argsort(table["code"])
    if not np.array_equal(table["code"][order], np.arange(1, CODES + 1)):
        raise MeasurementError(
            f"{path}: code column must hold 1 to {CODES} once each"
        )
    s21 = table["s21_re"][order] + 1j * table["s21_im"][order]
    if np.any(s21 == 0.0):
        raise MeasurementError(f"{path}: a code has zero gain")

    phase = np.degrees(np.angle(s21))
    gain = 20.0 * np.log10(np.abs(s21))
    figures = {"phase_spread_deg": phase_spread_deg(phase)}
    for code in range(1, CODES + 1):
        figures[f"phase_deg_{code}"] = float(phase[code - 1])
        figures[f"gain_db_{code}"] = float(gain[code - 1])
    return figures, []


# ---- compression -----------------------------------------------------

def measure_compression(directory):
    directory = Path(directory)
    wave = read_table(directory / "compression.txt",
                      ("time", "vsrc", "vout"), scale_is_time=True)
    steps_path = directory / "compression_steps.txt"
    steps = read_table(steps_path,
                       ("step", "t_start", "t_stop", "vsrc_amplitude"))
    if np.any(np.diff(steps["step"]) <= 0.0):
        raise MeasurementError(f"{steps_path}: steps are not in order")

    # available and delivered power of each step
    pin_dbm = []
    pout_dbm = []
    for step, t_start, t_stop, amplitude in zip(
        steps["step"], steps["t_start"], steps["t_stop"],
        steps["vsrc_amplitude"],
    ):
        source = abs(tone_phasor(wave["time"], wave["vsrc"], FREQUENCY_HZ,
                                 t_start, t_stop))
        output = abs(tone_phasor(wave["time"], wave["vout"], FREQUENCY_HZ,
                                 t_start, t_stop))
        if abs(source - amplitude) > AMPLITUDE_MATCH * abs(amplitude):
            raise MeasurementError(
                f"step {step:g}: source amplitude {source:.5g} V differs "
                f"from the set {amplitude:.5g} V"
            )
        if output == 0.0:
            raise MeasurementError(f"step {step:g}: no output tone")
        pin_dbm.append(_dbm(source ** 2 / (8.0 * SOURCE_OHM)))
        pout_dbm.append(_dbm(output ** 2 / (2.0 * LOAD_OHM)))

    # The small-signal gain is printed even when the sweep never
    # compresses, because it shows how far the sweep fell short.
    figures = {}
    try:
        figures["small_signal_gain_db"] = small_signal_gain_db(pin_dbm,
                                                               pout_dbm)
        p1db, _ = p1db_in_dbm(pin_dbm, pout_dbm)
    except MeasurementError as error:
        return figures, [str(error)]
    return {"p1db_in_dbm": p1db} | figures, []


# ---- wake-up ---------------------------------------------------------

def measure_wakeup(directory):
    directory = Path(directory)
    params_path = directory / "wakeup_params.txt"
    params = read_table(params_path, ("vdd", "final_window"))
    if params["vdd"].size != 1:
        raise MeasurementError(f"{params_path}: expected exactly one row")
    vdd = float(params["vdd"][0])
    final_window = float(params["final_window"][0])

    # one transient a run, each in its own table
    figures = {}
    errors = []
    results = []
    for run in RUNS:
        try:
            wave = read_table(directory / f"wakeup_{run}.txt",
                              ("time", "en", "ready", "release", "itail_i",
                               "itail_q"),
                              scale_is_time=True)
            result = wakeup_figures(
                wave["time"], [wave["itail_i"], wave["itail_q"]],
                wave["en"], wave["ready"], wave["release"], vdd,
                final_window,
            )
        except (MeasurementError, OSError) as error:
            errors.append(f"run {run}: {error}")
            continue
        results.append(result)
        for name, value in result.items():
            figures[f"{name}_{run}"] = value

    if not errors:
        figures = worst_wakeup(results) | figures
    return figures, errors


# ---- function --------------------------------------------------------

def _ready_edge(wave, vdd):
    try:
        return crossing_time(wave["time"], wave["ready"], vdd / 2.0,
                             rising=True)
    except MeasurementError:
        raise MeasurementError("READY never rises") from None


def _check_windows(windows, order, path):
    # time order, so that two states never share one stretch of record
    starts = windows["t_start"][order]
    stops = windows["t_stop"][order]
    by_time = np.argsort(starts, kind="stable")
    for first, second in zip(by_time[:-1], by_time[1:]):
        if starts[second] < stops[first]:
            raise MeasurementError(
                f"{path}: windows of states {first} and {second} overlap"
            )


def _check_ready(wave, vdd, ready_edge, t_start, t_stop):
    if t_start < ready_edge:
        raise MeasurementError(
            f"window starts at {t_start:.6g} s, before READY rises at "
            f"{ready_edge:.6g} s"
        )

    # high over the whole window, not only at its start
    inside = (wave["time"] >= t_start) & (wave["time"] <= t_stop)
    if np.any(wave["ready"][inside] < vdd / 2.0):
        raise MeasurementError("READY is low inside the window")


def measure_function(directory):
    directory = Path(directory)
    params_path = directory / "function_params.txt"
    params = read_table(params_path, ("vdd",))
    if params["vdd"].size != 1:
        raise MeasurementError(f"{params_path}: expected exactly one row")
    vdd = float(params["vdd"][0])
    wave = read_table(directory / "function.txt",
                      ("time", "vsrc", "vout", "ready"), scale_is_time=True)
    windows_path = directory / "function_windows.txt"
    windows = read_table(windows_path,
                         ("state", "t_start", "t_stop", "vsrc_amplitude"))
    order = _state_order(windows["state"], windows_path)
    _check_windows(windows, order, windows_path)
    ready_edge = _ready_edge(wave, vdd)

    figures = {}
    errors = []
    phase = []
    for k, row in enumerate(order):
        t_start = windows["t_start"][row]
        t_stop = windows["t_stop"][row]
        amplitude = windows["vsrc_amplitude"][row]
        try:
            _check_ready(wave, vdd, ready_edge, t_start, t_stop)
            if not amplitude > 0.0:
                raise MeasurementError(
                    f"set amplitude {amplitude:g} V is not positive"
                )
            source = tone_phasor(wave["time"], wave["vsrc"], FREQUENCY_HZ,
                                 t_start, t_stop)
            output = tone_phasor(wave["time"], wave["vout"], FREQUENCY_HZ,
                                 t_start, t_stop)

            # A window on a ramp or between bursts fails here.
            if abs(abs(source) - amplitude) > AMPLITUDE_MATCH * amplitude:
                raise MeasurementError(
                    f"source amplitude {abs(source):.5g} V differs from "
                    f"the set {amplitude:.5g} V"
                )
            if output == 0.0:
                raise MeasurementError("no output tone")
        except MeasurementError as error:
            errors.append(f"state {k}: {error}")
            continue
        phase.append(math.degrees(np.angle(output / source)))
        figures[f"phase_deg_{k}"] = phase[-1]

    if errors:
        return figures, errors
    return {
        "states_ok":           states_ok(phase),
        "rms_phase_error_deg": rms_phase_error_deg(phase),
    } | figures, []


# ---- mismatch run ----------------------------------------------------

MISMATCH_ROW = "phase_error_mismatch"


def measure_mismatch(directory):
    path = Path(directory) / "values.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise MeasurementError(f"{path}: not a table of row, where and value")

    # "tt sample 3" is sample 3 of the mismatch run at tt
    samples = {}
    for number, row in enumerate(rows, start=2):
        if row["row"] != MISMATCH_ROW:
            continue
        words = row["where"].split()
        if len(words) != 3 or words[1] != "sample":
            raise MeasurementError(
                f"{path}:{number}: cannot read the sample in '{row['where']}'"
            )
        try:
            value = float(row["value"])
        except ValueError:
            raise MeasurementError(
                f"{path}:{number}: '{row['value']}' is not a number"
            ) from None
        samples.setdefault(words[0], []).append(value)
    if not samples:
        raise MeasurementError(f"{path}: no {MISMATCH_ROW} samples")

    figures = {}
    for corner, values in samples.items():
        spread = sample_spread(values)
        figures[f"samples_{corner}"] = len(values)
        figures[f"worst_deg_{corner}"] = spread["worst"]
        figures[f"mean_deg_{corner}"] = spread["mean"]
        figures[f"mean_plus_3sigma_deg_{corner}"] = spread["mean_plus_3sigma"]
    return figures, []


# ---- phase word change -----------------------------------------------

def _switch_edges(path):
    table = read_table(path, ("run", "state_from", "state_to", "t_edge",
                              "t_stop"))
    edges = {}
    for run, first, second, t_edge, t_stop in zip(
        table["run"], table["state_from"], table["state_to"],
        table["t_edge"], table["t_stop"],
    ):
        key = (int(run), int(first), int(second))
        if key != (run, first, second) or key not in SWITCH_EDGES:
            raise MeasurementError(
                f"{path}: run {run:g} from state {first:g} to {second:g} "
                f"is not an edge of this bench"
            )
        if key in edges:
            raise MeasurementError(f"{path}: run {run:g} from state "
                                   f"{first:g} to {second:g} appears twice")
        if not t_stop > t_edge:
            raise MeasurementError(f"{path}: window of run {run:g} from "
                                   f"state {first:g} ends before its edge")
        edges[key] = (float(t_edge), float(t_stop))
    missing = [SWITCH_EDGES[key][1] for key in SWITCH_EDGES if key not in edges]
    if missing:
        raise MeasurementError(f"{path}: no row for the {', '.join(missing)} "
                               f"edge")
    return edges


def measure_switch(directory):
    directory = Path(directory)
    params_path = directory / "switch_params.txt"
    params = read_table(params_path, ("vdd", "final_window"))
    if params["vdd"].size != 1:
        raise MeasurementError(f"{params_path}: expected exactly one row")
    vdd = float(params["vdd"][0])
    final_window = float(params["final_window"][0])
    edges = _switch_edges(directory / "switch_edges.txt")

    figures = {}
    errors = []
    waves = {}
    for key, (run, name) in SWITCH_EDGES.items():
        t_edge, t_stop = edges[key]
        try:
            if run not in waves:
                waves[run] = read_table(
                    directory / f"switch_{run}.txt",
                    ("time", "vsrc", "vout", "itail_i", "itail_q", "code"),
                    scale_is_time=True,
                )
            wave = waves[run]
            result = switch_figures(
                wave["time"], wave["vsrc"], wave["vout"],
                [wave["itail_i"], wave["itail_q"]], wave["code"], vdd,
                t_edge, t_stop, final_window,
                STEP_DEG * (key[2] - key[1]), FREQUENCY_HZ,
                settle=name in SWITCH_SETTLED,
            )
        except (MeasurementError, OSError) as error:
            errors.append(f"{name} edge: {error}")
            continue
        for figure, value in result.items():
            figures[f"switch_{figure}_{name}"] = value

    # worse of both handovers, and the sign flip's tails
    if all(f"switch_settle_ns_{name}" in figures for name in SWITCH_SETTLED):
        figures = {"switch_settle_ns": max(
            figures[f"switch_settle_ns_{name}"] for name in SWITCH_SETTLED
        )} | figures
    if "switch_tail_pct_flip" in figures:
        figures = {"switch_tail_pct": figures.pop("switch_tail_pct_flip")} \
            | figures
    return figures, errors
