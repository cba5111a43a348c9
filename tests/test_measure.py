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
    noise_figure_db,
    p1db_in_dbm,
    read_table,
    settle_time,
    state_errors,
    states_ok,
    tone_phasor,
    wakeup_figures,
    worst_wakeup,
)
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


# ---- states and function benches -------------------------------------

def test_states_bench(tmp_path):
    s21 = 0.6 * code_phasors() / 15.0 * np.exp(1j * math.radians(-130.0))
    order = np.random.default_rng(31).permutation(16)
    write_table(tmp_path / "states.txt", ["state", "s21_re", "s21_im"],
                [K[order], s21.real[order], s21.imag[order]])

    code, figures = run_cli("states", tmp_path)
    assert code == 0
    phase = np.degrees(np.angle(s21))
    gain = 20.0 * np.log10(np.abs(s21))
    assert figures["phase_deg_3"] == pytest.approx(phase[3], abs=1e-4)
    assert figures["gain_db_7"] == pytest.approx(gain[7], abs=1e-4)
    assert figures["mean_gain_db"] == pytest.approx(gain.mean(), abs=1e-5)
    assert figures["mean_step_deg"] == pytest.approx(22.5, abs=1e-5)
    assert figures["rms_phase_error_deg"] < 0.6


def function_case(directory, s21, seed):
    window = 3e-9
    t = time_grid(16 * window, seed=seed)
    index = np.minimum((t / window).astype(int), 15)
    delay = 0.41e-9
    start = np.random.default_rng(seed).uniform(-math.pi, math.pi, 16)
    vsrc = 0.05 * np.cos(OMEGA * t + start[index])
    vout = np.abs(s21[index]) * 0.05 * np.cos(
        OMEGA * (t - delay) + start[index] + np.angle(s21[index]))
    write_table(directory / "function.txt", ["time", "vsrc", "vout"],
                [t, vsrc, vout])
    starts = K * window + 0.5e-9
    write_table(directory / "function_windows.txt",
                ["state", "t_start", "t_stop"], [K, starts, starts + 2.2e-9])


@pytest.mark.parametrize("flip_q, expected", [(False, 16), (True, 2)])
def test_function_bench(tmp_path, flip_q, expected):
    function_case(tmp_path, code_phasors(flip_q), seed=41)
    code, figures = run_cli("function", tmp_path)
    assert code == 0
    assert figures["states_ok"] == expected
    assert (figures["rms_phase_error_deg"] < 0.6) == (not flip_q)


# ---- command line failures -------------------------------------------

def test_cli_fails_on_missing_input(tmp_path):
    for bench in ("states", "compression", "wakeup", "function"):
        code, figures = run_cli(bench, tmp_path)
        assert code != 0
        assert figures == {}


def test_cli_fails_on_a_missing_column(tmp_path):
    write_table(tmp_path / "states.txt", ["state", "s21_re"],
                [K, np.ones(16)])
    code, figures = run_cli("states", tmp_path)
    assert code != 0
    assert figures == {}


def test_cli_fails_on_a_bad_window(tmp_path):
    function_case(tmp_path, code_phasors(), seed=42)
    path = tmp_path / "function_windows.txt"
    lines = path.read_text().splitlines()
    lines[6] = "5 1.6e-8 1.65e-8"
    path.write_text("\n".join(lines) + "\n")
    code, figures = run_cli("function", tmp_path)
    assert code != 0
    assert "states_ok" not in figures
    assert "phase_deg_5" not in figures
    assert "phase_deg_4" in figures
