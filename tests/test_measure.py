# ----------------------------------------------------------------------
# test_measure.py  lvmeasure on signals with known answers
# ----------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lvmeasure import (
    MeasurementError,
    TableError,
    crossing_time,
    mean_excursion,
    noise_figure_db,
    offline_margin_v,
    p1db_in_dbm,
    phase_settle_time,
    phase_spread_deg,
    quadrature_figures,
    read_table,
    reflection_db,
    sample_spread,
    settle_time,
    state_errors,
    states_ok,
    tone_phasor,
    wakeup_figures,
    worst_wakeup,
)
from lvmeasure.figures import code_edge
from lvmeasure.waveform import excursion

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FREQ  = 2.45e9
OMEGA = 2.0 * math.pi * FREQ
K     = np.arange(16)


def time_grid(t_stop, seed, step_min=3e-12, step_max=15e-12):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(step_min, step_max, int(t_stop / step_min) + 2)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_stop]


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run_cli(bench, directory):
    result = subprocess.run(
        [sys.executable, "-m", "lvmeasure", bench, str(directory)],
        cwd=ROOT, capture_output=True, text=True,
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    assert " = " not in result.stderr
    return result.returncode, figures


def code_phasors(flip_q=False):
    angle = np.radians(22.5 * K)
    i_code = np.round(15.0 * np.cos(angle))
    q_code = np.round(15.0 * np.sin(angle))
    return i_code + 1j * (-q_code if flip_q else q_code)


# ---- reader ----------------------------------------------------------

def test_reads_ngspice_wrdata():
    table = read_table(CASES / "wrdata_tran.txt", ("time", "vout", "i(v1)"),
                       scale_is_time=True)
    assert table["time"].size == 6
    assert table["time"][2] == pytest.approx(2e-13)
    assert table["vout"][5] == pytest.approx(3.92575156e-04)
    assert table["i(v1)"][1] == pytest.approx(-3.07261436e-05)


def test_reader_accepts_equal_scale_when_not_time(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("vdd final_window\n1.62 2e-7\n1.62 2e-7\n")
    assert read_table(path, ("vdd",))["vdd"].tolist() == [1.62, 1.62]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    ("time vsrc vout\n", "no rows"),
    ("time vsrc\n0 1\n1e-9 2\n", "column vout missing"),
    ("time vsrc vout vout\n0 1 2 3\n", "appears 2 times"),
    ("time vsrc vout\n0 1 2\n1e-9 2\n", "2 fields"),
    ("time vsrc vout\n0 1 2\n1e-9 2 3 4\n", "4 fields"),
    ("time vsrc vout\n0 1 2\n1e-9 2 volts\n", "non-numeric"),
    ("time vsrc vout\n0 1 2\n1e-9 nan 3\n", "non-finite"),
    ("time vsrc vout\n0 1 2\n1e-9 2 -inf\n", "non-finite"),
    ("time vsrc vout\n0 1 2\n1e-9 2 3\n1e-9 2 3\n", "does not increase"),
    ("time vsrc vout\n0 1 2\n2e-9 2 3\n1e-9 2 3\n", "does not increase"),
])
def test_reader_rejects_garbled_input(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(TableError, match=message):
        read_table(path, ("time", "vsrc", "vout"), scale_is_time=True)


def test_reader_rejects_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "absent.txt", ("time",))


# ---- tone phasor -----------------------------------------------------

@pytest.mark.parametrize("harmonic", [0.0, 0.3])
def test_phasor_of_nonuniform_sine(harmonic):
    t = time_grid(5e-9, seed=11)
    t = np.sort(np.concatenate((t, 2.1e-9 + 1e-15 * np.arange(1, 40))))
    amplitude, phase = 0.37, math.radians(63.2)
    v = (0.05 + amplitude * np.cos(OMEGA * t + phase)
         + harmonic * np.cos(3.0 * OMEGA * t - 0.4))

    found = tone_phasor(t, v, FREQ, 1.03e-9, 4.61e-9)
    assert math.degrees(np.angle(found)) == pytest.approx(63.2, abs=0.01)
    assert 20.0 * math.log10(abs(found) / amplitude) == pytest.approx(
        0.0, abs=0.002)


def test_phasor_convention_sine_lags_cosine():
    t = time_grid(3e-9, seed=12)
    found = tone_phasor(t, 2.0 * np.sin(OMEGA * t), FREQ, 0.2e-9, 2.9e-9)
    assert found.real == pytest.approx(0.0, abs=1e-4)
    assert found.imag == pytest.approx(-2.0, abs=1e-4)


def test_phasor_needs_two_periods_and_enough_points():
    t = time_grid(3e-9, seed=13)
    v = np.cos(OMEGA * t)
    with pytest.raises(MeasurementError, match="fewer than 2 periods"):
        tone_phasor(t, v, FREQ, 1e-9, 1e-9 + 1.9 / FREQ)
    with pytest.raises(MeasurementError, match="not inside"):
        tone_phasor(t, v, FREQ, 1e-9, 4e-9)
    sparse = np.linspace(0.0, 3e-9, 40)
    with pytest.raises(MeasurementError, match="points"):
        tone_phasor(sparse, np.cos(OMEGA * sparse), FREQ, 0.0, 3e-9)
    gap = np.concatenate((np.linspace(0.0, 0.5e-9, 200), [3e-9]))
    with pytest.raises(MeasurementError, match="step of"):
        tone_phasor(gap, np.cos(OMEGA * gap), FREQ, 0.0, 3e-9)


# ---- phase states ----------------------------------------------------

def test_state_errors_known_values():
    errors = np.where(K % 2 == 0, 2.0, -2.0)
    phase = 22.5 * K + 170.0 + errors
    gain = -3.0 + np.where(K % 2 == 0, 0.5, -0.5)
    result = state_errors(phase, gain)
    assert result["rms_phase_error_deg"] == pytest.approx(2.0, abs=1e-9)
    assert result["offset_deg"] == pytest.approx(170.0, abs=1e-9)
    assert result["error_deg"] == pytest.approx(errors, abs=1e-9)
    assert result["rms_gain_error_db"] == pytest.approx(0.5, abs=1e-12)
    assert result["mean_gain_db"] == pytest.approx(-3.0, abs=1e-12)
    assert result["mean_step_deg"] == pytest.approx(22.5, abs=1e-9)


def test_ideal_codes_meet_the_row():
    # Rounding to 15 puts states 1, 3, 5 ... off by atan(6/14) - 22.5 deg,
    # in symmetric pairs, so the offset is zero.
    phase = np.degrees(np.angle(code_phasors()))
    off = math.degrees(math.atan2(6.0, 14.0)) - 22.5
    result = state_errors(phase, np.zeros(16))
    assert states_ok(phase) == 16
    assert result["offset_deg"] == pytest.approx(0.0, abs=1e-9)
    assert result["rms_phase_error_deg"] == pytest.approx(
        off / math.sqrt(2.0), abs=1e-9)


@pytest.mark.parametrize("case", ["reversed", "swapped", "q_flipped"])
def test_wrong_rotation_fails(case):
    if case == "reversed":
        phase = -22.5 * K
    elif case == "swapped":
        phase = 90.0 - 22.5 * K
    else:
        phase = np.degrees(np.angle(code_phasors(flip_q=True)))
    result = state_errors(phase, np.zeros(16))
    assert result["rms_phase_error_deg"] > 100.0
    assert result["mean_step_deg"] == pytest.approx(-22.5, abs=1e-9)
    assert states_ok(phase) == 2


def test_states_ok_counts_one_bad_state():
    phase = 22.5 * K + 40.0
    phase[5] += 15.0
    assert states_ok(phase) == 15
    assert states_ok(phase, tolerance_deg=15.0) == 16


@pytest.mark.parametrize("phase", [np.zeros(15),
                                   np.append(np.zeros(15), np.nan)])
def test_states_reject_bad_count(phase):
    with pytest.raises(MeasurementError):
        state_errors(phase, np.zeros(phase.size))
    with pytest.raises(MeasurementError):
        states_ok(phase)


# ---- compression -----------------------------------------------------

def test_p1db_after_gain_expansion():
    pin = np.arange(-30.0, -20.0)
    gain = np.array([10.0, 10.0, 10.0, 10.5, 10.8, 10.2, 9.4, 8.6, 9.5, 7.0])
    p1db, small_signal = p1db_in_dbm(pin, pin + gain)
    assert small_signal == pytest.approx(10.0)
    assert p1db == pytest.approx(-23.5)


def test_p1db_rejects_bad_sweeps():
    pin = np.arange(-30.0, -20.0)
    with pytest.raises(MeasurementError, match="linear region"):
        p1db_in_dbm(pin, pin + 10.0 + np.array([0, 0.3] + [-2.0] * 8))
    with pytest.raises(MeasurementError, match="never compresses"):
        p1db_in_dbm(pin, pin + 10.0 - 0.05 * np.arange(10))


def compression_case(directory, pin_p1db, seed):
    # cubic limiter, the third-order series of tanh
    vlimit, g = 0.2, 1.6
    steps = np.arange(-40.0, 4.0) + 0.37
    amplitudes = np.sqrt(800.0 * 1e-3 * 10.0 ** ((pin_p1db + steps) / 10.0))
    window = 4.0 / FREQ
    t = time_grid(window * steps.size, seed=seed)
    index = np.minimum((t / window).astype(int), steps.size - 1)
    vsrc = amplitudes[index] * np.cos(OMEGA * t + 0.3)
    x = vsrc / 2.0
    vout = g * (x - x ** 3 / (3.0 * vlimit ** 2))
    write_table(directory / "compression.txt", ["time", "vsrc", "vout"],
                [t, vsrc, vout])
    starts = np.arange(steps.size) * window + 0.1e-9
    write_table(directory / "compression_steps.txt",
                ["step", "t_start", "t_stop", "vsrc_amplitude"],
                [np.arange(steps.size), starts, starts + window - 0.2e-9,
                 amplitudes])
    return g


def test_compression_bench_against_closed_form(tmp_path):
    # Input amplitude x gives fundamental g (x - x^3 / 4 vlimit^2).
    x_p1db = 2.0 * 0.2 * math.sqrt(1.0 - 10.0 ** (-1.0 / 20.0))
    pin_p1db = 10.0 * math.log10((2.0 * x_p1db) ** 2 / 800.0 * 1e3)
    g = compression_case(tmp_path, pin_p1db, seed=21)

    code, figures = run_cli("compression", tmp_path)
    assert code == 0
    assert figures["small_signal_gain_db"] == pytest.approx(
        20.0 * math.log10(g), abs=0.005)
    assert figures["p1db_in_dbm"] == pytest.approx(pin_p1db, abs=0.05)


def test_compression_bench_without_compression(tmp_path):
    compression_case(tmp_path, pin_p1db=-60.0, seed=22)
    code, figures = run_cli("compression", tmp_path)
    assert code != 0
    assert "p1db_in_dbm" not in figures
    assert "small_signal_gain_db" in figures


# ---- edges and settling ----------------------------------------------

def test_crossing_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    assert crossing_time(t, v, 0.9) == pytest.approx(1.5)
    assert crossing_time(t, v, 0.9, rising=False) == pytest.approx(3.5)
    assert crossing_time(t, v, 0.45, rising=False,
                         after=3.6) == pytest.approx(3.75)
    with pytest.raises(MeasurementError, match="no rising crossing"):
        crossing_time(t, v, 0.9, after=2.0)


def tail_current(t, t_enable, final, tau, dip_at=None, depth=0.05):
    current = np.where(t < t_enable, 0.0,
                       final * (1.0 - np.exp(-(t - t_enable) / tau)))
    if dip_at is not None:
        # triangle 20 ns wide, whose raw samples leave the 3 % band
        shape = np.clip(1.0 - np.abs(t - dip_at) / 10e-9, 0.0, None)
        current = current - depth * final * shape
    return current


def settle_grid(t_stop=1.5e-6):
    t = np.linspace(0.0, t_stop, 3001)
    return np.unique(np.concatenate((t, np.arange(0.0, t_stop, 1e-9))))


def test_settle_time_catches_a_late_dip():
    t = settle_grid()
    current = tail_current(t, 100e-9, 1.2e-3, 40e-9, dip_at=710e-9)

    # A 20 ns average would show 2.5 % and hide this dip.
    found = settle_time(t, current, 100e-9, 0.03, final_window=200e-9)
    assert found == pytest.approx(714e-9, abs=0.05e-9)
    negative = settle_time(t, -current, 100e-9, 0.03, 200e-9)
    assert negative == pytest.approx(found)


def test_settle_time_of_a_clean_exponential():
    t = settle_grid()
    current = tail_current(t, 100e-9, 1.2e-3, 40e-9)
    expected = 100e-9 + 40e-9 * math.log(1.0 / 0.03)
    assert settle_time(t, current, 100e-9, 0.03, 200e-9) == pytest.approx(
        expected, abs=0.2e-9)
    steady = np.full_like(t, 2e-3)
    assert settle_time(t, steady, 300e-9, 0.03, 200e-9) == 300e-9


def test_settle_time_fails_when_unsettled():
    t = settle_grid()
    drifting = tail_current(t, 100e-9, 1.2e-3, 600e-9)
    with pytest.raises(MeasurementError, match="not settled by the end"):
        settle_time(t, drifting, 100e-9, 0.03, 200e-9)
    late = tail_current(t, 100e-9, 1.2e-3, 40e-9)
    late[-1] *= 1.1
    with pytest.raises(MeasurementError, match="not settled by the end"):
        settle_time(t, late, 100e-9, 0.03, 200e-9)


# ---- wake-up ---------------------------------------------------------

def edge(t, at, vdd, rise=10e-9):
    return vdd * np.clip((t - at) / rise + 0.5, 0.0, 1.0)


def release_swing(t, at, final, peak, dip):
    # a spike 2 ns wide, then a dip 40 ns wide, apexes on grid points
    spike = np.clip(1.0 - np.abs(t - at) / 1e-9, 0.0, None)
    trough = np.clip(1.0 - np.abs(t - at - 30e-9) / 20e-9, 0.0, None)
    return final * (peak * spike - dip * trough)


def wakeup_run(t, vdd, taus, ready_at, t_enable=100e-9, swings=None):
    en = edge(t, t_enable, vdd)
    ready = edge(t, ready_at, vdd)
    release_at = ready_at - 80e-9
    release = edge(t, release_at, vdd, rise=0.2e-9)
    currents = [tail_current(t, t_enable, 1e-3, tau) for tau in taus]
    for current, (peak, dip) in zip(currents, swings or []):
        current += release_swing(t, release_at + 5e-9, 1e-3, peak, dip)
    return currents, en, ready, release


@pytest.mark.parametrize("taus", [(50e-9, 80e-9), (80e-9, 50e-9)])
def test_wakeup_takes_the_slower_current(taus):
    t = settle_grid()
    currents, en, ready, release = wakeup_run(t, 1.62, taus, ready_at=800e-9)
    result = wakeup_figures(t, currents, en, ready, release, 1.62, 200e-9)
    settle_ns = 80.0 * math.log(1.0 / 0.03)
    assert result["settle_ns"] == pytest.approx(settle_ns, abs=0.1)
    assert result["ready_margin_ns"] == pytest.approx(700.0 - settle_ns,
                                                      abs=0.1)


@pytest.mark.parametrize("swings", [((0.021, 0.004), (0.008, 0.013)),
                                    ((0.008, 0.013), (0.021, 0.004))])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_release_peak_and_dip_of_the_worse_tail(swings, sign):
    t = settle_grid()
    currents, en, ready, release = wakeup_run(
        t, 1.8, (40e-9, 40e-9), ready_at=800e-9, swings=swings)
    result = wakeup_figures(t, [sign * current for current in currents],
                            en, ready, release, 1.8, 200e-9)

    # The spike is one sample wide at its apex, so any average hides it.
    assert result["release_peak_pct"] == pytest.approx(2.1, abs=1e-4)
    assert result["release_dip_pct"] == pytest.approx(1.3, abs=1e-4)
    assert result["settle_ns"] == pytest.approx(40.0 * math.log(1.0 / 0.03),
                                                abs=0.1)


def test_release_before_the_settled_tail_counts_the_rest():
    t = settle_grid()
    currents, en, ready, release = wakeup_run(t, 1.8, (120e-9, 40e-9),
                                              ready_at=500e-9)
    result = wakeup_figures(t, currents, en, ready, release, 1.8, 200e-9)
    rest = math.exp(-(420e-9 - 100e-9) / 120e-9)
    assert result["release_dip_pct"] == pytest.approx(100.0 * rest, rel=0.01)
    assert result["release_peak_pct"] < 0.01


def test_release_needs_a_code_edge():
    t = settle_grid()
    currents, en, ready, _ = wakeup_run(t, 1.8, (40e-9, 40e-9), 800e-9)
    with pytest.raises(MeasurementError, match="no rising crossing"):
        wakeup_figures(t, currents, en, ready, np.zeros_like(t), 1.8, 200e-9)
    early = edge(t, 50e-9, 1.8)
    with pytest.raises(MeasurementError, match="no rising crossing"):
        wakeup_figures(t, currents, en, ready, early, 1.8, 200e-9)


def test_excursion_rejects_a_start_in_the_final_window():
    t = settle_grid()
    current = tail_current(t, 100e-9, 1e-3, 40e-9)
    peak, dip = excursion(t, current, 600e-9, 200e-9)
    assert peak == pytest.approx(0.0, abs=1e-5)
    assert dip == pytest.approx(0.0, abs=1e-5)
    with pytest.raises(MeasurementError, match="no room"):
        excursion(t, current, 1.4e-6, 200e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_wakeup_over_runs(order):
    runs = [{"settle_ns": 400.0, "ready_margin_ns": 30.0,
             "release_peak_pct": 2.4, "release_dip_pct": 0.6},
            {"settle_ns": 500.0, "ready_margin_ns": 80.0,
             "release_peak_pct": 1.1, "release_dip_pct": 1.9}][::order]
    assert worst_wakeup(runs) == {"settle_ns": 500.0, "ready_margin_ns": 30.0,
                                  "release_peak_pct": 2.4,
                                  "release_dip_pct": 1.9}


WAKEUP_COLUMNS = ["time", "en", "ready", "release", "itail_i", "itail_q"]


def wakeup_case(directory, runs, ready_at, swings, vdd=1.62):
    t = settle_grid()
    for run in "ab":
        currents, en, ready, release = wakeup_run(
            t, vdd, runs[run], ready_at[run], swings=swings[run])
        write_table(directory / f"wakeup_{run}.txt", WAKEUP_COLUMNS,
                    [t, en, ready, release, -currents[0], -currents[1]])
    write_table(directory / "wakeup_params.txt", ["vdd", "final_window"],
                [[vdd], [200e-9]])


@pytest.mark.parametrize("slow_run", ["a", "b"])
def test_wakeup_bench(tmp_path, slow_run):
    runs = {"a": (40e-9, 60e-9), "b": (90e-9, 30e-9)}
    ready_at = {"a": 1000e-9, "b": 1200e-9}
    swings = {"a": [(0.012, 0.002), (0.004, 0.017)],
              "b": [(0.006, 0.009), (0.022, 0.001)]}
    if slow_run == "a":
        runs = {"a": runs["b"], "b": runs["a"]}
        ready_at = {"a": ready_at["b"], "b": ready_at["a"]}
        swings = {"a": swings["b"], "b": swings["a"]}
    wakeup_case(tmp_path, runs, ready_at, swings)

    code, figures = run_cli("wakeup", tmp_path)
    assert code == 0
    slow = 90.0 * math.log(1.0 / 0.03)
    fast = 60.0 * math.log(1.0 / 0.03)
    other = "b" if slow_run == "a" else "a"
    assert figures[f"settle_ns_{slow_run}"] == pytest.approx(slow, abs=0.1)
    assert figures[f"settle_ns_{other}"] == pytest.approx(fast, abs=0.1)
    assert figures[f"ready_margin_ns_{slow_run}"] == pytest.approx(
        1100.0 - slow, abs=0.1)
    assert figures[f"ready_margin_ns_{other}"] == pytest.approx(
        900.0 - fast, abs=0.1)
    assert figures["settle_ns"] == pytest.approx(slow, abs=0.1)
    assert figures["ready_margin_ns"] == pytest.approx(900.0 - fast, abs=0.1)

    assert figures[f"release_peak_pct_{slow_run}"] == pytest.approx(2.2, abs=0.01)
    assert figures[f"release_dip_pct_{slow_run}"] == pytest.approx(0.9, abs=0.01)
    assert figures[f"release_peak_pct_{other}"] == pytest.approx(1.2, abs=0.01)
    assert figures[f"release_dip_pct_{other}"] == pytest.approx(1.7, abs=0.01)
    assert figures["release_peak_pct"] == pytest.approx(2.2, abs=0.01)
    assert figures["release_dip_pct"] == pytest.approx(1.7, abs=0.01)


@pytest.mark.parametrize("garble", ["no_release_column", "release_stuck",
                                    "truncated_run"])
def test_wakeup_bench_fails_on_a_bad_run(tmp_path, garble):
    runs = {"a": (40e-9, 60e-9), "b": (90e-9, 30e-9)}
    ready_at = {"a": 900e-9, "b": 600e-9}
    swings = {"a": [(0.012, 0.002)], "b": [(0.006, 0.009)]}
    wakeup_case(tmp_path, runs, ready_at, swings)
    path = tmp_path / "wakeup_b.txt"
    table = read_table(path, WAKEUP_COLUMNS, scale_is_time=True)
    if garble == "no_release_column":
        names = [name for name in WAKEUP_COLUMNS if name != "release"]
        write_table(path, names, [table[name] for name in names])
    elif garble == "release_stuck":
        write_table(path, WAKEUP_COLUMNS,
                    [np.zeros_like(table["time"]) if name == "release"
                     else table[name] for name in WAKEUP_COLUMNS])
    else:
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:-1] + [lines[-1][:20]]) + "\n")

    code, figures = run_cli("wakeup", tmp_path)
    assert code != 0
    assert "release_peak_pct_a" in figures
    assert not any(name.endswith("_b") for name in figures)
    for name in ("settle_ns", "ready_margin_ns", "release_peak_pct",
                 "release_dip_pct"):
        assert name not in figures


# ---- noise -----------------------------------------------------------

def test_noise_figure():
    assert noise_figure_db(4e-16, 1e-16) == pytest.approx(6.0206, abs=1e-4)
    assert noise_figure_db(1e-16 * (1 - 1e-9), 1e-16) == 0.0
    with pytest.raises(MeasurementError):
        noise_figure_db(0.9e-16, 1e-16)
    with pytest.raises(MeasurementError):
        noise_figure_db(1e-16, 0.0)


# ---- one PGA over its codes ------------------------------------------

CODE = np.arange(1, 16)


def test_phase_spread_known_value():
    phase = 40.0 + 0.25 * (CODE - 8)
    assert phase_spread_deg(phase) == pytest.approx(3.5, abs=1e-9)


def test_phase_spread_astride_half_turn():
    phase = 179.0 + 0.2 * (CODE - 1)
    phase = 180.0 - np.mod(180.0 - phase, 360.0)
    assert phase.min() < -170.0
    assert phase_spread_deg(phase) == pytest.approx(2.8, abs=1e-9)


@pytest.mark.parametrize("phase", [np.zeros(14), np.zeros(16),
                                   np.append(np.zeros(14), np.inf)])
def test_phase_spread_rejects_bad_count(phase):
    with pytest.raises(MeasurementError):
        phase_spread_deg(phase)


def test_pga_bench(tmp_path):
    phase = -120.0 + np.where(CODE == 9, 1.5, 0.0) - np.where(CODE == 2, 0.6, 0.0)
    s21 = CODE / 15.0 * 0.8 * np.exp(1j * np.radians(phase))
    order = np.random.default_rng(43).permutation(15)
    write_table(tmp_path / "pga.txt", ["code", "s21_re", "s21_im"],
                [CODE[order], s21.real[order], s21.imag[order]])

    code, figures = run_cli("pga", tmp_path)
    assert code == 0
    assert figures["phase_spread_deg"] == pytest.approx(2.1, abs=1e-4)
    assert figures["phase_deg_9"] == pytest.approx(-118.5, abs=1e-4)
    assert figures["gain_db_15"] == pytest.approx(20.0 * math.log10(0.8),
                                                 abs=1e-4)


def test_pga_bench_rejects_a_repeated_code(tmp_path):
    codes = CODE.copy()
    codes[4] = 4
    write_table(tmp_path / "pga.txt", ["code", "s21_re", "s21_im"],
                [codes, np.ones(15), np.zeros(15)])
    code, figures = run_cli("pga", tmp_path)
    assert code != 0
    assert figures == {}


# ---- mismatch run ----------------------------------------------------

@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0], [3.0, 1.0, 2.0]])
def test_sample_spread_known_values(values):
    spread = sample_spread(values)
    assert spread["worst"] == 3.0
    assert spread["mean"] == pytest.approx(2.0)
    assert spread["sigma"] == pytest.approx(1.0)
    assert spread["mean_plus_3sigma"] == pytest.approx(5.0)


@pytest.mark.parametrize("values", [[1.0], [1.0, math.nan]])
def test_sample_spread_rejects_bad_samples(values):
    with pytest.raises(MeasurementError):
        sample_spread(values)


def write_values(path, rows):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},deg,schematic"
              for row, where, value in rows]
    path.write_text("\n".join(lines) + "\n")


def test_mismatch_summary(tmp_path):
    write_values(tmp_path / "values.csv", [
        ("phase_error", "tt", 9.0),
        ("phase_error_mismatch", "tt sample 1", 1.2),
        ("phase_error_mismatch", "fast sample 1", 2.5),
        ("phase_error_mismatch", "tt sample 2", 1.6),
        ("phase_error_mismatch", "fast sample 2", 2.1),
        ("phase_error_mismatch", "tt sample 3", 2.0),
        ("phase_error_mismatch", "fast sample 3", 2.3),
    ])
    code, figures = run_cli("mismatch", tmp_path)
    assert code == 0
    assert figures["samples_tt"] == 3
    assert figures["worst_deg_tt"] == pytest.approx(2.0)
    assert figures["worst_deg_fast"] == pytest.approx(2.5)
    assert figures["mean_deg_tt"] == pytest.approx(1.6)
    assert figures["mean_plus_3sigma_deg_tt"] == pytest.approx(2.8)


@pytest.mark.parametrize("where, value", [("tt sample", "1.0"),
                                          ("tt sample 2", "nan deg")])
def test_mismatch_summary_rejects_garbled_rows(tmp_path, where, value):
    write_values(tmp_path / "values.csv", [
        ("phase_error_mismatch", "tt sample 1", "1.0"),
        ("phase_error_mismatch", where, value),
    ])
    code, figures = run_cli("mismatch", tmp_path)
    assert code != 0
    assert figures == {}


# ---- states and function benches -------------------------------------

STATES_COLUMNS = ["state", "s21_re", "s21_im", "vs_re", "vs_im",
                  "vin_re", "vin_im", "iin_re", "iin_im"]


LINE_NAMES = [f"{channel}{line}{bit}" for channel in "iq"
              for line in "pnd" for bit in (3, 2, 1, 0)]


def line_levels(on=1.2, off=0.85, raised=None):
    # The line that each state's code turns on sits at the on level and
    # every other line at the off level; raised moves single lines, as
    # {(state, name): volts}.
    levels = {name: np.full(16, off) for name in LINE_NAMES}
    for state in range(16):
        angle = math.radians(22.5 * state)
        codes = {"i": round(15 * math.cos(angle)),
                 "q": round(15 * math.sin(angle))}
        for channel, code in codes.items():
            for bit in range(4):
                line = "d" if not (abs(code) >> bit) & 1 else (
                    "n" if code < 0 else "p")
                levels[f"{channel}{line}{bit}"][state] = on
    for (state, name), volts in (raised or {}).items():
        levels[name][state] = volts
    return levels


def write_lines(directory, levels, seed):
    order = np.random.default_rng(seed).permutation(16)
    write_table(directory / "lines.txt", ["state"] + LINE_NAMES,
                [K[order]] + [levels[name][order] for name in LINE_NAMES])


def states_case(directory, s21, impedance, seed, current_scale=1.0,
                levels=None):
    # 1 V differential EMF behind 100 ohm into each state's impedance
    source = np.full(16, 1.0 + 0.0j)
    current = source / (impedance + 100.0)
    voltage = impedance * current
    current = current_scale * current
    order = np.random.default_rng(seed).permutation(16)
    columns = [K]
    for phasor in (s21, source, voltage, current):
        columns += [phasor.real, phasor.imag]
    write_table(directory / "states.txt", STATES_COLUMNS,
                [column[order] for column in columns])
    write_lines(directory, levels or line_levels(), seed + 100)


def test_states_bench(tmp_path):
    s21 = 0.6 * code_phasors() / 15.0 * np.exp(1j * math.radians(-130.0))
    states_case(tmp_path, s21, np.full(16, 100.0 + 0.0j), seed=31)

    code, figures = run_cli("states", tmp_path)
    assert code == 0
    phase = np.degrees(np.angle(s21))
    gain = 20.0 * np.log10(np.abs(s21))
    assert figures["phase_deg_3"] == pytest.approx(phase[3], abs=1e-4)
    assert figures["gain_db_7"] == pytest.approx(gain[7], abs=1e-4)
    assert figures["mean_gain_db"] == pytest.approx(gain.mean(), abs=1e-5)
    assert figures["mean_step_deg"] == pytest.approx(22.5, abs=1e-5)
    assert figures["rms_phase_error_deg"] < 0.6


def test_states_bench_offline_margin(tmp_path):
    # state 2 is (11, 11), so its I line P2 is off; raising it to 0.95 V
    # leaves 250 mV below the 1.2 V on level
    levels = line_levels(raised={(2, "ip2"): 0.95})
    states_case(tmp_path, code_phasors() / 15.0, np.full(16, 100.0 + 0.0j),
                seed=35, levels=levels)
    code, figures = run_cli("states", tmp_path)
    assert code == 0
    assert figures["offline_margin_mv"] == pytest.approx(250.0, abs=1e-6)


@pytest.mark.parametrize("raised, expected", [
    ({(2, "ip2"): 0.95, (9, "qn0"): 1.0}, 200.0),
    ({(2, "ip2"): 1.0, (9, "qn0"): 0.95}, 200.0),
    ({(0, "ip3"): 1.1}, 250.0),
])
def test_offline_margin_takes_the_worst_line(raised, expected):
    # state 9 is (-14, -6): Q is -6, so its N0 line is off. State 0 is
    # (15, 0), so lowering its on line I P3 narrows the gap too.
    levels = line_levels(raised=raised)
    margin = offline_margin_v(K, levels)
    assert 1e3 * margin == pytest.approx(expected, abs=1e-6)


def test_offline_margin_from_the_four_states_that_cover_every_line():
    # states 0, 4, 8 and 12 put each channel at +15, 0, -15 and 0, and
    # state 8 has every Q line but D off
    levels = line_levels(raised={(8, "qp1"): 0.9})
    rows = np.array([0, 4, 8, 12])
    margin = offline_margin_v(rows, {name: values[rows]
                                     for name, values in levels.items()})
    assert 1e3 * margin == pytest.approx(300.0, abs=1e-6)


@pytest.mark.parametrize("rows", [[0, 4, 12], [2, 10], [0, 0, 4, 8, 12]])
def test_offline_margin_needs_every_line_off_once(rows):
    # without state 8 no I line N is ever on, states 2 and 10 leave every
    # line of bit 2 but D on nowhere, and a state twice is a garbled table
    levels = line_levels()
    rows = np.array(rows)
    with pytest.raises(MeasurementError):
        offline_margin_v(rows, {name: values[rows]
                                for name, values in levels.items()})


def test_offline_margin_goes_negative_for_an_exchanged_line():
    # a sign swap leaves the N line up where P should be: state 1 is
    # (14, 6), so its I lines P3, P2 and P1 are on and N3 is off
    levels = line_levels(raised={(1, "ip3"): 0.85, (1, "in3"): 1.2})
    assert offline_margin_v(K, levels) == pytest.approx(-0.35)


def test_states_bench_fails_without_line_levels(tmp_path):
    states_case(tmp_path, code_phasors() / 15.0, np.full(16, 100.0 + 0.0j),
                seed=36)
    (tmp_path / "lines.txt").unlink()
    code, figures = run_cli("states", tmp_path)
    assert code != 0
    assert figures == {}


def garble(path, line, field, text):
    lines = path.read_text().splitlines()
    fields = lines[line].split()
    fields[field] = text
    lines[line] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def test_states_bench_fails_on_a_garbled_line_level(tmp_path):
    states_case(tmp_path, code_phasors() / 15.0, np.full(16, 100.0 + 0.0j),
                seed=37)
    garble(tmp_path / "lines.txt", 5, 13, "nan")
    code, figures = run_cli("states", tmp_path)
    assert code != 0
    assert figures == {}


def test_states_bench_reflection(tmp_path):
    # closed forms: 150 ohm reflects 0.2, 50 ohm reflects -1/3
    impedance = np.full(16, 150.0 + 0.0j)
    impedance[4] = 50.0
    impedance[11] = 100.0 - 50.0j
    states_case(tmp_path, code_phasors() / 15.0, impedance, seed=32)

    code, figures = run_cli("states", tmp_path)
    assert code == 0
    assert figures["s11_db_0"] == pytest.approx(20.0 * math.log10(0.2),
                                                abs=1e-4)
    assert figures["s11_db_4"] == pytest.approx(20.0 * math.log10(1.0 / 3.0),
                                                abs=1e-4)
    gamma = abs(-50.0j / (200.0 - 50.0j))
    assert figures["s11_db_11"] == pytest.approx(20.0 * math.log10(gamma),
                                                 abs=1e-4)
    assert figures["s11_worst_db"] == pytest.approx(-9.5424, abs=1e-4)


@pytest.mark.parametrize("current_scale", [2.0, 0.5])
def test_states_bench_catches_a_factor_of_2(tmp_path, current_scale):
    # A current summed over both sides, or halved once too often, would
    # read 50 ohm as 25 or 100 ohm.
    states_case(tmp_path, code_phasors() / 15.0, np.full(16, 50.0 + 0.0j),
                seed=33, current_scale=current_scale)
    code, figures = run_cli("states", tmp_path)
    assert code != 0
    assert figures == {}
    with pytest.raises(MeasurementError, match="source drop"):
        reflection_db([1.0], [1.0 / 3.0], [current_scale / 150.0], 100.0)


def test_states_bench_fails_on_a_garbled_row(tmp_path):
    states_case(tmp_path, code_phasors() / 15.0, np.full(16, 80.0 + 0.0j),
                seed=34)
    garble(tmp_path / "states.txt", 9, 6, "3.1e-0x2")
    code, figures = run_cli("states", tmp_path)
    assert code != 0
    assert figures == {}


# ---- quadrature ------------------------------------------------------

def test_quadrature_figures():
    i_alone = 0.5 * np.exp(1j * math.radians(-130.0))
    q_alone = 0.52 * np.exp(1j * math.radians(-38.0))
    result = quadrature_figures(i_alone, q_alone)
    assert result["quadrature_deg"] == pytest.approx(92.0, abs=1e-9)
    assert result["iq_ratio_db"] == pytest.approx(20.0 * math.log10(1.04),
                                                  abs=1e-9)

    # -270 degrees wraps to +90
    wrapped = quadrature_figures(np.exp(1j * math.radians(170.0)),
                                 np.exp(1j * math.radians(-100.0)))
    assert wrapped["quadrature_deg"] == pytest.approx(90.0, abs=1e-9)
    with pytest.raises(MeasurementError):
        quadrature_figures(0.0, 1.0)


def quadrature_case(directory, channels, phasors):
    phasors = np.asarray(phasors)
    write_table(directory / "quadrature.txt", ["channel", "s21_re", "s21_im"],
                [channels, phasors.real, phasors.imag])


def test_quadrature_bench(tmp_path):
    i_alone = 0.8 * np.exp(1j * math.radians(150.0))
    q_alone = 0.78 * np.exp(1j * math.radians(-118.5))
    quadrature_case(tmp_path, [1, 0], [q_alone, i_alone])
    code, figures = run_cli("quadrature", tmp_path)
    assert code == 0
    assert figures["quadrature_deg"] == pytest.approx(91.5, abs=1e-5)
    assert figures["iq_ratio_db"] == pytest.approx(
        20.0 * math.log10(0.78 / 0.8), abs=1e-5)
    assert figures["i_gain_db"] == pytest.approx(20.0 * math.log10(0.8),
                                                 abs=1e-5)


@pytest.mark.parametrize("channels", [[0, 0], [0, 2], [0]])
def test_quadrature_bench_needs_both_channels(tmp_path, channels):
    quadrature_case(tmp_path, channels, np.ones(len(channels)))
    code, figures = run_cli("quadrature", tmp_path)
    assert code != 0
    assert figures == {}


# ---- phase word change -----------------------------------------------

SWITCH_COLUMNS = ["time", "vsrc", "vout", "itail_i", "itail_q", "code"]
SWITCH_EDGES   = {"a": (20e-9, 170e-9), "b": (20e-9,)}
SWITCH_STOPS   = {"a": 320e-9, "b": 120e-9}
CODE_DELAY     = 0.15e-9
TAIL           = 4.5e-3
BAND           = math.tan(math.radians(1.0))


def code_pin(t, crossings, vdd=1.8):
    # 100 ps ramps, each crossing half supply at its given time
    level = np.zeros_like(t)
    for n, at in enumerate(crossings):
        ramp = np.clip((t - at) / 100e-12 + 0.5, 0.0, 1.0)
        level = level + (ramp if n % 2 == 0 else -ramp)
    return vdd * level


def approach(t, at, tau):
    # 1 before the edge, falling to 0 after it with time constant tau
    return np.where(t < at, 1.0, np.exp(-np.clip(t - at, 0.0, None) / tau))


def phase_run(t, crossings, taus):
    # the phase of each state approaches its final value exponentially
    up, down = crossings
    phase = np.where(t < up, 0.0, 90.0 * (1.0 - approach(t, up, taus[0])))
    phase = np.where(t < down, phase, 90.0 * approach(t, down, taus[1]))
    return np.exp(1j * np.radians(phase))


def remnant_run(t, crossings, remnants, taus):
    # the incoming channel turns on at once and the outgoing one decays
    up, down = crossings
    i_weight = np.where(t < up, 1.0,
                        remnants[0] * np.exp(-np.clip(t - up, 0.0, None)
                                             / taus[0]))
    q_weight = np.where(t < up, 0.0, 1.0)
    after = t >= down
    q_weight = np.where(after, remnants[1] * np.exp(
        -np.clip(t - down, 0.0, None) / taus[1]), q_weight)
    i_weight = np.where(after, 1.0, i_weight)
    return i_weight + 1j * q_weight


def flip_run(t, at):
    # 45 to 225 degrees, both signs at once
    return np.where(t < at, 1.0, -1.0) * (1.0 + 1.0j) / math.sqrt(2.0)


def tail_run(t, ripple, dips=(), sign=1.0):
    # carrier ripple at f and 2f, and flat dips with 0.2 ns sides
    current = TAIL * (1.0 + ripple * np.cos(OMEGA * t + 0.7)
                      + ripple * np.cos(2.0 * OMEGA * t - 0.3))
    for start, width, depth in dips:
        shape = np.clip(np.minimum(t - start, start + width - t) / 0.2e-9,
                        0.0, 1.0)
        current = current - depth * TAIL * shape
    return sign * current


def switch_case(directory, phasors, tails=None, seed=51, gain=0.6):
    # tails[run] holds the I and Q tail currents, as functions of time
    for run in "ab":
        t = time_grid(SWITCH_STOPS[run], seed=seed + ord(run))
        t = np.append(t[t < SWITCH_STOPS[run] - 1e-12], SWITCH_STOPS[run])
        crossings = [at + CODE_DELAY for at in SWITCH_EDGES[run]]
        vsrc = 0.0447 * np.cos(OMEGA * t + 0.4)
        phasor = gain * 0.0447 * np.exp(1j * (0.4 - 2.2)) * \
            phasors[run](t, crossings)
        vout = np.real(phasor * np.exp(1j * OMEGA * t))
        currents = (tails or {}).get(run, (lambda t: tail_run(t, 0.08),) * 2)
        write_table(directory / f"switch_{run}.txt", SWITCH_COLUMNS,
                    [t, vsrc, vout, -currents[0](t), -currents[1](t),
                     code_pin(t, crossings)])
    write_table(directory / "switch_params.txt", ["vdd", "final_window"],
                [[1.8], [20e-9]])
    write_table(directory / "switch_edges.txt",
                ["run", "state_from", "state_to", "t_edge", "t_stop"],
                [[1, 1, 2], [0, 4, 2], [4, 0, 10], [20e-9, 170e-9, 20e-9],
                 [170e-9, 320e-9, 120e-9]])


def phase_case(directory, taus, **keywords):
    switch_case(directory, {
        "a": lambda t, crossings: phase_run(t, crossings, taus),
        "b": lambda t, crossings: flip_run(t, crossings[0]),
    }, **keywords)


def remnant_case(directory, remnants, taus, **keywords):
    switch_case(directory, {
        "a": lambda t, crossings: remnant_run(t, crossings, remnants, taus),
        "b": lambda t, crossings: flip_run(t, crossings[0]),
    }, **keywords)


@pytest.mark.parametrize("taus", [(12e-9, 18e-9), (18e-9, 12e-9)])
def test_switch_settling_of_an_exponential_phase(tmp_path, taus):
    phase_case(tmp_path, taus)
    code, figures = run_cli("switch", tmp_path)
    assert code == 0

    # 90 degrees falls to 1 degree after tau ln 90
    up, down = (tau * 1e9 * math.log(90.0) for tau in taus)
    assert figures["switch_settle_ns_up"] == pytest.approx(up, abs=0.3)
    assert figures["switch_settle_ns_down"] == pytest.approx(down, abs=0.3)
    assert figures["switch_settle_ns"] == pytest.approx(max(up, down),
                                                        abs=0.3)
    assert figures["switch_step_deg_up"] == pytest.approx(90.0, abs=0.1)
    assert figures["switch_step_deg_down"] == pytest.approx(-90.0, abs=0.1)
    assert abs(figures["switch_step_deg_flip"]) == pytest.approx(180.0,
                                                                 abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_switch_settling_of_a_remnant(tmp_path, order):
    # A remnant x of the outgoing channel leaves atan(x) of phase error.
    remnants, taus = ((0.3, 0.6), (10e-9, 6e-9)[::order])
    remnant_case(tmp_path, remnants, taus)
    code, figures = run_cli("switch", tmp_path)
    assert code == 0
    up, down = (tau * 1e9 * math.log(x / BAND)
                for x, tau in zip(remnants, taus))
    assert figures["switch_settle_ns_up"] == pytest.approx(up, abs=0.3)
    assert figures["switch_settle_ns_down"] == pytest.approx(down, abs=0.3)
    assert figures["switch_settle_ns"] == pytest.approx(max(up, down),
                                                        abs=0.3)


def test_switch_slow_remnant_misses_the_row(tmp_path):
    # Within 1 degree of the true final phase after 113.3 ns. The last
    # 20 ns still move 0.28 degrees, which narrows the band.
    remnant_case(tmp_path, (1.0, 0.2), (28e-9, 5e-9))
    code, figures = run_cli("switch", tmp_path)
    assert code == 0
    assert 100.0 < figures["switch_settle_ns_up"] < 113.3
    assert figures["switch_settle_ns"] == figures["switch_settle_ns_up"]


def test_switch_fails_when_the_phase_never_settles(tmp_path):
    remnant_case(tmp_path, (0.2, 1.0), (5e-9, 60e-9))
    code, figures = run_cli("switch", tmp_path)
    assert code != 0
    assert "switch_settle_ns_up" in figures
    assert "switch_settle_ns_down" not in figures
    assert "switch_settle_ns" not in figures
    assert "switch_tail_pct" in figures


def test_phase_settle_time_rejects_a_late_excursion():
    t = np.append(time_grid(149.99e-9, seed=52), 150e-9)
    vsrc = np.cos(OMEGA * t)
    phase = np.where((t > 135e-9) & (t < 137e-9), 2.0, 0.0)
    vout = np.cos(OMEGA * t + np.radians(phase))
    with pytest.raises(MeasurementError, match="not settled"):
        phase_settle_time(t, vsrc, vout, FREQ, 5e-9, 150e-9, 20e-9)


@pytest.mark.parametrize("depths", [(0.011, 0.024), (0.024, 0.011)])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_switch_tail_dip_survives_the_carrier_mean(tmp_path, depths, sign):
    # 2 ns flat dips, 1 ns after the edge, under 8 % ripple at f and 2f
    edge = SWITCH_EDGES["b"][0] + CODE_DELAY
    tails = {"b": tuple(
        lambda t, depth=depth: tail_run(t, 0.08, [(edge + 1e-9, 2e-9, depth)],
                                        sign)
        for depth in depths)}
    phase_case(tmp_path, (10e-9, 10e-9), tails=tails)
    code, figures = run_cli("switch", tmp_path)
    assert code == 0
    assert figures["switch_tail_pct"] == pytest.approx(2.4, abs=0.02)
    assert figures["switch_tail_pct_up"] < 0.02
    assert figures["switch_tail_pct_down"] < 0.02


def test_mean_excursion_of_ripple_alone():
    t = np.append(time_grid(119.99e-9, seed=53), 120e-9)
    current = tail_run(t, 0.08)
    found, settled = mean_excursion(t, current, FREQ, 20e-9, 120e-9, 20e-9)
    assert found < 2e-4
    assert settled == pytest.approx(TAIL, rel=1e-4)

    # the raw samples would read the ripple
    assert np.max(np.abs(current / TAIL - 1.0)) > 0.1


def test_mean_excursion_needs_a_settled_current():
    t = np.append(time_grid(119.99e-9, seed=54), 120e-9)
    current = TAIL * (1.0 - 0.5 * np.exp(-t / 40e-9))
    with pytest.raises(MeasurementError, match="not settled"):
        mean_excursion(t, current, FREQ, 20e-9, 120e-9, 20e-9)


@pytest.mark.parametrize("fault", ["q_flipped", "iq_swapped", "q_dead"])
def test_switch_fails_on_a_wrong_quadrant(tmp_path, fault):
    def wrong(t, crossings):
        phasor = phase_run(t, crossings, (10e-9, 10e-9))
        if fault == "q_flipped":
            return phasor.real - 1j * phasor.imag
        if fault == "iq_swapped":
            return phasor.imag + 1j * phasor.real
        return phasor.real + 0.02j * phasor.imag

    switch_case(tmp_path, {"a": wrong,
                           "b": lambda t, crossings: flip_run(t, crossings[0])})
    code, figures = run_cli("switch", tmp_path)
    assert code != 0
    for name in ("switch_settle_ns", "switch_settle_ns_up",
                 "switch_settle_ns_down"):
        assert name not in figures
    assert "switch_tail_pct" in figures


def test_switch_fails_when_the_sign_does_not_flip(tmp_path):
    switch_case(tmp_path, {
        "a": lambda t, crossings: phase_run(t, crossings, (10e-9, 10e-9)),
        "b": lambda t, crossings: flip_run(t, 1.0),
    })
    code, figures = run_cli("switch", tmp_path)
    assert code != 0
    assert "switch_tail_pct" not in figures
    assert "switch_settle_ns" in figures


def test_code_edge_needs_one_crossing_near_its_edge():
    t = np.linspace(0.0, 100e-9, 20001)
    assert code_edge(t, code_pin(t, [20.15e-9]), 1.8, 20e-9,
                     80e-9) == pytest.approx(20.15e-9, abs=1e-13)
    with pytest.raises(MeasurementError, match="2 crossings"):
        code_edge(t, code_pin(t, [20.15e-9, 21e-9]), 1.8, 20e-9, 80e-9)
    with pytest.raises(MeasurementError, match="0 crossings"):
        code_edge(t, np.zeros_like(t), 1.8, 20e-9, 80e-9)
    with pytest.raises(MeasurementError, match="after its edge"):
        code_edge(t, code_pin(t, [25e-9]), 1.8, 20e-9, 80e-9)


@pytest.mark.parametrize("garble", ["no_params", "no_edge_row", "extra_row",
                                    "bad_field", "no_run_b", "no_code"])
def test_switch_fails_on_a_missing_or_garbled_table(tmp_path, garble):
    phase_case(tmp_path, (10e-9, 10e-9))
    edges = tmp_path / "switch_edges.txt"
    lines = edges.read_text().splitlines()
    if garble == "no_params":
        (tmp_path / "switch_params.txt").unlink()
    elif garble == "no_edge_row":
        edges.write_text("\n".join(lines[:2] + lines[3:]) + "\n")
    elif garble == "extra_row":
        edges.write_text("\n".join(lines + ["1 0 8 2e-08 1.7e-07"]) + "\n")
    elif garble == "bad_field":
        edges.write_text("\n".join(lines[:1] + ["1 0 4 2e-08 1.7e-0x7"]
                                   + lines[2:]) + "\n")
    elif garble == "no_run_b":
        (tmp_path / "switch_b.txt").unlink()
    else:
        path = tmp_path / "switch_a.txt"
        table = read_table(path, SWITCH_COLUMNS, scale_is_time=True)
        names = SWITCH_COLUMNS[:-1]
        write_table(path, names, [table[name] for name in names])

    code, figures = run_cli("switch", tmp_path)
    assert code != 0
    if garble == "no_run_b":
        assert "switch_tail_pct" not in figures
        assert "switch_settle_ns" in figures
    elif garble == "no_code":
        assert "switch_settle_ns" not in figures
        assert "switch_tail_pct" in figures
    else:
        assert figures == {}


# ---- command line failures -------------------------------------------

def test_cli_fails_on_missing_input(tmp_path):
    for bench in ("states", "compression", "wakeup", "function", "pga",
                  "mismatch", "quadrature", "switch"):
        code, figures = run_cli(bench, tmp_path)
        assert code != 0
        assert figures == {}


def test_cli_fails_on_a_missing_column(tmp_path):
    write_table(tmp_path / "states.txt", ["state", "s21_re"],
                [K, np.ones(16)])
    code, figures = run_cli("states", tmp_path)
    assert code != 0
    assert figures == {}


# ---- function bench --------------------------------------------------

BURST        = 6e-9
FIRST_BURST  = 4e-9
RAMP         = 1e-9
FLAT         = 3.5e-9
FALL         = 0.5e-9
WINDOW_AFTER = 2e-9
DELAY        = 0.41e-9
AMPLITUDE    = 0.0894
VDD          = 1.8


def envelope(t):
    # raised-cosine bursts, one a state, as the deck gates its RF
    x = np.mod(t - FIRST_BURST, BURST)
    gate = np.where(x < RAMP, x / RAMP,
                    np.where(x < RAMP + FLAT, 1.0,
                             np.clip(1.0 - (x - RAMP - FLAT) / FALL,
                                     0.0, 1.0)))
    gate = np.where((t >= FIRST_BURST) & (t < FIRST_BURST + 16 * BURST),
                    gate, 0.0)
    return 0.5 * (1.0 - np.cos(np.pi * gate))


def function_starts():
    return FIRST_BURST + K * BURST + WINDOW_AFTER


def function_case(directory, s21, seed, ready_at=2e-9, amplitude=AMPLITUDE,
                  starts=None):
    t = time_grid(FIRST_BURST + 16 * BURST + 1e-9, seed=seed)
    state = np.clip(((t - FIRST_BURST) / BURST).astype(int), 0, 15)
    vsrc = AMPLITUDE * envelope(t) * np.sin(OMEGA * t)

    # each state's gain and phase, a common delay on the envelope too
    late = t - DELAY
    vout = (np.abs(s21[state]) * AMPLITUDE * envelope(late)
            * np.sin(OMEGA * late + np.angle(s21[state])))
    ready = edge(t, ready_at, VDD, rise=0.1e-9)
    write_table(directory / "function.txt", ["time", "vsrc", "vout", "ready"],
                [t, vsrc, vout, ready])

    starts = function_starts() if starts is None else starts
    write_table(directory / "function_windows.txt",
                ["state", "t_start", "t_stop", "vsrc_amplitude"],
                [K, starts, starts + 3.0 / FREQ, np.full(16, amplitude)])
    write_table(directory / "function_params.txt", ["vdd"], [[VDD]])


def expected_phase(s21):
    return np.degrees(np.angle(s21 * np.exp(-1j * OMEGA * DELAY)))


def test_function_bench_known_phases(tmp_path):
    # a code-dependent error on top of the codes, unequal in sign
    s21 = 0.44 * code_phasors() / 15.0 * np.exp(1j * np.radians(
        -130.0 + 3.0 * np.sin(K)))
    function_case(tmp_path, s21, seed=41)
    code, figures = run_cli("function", tmp_path)
    assert code == 0
    phase = expected_phase(s21)
    for k in (0, 3, 8, 13):
        assert figures[f"phase_deg_{k}"] == pytest.approx(phase[k], abs=1e-3)
    assert figures["states_ok"] == 16
    errors = state_errors(phase, np.zeros(16))
    assert figures["rms_phase_error_deg"] == pytest.approx(
        errors["rms_phase_error_deg"], abs=1e-3)


def test_function_bench_catches_a_flipped_q(tmp_path):
    function_case(tmp_path, 0.44 * code_phasors(flip_q=True) / 15.0, seed=42)
    code, figures = run_cli("function", tmp_path)
    assert code == 0
    assert figures["states_ok"] == 2
    assert figures["rms_phase_error_deg"] > 100.0


def test_function_bench_fails_on_a_missing_window(tmp_path):
    function_case(tmp_path, code_phasors() / 15.0, seed=43)
    path = tmp_path / "function_windows.txt"
    lines = path.read_text().splitlines()
    del lines[7]
    path.write_text("\n".join(lines) + "\n")
    code, figures = run_cli("function", tmp_path)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("garble", ["off", "ramp", "overlap", "outside"])
def test_function_bench_fails_on_a_bad_window(tmp_path, garble):
    starts = function_starts()
    if garble == "off":
        starts[5] = FIRST_BURST + 5 * BURST + RAMP + FLAT + FALL + 0.05e-9
    elif garble == "ramp":
        starts[5] = FIRST_BURST + 5 * BURST + 0.1e-9
    elif garble == "overlap":
        starts[5] = starts[4] + 0.5e-9
    else:
        starts[5] = FIRST_BURST + 16 * BURST + 0.5e-9
    function_case(tmp_path, code_phasors() / 15.0, seed=44, starts=starts)
    code, figures = run_cli("function", tmp_path)
    assert code != 0
    assert "states_ok" not in figures
    assert "rms_phase_error_deg" not in figures
    if garble != "overlap":
        assert "phase_deg_5" not in figures
        assert "phase_deg_4" in figures


@pytest.mark.parametrize("amplitude", [2.0 * AMPLITUDE, 0.5 * AMPLITUDE])
def test_function_bench_catches_a_factor_of_2_in_the_source(tmp_path,
                                                            amplitude):
    function_case(tmp_path, code_phasors() / 15.0, seed=45,
                  amplitude=amplitude)
    code, figures = run_cli("function", tmp_path)
    assert code != 0
    assert figures == {}


def test_function_bench_needs_ready_before_each_window(tmp_path):
    # READY rises inside the burst of state 2, after its window has opened
    ready_at = function_starts()[2] + 0.3e-9
    function_case(tmp_path, code_phasors() / 15.0, seed=46,
                  ready_at=ready_at)
    code, figures = run_cli("function", tmp_path)
    assert code != 0
    assert "states_ok" not in figures
    assert not any(f"phase_deg_{k}" in figures for k in range(3))
    assert "phase_deg_3" in figures


@pytest.mark.parametrize("ready", ["never", "drops"])
def test_function_bench_fails_without_ready(tmp_path, ready):
    function_case(tmp_path, code_phasors() / 15.0, seed=47)
    path = tmp_path / "function.txt"
    table = read_table(path, ("time", "vsrc", "vout", "ready"),
                       scale_is_time=True)
    level = np.zeros_like(table["time"])
    if ready == "drops":
        # low again through the window of state 9
        level = table["ready"] * (np.abs(table["time"]
                                         - function_starts()[9]) > 1e-9)
    write_table(path, ["time", "vsrc", "vout", "ready"],
                [table["time"], table["vsrc"], table["vout"], level])
    code, figures = run_cli("function", tmp_path)
    assert code != 0
    assert "states_ok" not in figures
    if ready == "drops":
        assert "phase_deg_9" not in figures
        assert "phase_deg_8" in figures
    else:
        assert figures == {}
