# ----------------------------------------------------------------------
# plots.py  datasheet plots from bench run folders
# ----------------------------------------------------------------------

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lvmeasure.benches import (  # noqa: E402
    FREQUENCY_HZ,
    LOAD_OHM,
    SOURCE_OHM,
    measure_compression,
    measure_states,
)
from lvmeasure.table import MeasurementError, read_table  # noqa: E402
from lvmeasure.waveform import tone_phasor  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE_IN = (5.0, 3.6)
DPI     = 100


def _save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


# ======================================================================
# 16 states, polar
# ======================================================================

def plot_states(folder, out):
    figures, _ = measure_states(folder)
    phase = np.array([figures[f"phase_deg_{k}"] for k in range(16)])
    gain = np.array([figures[f"gain_db_{k}"] for k in range(16)])
    magnitude = 10.0 ** (gain / 20.0)

    # common offset removed, so state k sits near 22.5 k degrees
    offset = np.degrees(np.angle(np.mean(
        np.exp(1j * np.radians(phase - 22.5 * np.arange(16))))))
    shown = np.radians(phase - offset)
    ideal = np.radians(np.linspace(0.0, 360.0, 161))

    figure = plt.figure(figsize=(4.2, 4.2))
    axes = figure.add_subplot(projection="polar")
    axes.plot(ideal, np.full(ideal.size, magnitude.mean()), "--",
              color="C1", lw=0.8, label="mean gain")
    axes.plot(shown, magnitude, "o", color="C0", ms=5,
              label="transistors, offset removed")
    for k in range(16):
        axes.annotate(str(k), (shown[k], magnitude[k]),
                      textcoords="offset points", xytext=(6, 2), fontsize=7)
    axes.set_thetagrids(np.arange(0.0, 360.0, 45.0), fontsize=7)
    axes.set_rmax(1.2 * magnitude.max())
    axes.set_rlabel_position(100)
    axes.tick_params(labelsize=7)
    axes.set_title("S21 of the 16 states at 2.45 GHz (linear)", fontsize=9)
    axes.legend(loc="lower left", fontsize=7, bbox_to_anchor=(-0.1, -0.12))
    _save(figure, out)


# ======================================================================
# Wake-up tails with READY
# ======================================================================

def plot_wakeup(folder, out, run="a"):
    folder = Path(folder)
    wave = read_table(folder / f"wakeup_{run}.txt",
                      ("time", "en", "ready", "release", "itail_i",
                       "itail_q"), scale_is_time=True)
    t_ns = wave["time"] * 1e9

    figure, (tails, logic) = plt.subplots(
        2, 1, sharex=True, figsize=SIZE_IN,
        gridspec_kw={"height_ratios": [3, 1]})
    tails.plot(t_ns, wave["itail_i"] * 1e3, label="I tail")
    tails.plot(t_ns, wave["itail_q"] * 1e3, "--", label="Q tail")
    final = np.mean(wave["itail_i"][t_ns > t_ns[-1] - 100.0]) * 1e3
    for scale in (0.97, 1.03):
        tails.axhline(final * scale, color="0.6", lw=0.6)
    tails.set_ylabel("tail current, mA", fontsize=8)
    tails.legend(fontsize=7, loc="lower right")
    tails.tick_params(labelsize=7)

    high = float(np.max(wave["en"]))
    logic.plot(t_ns, wave["en"] / high, label="EN")
    logic.plot(t_ns, wave["release"] / high * 0.9, label="codes released")
    logic.plot(t_ns, wave["ready"] / high * 0.8, label="READY")
    logic.set_xlabel("time, ns", fontsize=8)
    logic.set_yticks([])
    logic.legend(fontsize=6, loc="upper left", ncol=3)
    logic.tick_params(labelsize=7)
    _save(figure, out)


# ======================================================================
# Compression
# ======================================================================

def plot_compression(folder, out):
    folder = Path(folder)
    figures, errors = measure_compression(folder)
    if errors:
        raise MeasurementError("; ".join(errors))
    wave = read_table(folder / "compression.txt", ("time", "vsrc", "vout"),
                      scale_is_time=True)
    steps = read_table(folder / "compression_steps.txt",
                       ("step", "t_start", "t_stop", "vsrc_amplitude"))
    pin = []
    gain = []
    for t_start, t_stop in zip(steps["t_start"], steps["t_stop"]):
        source = abs(tone_phasor(wave["time"], wave["vsrc"], FREQUENCY_HZ,
                                 t_start, t_stop))
        output = abs(tone_phasor(wave["time"], wave["vout"], FREQUENCY_HZ,
                                 t_start, t_stop))
        p_in = 10.0 * math.log10(source ** 2 / (8.0 * SOURCE_OHM) * 1e3)
        p_out = 10.0 * math.log10(output ** 2 / (2.0 * LOAD_OHM) * 1e3)
        pin.append(p_in)
        gain.append(p_out - p_in)

    figure, axes = plt.subplots(figsize=SIZE_IN)
    axes.plot(pin, gain, "o-", ms=3)
    axes.axhline(figures["small_signal_gain_db"] - 1.0, color="0.6", lw=0.6)
    axes.axvline(figures["p1db_in_dbm"], color="0.6", lw=0.6)
    axes.set_xlabel("available input power, dBm", fontsize=8)
    axes.set_ylabel("transducer gain, dB", fontsize=8)
    axes.set_title(f"45-degree state, input P1dB "
                   f"{figures['p1db_in_dbm']:.2f} dBm", fontsize=9)
    axes.tick_params(labelsize=7)
    _save(figure, out)


# ======================================================================
# RMS phase error against frequency
# ======================================================================

def plot_sweep(table, out):
    with open(table, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise MeasurementError(f"{table}: no rows")
    needed = ("frequency_ghz",
              "model_rms_phase_error_deg", "transistor_rms_phase_error_deg",
              "model_rms_gain_error_db", "transistor_rms_gain_error_db")
    if missing := [name for name in needed if name not in rows[0]]:
        raise MeasurementError(f"{table}: no column {', '.join(missing)}")
    column = {name: np.array([float(row[name]) for row in rows])
              for name in needed}

    figure, (phase, gain) = plt.subplots(2, 1, sharex=True,
                                         figsize=(5.0, 4.4))
    for axes, figure_name, unit in ((phase, "rms_phase_error_deg", "deg"),
                                    (gain, "rms_gain_error_db", "dB")):
        axes.plot(column["frequency_ghz"],
                  column[f"transistor_{figure_name}"], "o", ms=3,
                  label="transistors")
        axes.plot(column["frequency_ghz"], column[f"model_{figure_name}"],
                  "-", lw=1.0, label="model")
        axes.axvline(FREQUENCY_HZ / 1e9, color="0.6", lw=0.6)
        axes.set_ylabel(f"RMS {figure_name.split('_')[1]} error, {unit}",
                        fontsize=8)
        axes.tick_params(labelsize=7)
        axes.legend(fontsize=7)
    gain.set_xlabel("frequency, GHz", fontsize=8)
    phase.set_title("16 states at tt, PGA extracted", fontsize=9)
    _save(figure, out)


PLOTS = {
    "states": plot_states,
    "wakeup": plot_wakeup,
    "compression": plot_compression,
    "sweep": plot_sweep,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots.py")
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("source", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        PLOTS[args.plot](args.source, args.out)
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"error: {args.plot}: {error}", file=sys.stderr)
        return 1
    if not args.out.is_file() or args.out.stat().st_size == 0:
        print(f"error: {args.out} was not written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
