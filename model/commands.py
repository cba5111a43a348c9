# ----------------------------------------------------------------------
# commands.py  model bench, frequency sweep, spread and noise runs
# ----------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from lvmeasure import MeasurementError

from .blocks import PGA_SENSE_OHM, run_blocks, run_macro, superposition_error_pct
from .compose import (
    STATES,
    decode,
    decode_table,
    match_figures,
    phase_gain,
    quadrature,
    state_figures,
)
from .noise import (
    CATEGORIES,
    device_densities,
    noise_figure,
    sort_combiner_block,
    sort_pga_block,
    source_noise,
)
from .qsg import section_transfer
from .simulate import Sweep
from .spread import (
    UNIT_TABLE,
    fit_mismatch,
    smallest_group_spread,
    monte_carlo,
    read_unit_samples,
    read_unit_table,
    unit_figures,
)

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
    transistor_s21 = run_macro(setting, sweep)[:, index]

    figures = match_figures(model_s21, transistor_s21)
    figures |= quadrature(model, index)
    figures |= state_figures(model_s21)
    figures |= {f"transistor_{name}": value
                for name, value in state_figures(transistor_s21).items()}
    reflection = [model.s11(*codes)[index] for codes in decode_table()]
    figures["s11_worst_db"] = float(20.0 * np.log10(np.abs(reflection)).max())
    figures["section_quadrature_deg"] = section_quadrature_deg(
        blocks.elements, index)
    figures["pga_sum_error_pct"] = superposition_error_pct(
        blocks.pga, blocks.pga_measured)
    figures["block_vg_v"] = blocks.pga_levels["vg"]
    figures["block_sum_v"] = blocks.combiner_levels["sump"]
    figures["block_tail_ma"] = 1e3 * blocks.pga_levels["itail"]

    model_phase, model_gain = phase_gain(model_s21)
    transistor_phase, transistor_gain = phase_gain(transistor_s21)
    rows = [(state, *decode(state), model_phase[state],
             transistor_phase[state], model_gain[state],
             transistor_gain[state]) for state in range(STATES)]
    write_table(setting.directory / "model_states.txt",
                ["state", "code_i", "code_q", "model_phase_deg",
                 "transistor_phase_deg", "model_gain_db", "transistor_gain_db"],
                rows)
    return figures


# ---- frequency sweep -------------------------------------------------

SWEEP         = Sweep(31, 2.3e9, 2.6e9)
SWEEP_FIGURES = ("rms_phase_error_deg", "rms_gain_error_db")


def write_csv(path, names, rows):
    lines = [",".join(names)]
    lines += [",".join(f"{value:.8g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def sweep(setting):
    blocks = run_blocks(setting, SWEEP)
    model = blocks.macro_model(SWEEP.frequencies).states()
    transistor = run_macro(setting, SWEEP)

    rows, state_rows = [], []
    for index, frequency in enumerate(SWEEP.frequencies):
        figures = {f"model_{name}": value for name, value in
                   state_figures(model[:, index]).items()}
        figures |= {f"transistor_{name}": value for name, value in
                    state_figures(transistor[:, index]).items()}
        figures |= match_figures(model[:, index], transistor[:, index])
        rows.append(figures | {"frequency_ghz": frequency / 1e9})
        model_phase, model_gain = phase_gain(model[:, index])
        transistor_phase, transistor_gain = phase_gain(transistor[:, index])
        for state in range(STATES):
            state_rows.append((frequency / 1e9, state, model_phase[state],
                               transistor_phase[state], model_gain[state],
                               transistor_gain[state]))

    names = ["frequency_ghz"]
    names += [f"{source}_{name}" for name in SWEEP_FIGURES
              for source in ("model", "transistor")]
    names += ["phase_match_rms_deg", "gain_match_rms_db"]
    write_csv(setting.directory / "model_sweep.csv", names,
              [[row[name] for name in names] for row in rows])
    write_csv(setting.directory / "model_sweep_states.csv",
              ["frequency_ghz", "state", "model_phase_deg",
               "transistor_phase_deg", "model_gain_db", "transistor_gain_db"],
              state_rows)

    series = {name: np.array([row[name] for row in rows]) for name in names}
    figures = {}
    for name in names[1:]:
        figures[f"{name}_worst"] = float(series[name].max())
    for frequency in (2.3e9, CENTRE_HZ, 2.6e9):
        index = SWEEP.index(frequency)
        tag = f"{frequency / 1e9:.2f}".replace(".", "p")
        for name in names[1:5]:
            figures[f"{name}_{tag}"] = float(series[name][index])
    return figures


# ---- unit mismatch run and Monte Carlo spread ------------------------

SPREAD_SAMPLES  = 1000
SPREAD_SEED     = 20261221


def unit(directory):
    return unit_figures(read_unit_table(Path(directory) / UNIT_TABLE))


def spread(setting, unit_folder):
    tables = read_unit_samples(unit_folder)
    mismatch = fit_mismatch(tables)
    smallest = smallest_group_spread(tables)
    blocks = run_blocks(setting, BENCH_SWEEP)
    index = BENCH_SWEEP.index(CENTRE_HZ)
    phase, gain, phase_spread, gain_spread = monte_carlo(
        blocks, mismatch, index, SPREAD_SAMPLES, SPREAD_SEED)
    write_csv(setting.directory / "model_spread.csv",
              ["sample", "rms_phase_error_deg", "rms_gain_error_db"],
              [(k, p, g) for k, (p, g) in enumerate(zip(phase, gain))])

    figures = {
        "unit_samples":              mismatch.samples,
        "line_sigma_gain_pct":       100.0 * mismatch.sigma_line.real,
        "line_sigma_phase_deg":      math.degrees(mismatch.sigma_line.imag),
        "slot_sigma_gain_pct":       100.0 * mismatch.sigma_slot.real,
        "slot_sigma_phase_deg":      math.degrees(mismatch.sigma_slot.imag),
        "slot_shared_gain_pct":      100.0 * mismatch.shared.real,
        "slot_shared_phase_deg":     math.degrees(mismatch.shared.imag),
        "smallest_group_sigma_gain_pct":  100.0 * smallest.real,
        "smallest_group_sigma_phase_deg": math.degrees(smallest.imag),
        "model_samples":             SPREAD_SAMPLES,
    }
    for name, values in (("phase_deg", phase_spread), ("gain_db", gain_spread)):
        for statistic in ("worst", "mean", "mean_plus_3sigma"):
            figures[f"rms_{name}_{statistic}"] = values[statistic]
    return figures


# ---- noise -----------------------------------------------------------

NOISE_CODES   = (11, 11)


def noise(setting):
    sweep = BENCH_SWEEP
    index = sweep.index(CENTRE_HZ)
    blocks = run_blocks(setting, sweep, noise=True)
    model = blocks.macro_model(sweep.frequencies)
    network = model.network
    shunts = model.shunts(*NOISE_CODES)
    load = model.output_admittance(*NOISE_CODES)

    def output_power(currents):
        gates = network.gate_voltages(shunts, currents)
        current = model.summed_current(*NOISE_CODES, gates)
        return np.abs(model.combiner.output_voltage(current, load)[index]) ** 2

    added = dict.fromkeys(CATEGORIES, 0.0)

    # quadrature-generator resistors and VG, each as a current between
    # its nodes
    for element in network.elements.values():
        if element.noise is not None:
            added["qsg_resistors"] += (element.noise[index]
                                       * output_power(network.injection(element)))
    vg = np.zeros((sweep.points, len(network.nets)), dtype=complex)
    vg[:, network.index[network.bias]] = 1.0
    added["bias"] += blocks.bias["noise"][index] * output_power(vg)

    # Both PGAs sit at the same code and their devices draw independent
    # noise, so one PGA's power counts twice. The bias bank's small share
    # in the PGA run is counted with each, as if it were not shared.
    per_current = np.abs(model.combiner.output_voltage(1.0, load)[index]) ** 2
    densities = device_densities(setting.directory / "pga_noise.txt", sweep,
                                 index)
    current_powers = sort_pga_block(blocks.core.cells, densities, "xpgai",
                                    {"xctli"}, {"xbias", "xpo", "xpr"})
    for name, power in current_powers.items():
        added[name] += 2.0 * power / (2.0 * PGA_SENSE_OHM) ** 2 * per_current

    # The combiner run sees the muted PGAs' output admittance rather than
    # that of the code. The difference, a few percent of the summing-node
    # admittance, is left out of the combiner's share.
    densities = device_densities(setting.directory / "combiner_noise.txt",
                                 sweep, index)
    for name, power in sort_combiner_block(
        densities, "xcmb", {"xpgai", "xpgaq", "xctli", "xctlq"},
        {"xbias", "xpo", "xpr"},
    ).items():
        added[name] += power

    output_per_emf = model.s21(*NOISE_CODES)[index] / 2.0
    nf_db, shares = noise_figure(added, source_noise(output_per_emf))
    figures = {"nf_db": nf_db}
    figures |= {f"share_{name}_pct": value for name, value in shares.items()}
    return figures
