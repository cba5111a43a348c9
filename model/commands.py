# ----------------------------------------------------------------------
# commands.py  model bench, frequency sweep, spread and noise runs
# ----------------------------------------------------------------------

import numpy as np

from lvmeasure import MeasurementError

from .blocks import run_blocks, run_macro, superposition_error_pct
from .compose import (
    STATES,
    decode,
    match_figures,
    phase_gain,
    quadrature,
    state_figures,
)
from .qsg import section_transfer
from .simulate import Sweep

CENTRE_HZ     = 2.45e9
BENCH_SWEEP   = Sweep(1, CENTRE_HZ, CENTRE_HZ)
SECTIONS      = {"i": ("xrip", "xcip"), "q": ("xrqp", "xcqp")}


def write_table(path, names, rows):
    widths = [max(len(name), 14) for name in names]
    lines = ["  ".join(name.ljust(width) for name, width in zip(names, widths))]
    for row in rows:
        lines.append("  ".join(f"{value:<{width}.8g}"
                               for value, width in zip(row, widths)))
    path.write_text("\n".join(lines) + "\n")


def section_quadrature_deg(elements, index):
    """Q over I of the bare sections, with no load on their nodes."""
    transfer = {}
    for channel, (resistor, capacitor) in SECTIONS.items():
        if resistor not in elements or capacitor not in elements:
            raise MeasurementError(f"lv_qsg has no {resistor.upper()} "
                                   f"or {capacitor.upper()}")
        transfer[channel] = section_transfer(
            elements[resistor].series[index], elements[capacitor].series[index])

    # The Q node takes R from the opposite input, hence the sign.
    return float(np.degrees(np.angle(-transfer["q"] / transfer["i"])))


# ---- bench -----------------------------------------------------------

def bench(setting):
    sweep = BENCH_SWEEP
    index = sweep.index(CENTRE_HZ)
    blocks = run_blocks(setting, sweep)
    model = blocks.macro_model(sweep.frequencies)
    model_s21 = model.states()[:, index]
    macro_s21 = run_macro(setting, sweep)[:, index]

    figures = match_figures(model_s21, macro_s21)
    figures |= quadrature(model, index)
    figures |= state_figures(model_s21)
    figures |= {f"macro_{name}": value
                for name, value in state_figures(macro_s21).items()}
    figures["section_quadrature_deg"] = section_quadrature_deg(
        blocks.elements, index)
    figures["pga_sum_error_pct"] = superposition_error_pct(
        blocks.pga, blocks.pga_measured)

    model_phase, model_gain = phase_gain(model_s21)
    macro_phase, macro_gain = phase_gain(macro_s21)
    rows = [(state, *decode(state), model_phase[state], macro_phase[state],
             model_gain[state], macro_gain[state]) for state in range(STATES)]
    write_table(setting.directory / "model_states.txt",
                ["state", "code_i", "code_q", "model_phase_deg",
                 "macro_phase_deg", "model_gain_db", "macro_gain_db"], rows)
    return figures
