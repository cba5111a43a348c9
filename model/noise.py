# ----------------------------------------------------------------------
# noise.py  noise figure composed from the blocks' own noise runs
# ----------------------------------------------------------------------

import math
import re

import numpy as np

from lvmeasure import MeasurementError, read_table

from .netlist import NetlistError, gate_net

BOLTZMANN        = 1.380649e-23
SOURCE_KELVIN    = 290.0
SOURCE_OHM       = 100.0
SUM_TOLERANCE    = 0.01
# bias holds the gate-line control and the reference too
CATEGORIES       = ("qsg_resistors", "transconductors", "cascodes",
                    "idle_dummies", "combiner", "bias")
GATE_LINE        = re.compile(r"^([pnd])\d$")
DEVICE           = re.compile(r"^onoise[._][a-z]\.")


# ---- device contributions of one noise run ----------------------------

def _device_path(name):
    """("xpgai", "x23", "msky130_fd_pr__nfet_01v8") from an ngspice name
    such as onoise.m.xpgai.x23.msky130_fd_pr__nfet_01v8 or onoise_r.x.r1."""
    return tuple(name[len("onoise") + 1:].split(".")[1:])


def device_densities(path, sweep, index):
    """Output noise density of each device at one sweep point, by path.

    ngspice writes each device's total and then its parts under longer
    names (a dot or an underscore on), so a name that extends another is
    a part and is left out. The totals must add up, in power, to the
    run's own output noise.
    """
    # wrdata repeats the frequency scale, so only the total is asked for
    table = read_table(path, ("onoise_spectrum",))
    frequency = table.get("frequency")
    if frequency is None or frequency.shape != (sweep.points,) or not (
        np.allclose(frequency, sweep.frequencies, rtol=1e-9, atol=0.0)
    ):
        raise MeasurementError(f"{path}: frequencies differ from the sweep")
    names = sorted(name for name in table if DEVICE.match(name))
    totals = []
    for name in names:
        if totals and name.startswith(totals[-1]) and \
                name[len(totals[-1])] in "._":
            continue
        totals.append(name)
    if not totals:
        raise MeasurementError(f"{path}: no device noise in the table")
    densities = {_device_path(name): float(table[name][index])
                 for name in totals}
    total = float(table["onoise_spectrum"][index])
    summed = math.sqrt(sum(value ** 2 for value in densities.values()))
    if total <= 0.0 or abs(summed - total) > SUM_TOLERANCE * total:
        raise MeasurementError(
            f"{path}: device noise adds up to {summed:.4g}, "
            f"not the total {total:.4g}"
        )
    return densities


def pga_device_role(cells, path):
    """Role of a device inside an lv_pga instance, from its gate net."""
    try:
        net = gate_net(cells, "lv_pga", list(path[1:-1]))
    except NetlistError:
        return "cascodes"
    if net in ("gp", "gn"):
        return "transconductors"
    match = GATE_LINE.match(net or "")
    if match and match[1] == "d":
        return "idle_dummies"
    return "cascodes"


def sort_pga_block(cells, densities, pga, controls, references):
    """Output noise current power of the PGA block by category."""
    powers = dict.fromkeys(CATEGORIES, 0.0)
    for path, density in densities.items():
        top = path[0].lower()
        if top == pga:
            role = pga_device_role(cells, path)
        elif top in controls or top in references:
            role = "bias"
        else:
            raise MeasurementError(f"noise of {'.'.join(path)} belongs to "
                                   f"no block of the PGA run")
        powers[role] += density ** 2
    return powers


def sort_combiner_block(densities, combiner, loads, references):
    """Output noise power of the combiner block by category, without the
    muted PGAs and their control, whose noise the PGA run gives."""
    powers = dict.fromkeys(CATEGORIES, 0.0)
    for path, density in densities.items():
        top = path[0].lower()
        if top == combiner:
            powers["combiner"] += density ** 2
        elif top in references:
            powers["bias"] += density ** 2
        elif top not in loads:
            raise MeasurementError(f"noise of {'.'.join(path)} belongs to "
                                   f"no block of the combiner run")
    return powers


# ---- composition -----------------------------------------------------

def source_noise(output_per_emf):
    """Output noise power of the 100 ohm source at 290 K."""
    return (4.0 * BOLTZMANN * SOURCE_KELVIN * SOURCE_OHM
            * np.abs(output_per_emf) ** 2)


def noise_figure(added, source):
    """Noise figure in dB and each category's share of the added noise."""
    total = sum(added.values())
    if not source > 0.0 or not math.isfinite(total) or total < 0.0:
        raise MeasurementError("noise powers are not finite and positive")
    shares = {name: 100.0 * value / total if total > 0.0 else 0.0
              for name, value in added.items()}
    return 10.0 * math.log10(1.0 + total / source), shares
