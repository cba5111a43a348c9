# ----------------------------------------------------------------------
# spread.py  group mismatch from a unit run, and its Monte Carlo spread
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lvmeasure import MeasurementError, read_table, sample_spread

from .compose import state_figures
from .pga import WEIGHTS, needed_codes

UNIT_TABLE     = "unit.txt"
MIN_SAMPLES    = 5


# ---- unit run --------------------------------------------------------

def read_unit_table(path):
    """Transconductance of each code of one sample, by code."""
    table = read_table(path, ("code", "g_re", "g_im"))
    codes = [int(round(code)) for code in table["code"]]
    if sorted(codes) != sorted(needed_codes()):
        raise MeasurementError(
            f"{path}: codes {codes} are not the idle code and each group "
            f"alone with either sign"
        )
    return {code: complex(re, im)
            for code, re, im in zip(codes, table["g_re"], table["g_im"])}


def group_terms(table):
    """Each group alone less the idle code, by (weight, line)."""
    terms = {}
    for weight in WEIGHTS:
        terms[weight, "p"] = table[weight] - table[0]
        terms[weight, "n"] = table[-weight] - table[0]
    return terms


def unit_figures(table):
    terms = group_terms(table)
    unit = terms[1, "p"]
    if unit == 0.0:
        raise MeasurementError("the unit group carries no transconductance")
    figures = {"unit_gm_ms": 1e3 * abs(unit),
               "unit_phase_deg": math.degrees(np.angle(unit))}
    for weight in WEIGHTS[1:]:
        ratio = terms[weight, "p"] / (weight * unit)
        figures[f"group_{weight}_ratio"] = abs(ratio)
    figures["sign_ratio"] = abs(terms[8, "n"] / terms[8, "p"])
    return figures


def read_unit_samples(folder):
    """Every sample's table under a signoff run folder of the unit bench."""
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder}: no unit run; run it first")
    paths = sorted(folder.glob(f"*/{UNIT_TABLE}"))
    if len(paths) < MIN_SAMPLES:
        raise MeasurementError(
            f"{folder}: {len(paths)} samples, at least {MIN_SAMPLES} needed"
        )
    return [read_unit_table(path) for path in paths]


# ---- mismatch terms --------------------------------------------------

@dataclass
class Mismatch:
    """Spread of a group term about its mean, as a relative complex error.

    A group's error is its line's own error (sigma_line, the same for any
    group size, because a line's devices share one draw) plus the mean of
    its slots' errors (sigma_slot for one slot). shared is the part of a
    slot's error that its P and N lines have in common.
    """
    sigma_line: complex
    sigma_slot: complex
    shared: complex
    samples: int


def _fit(variances, covariances):
    inverse = np.array([1.0 / weight for weight in WEIGHTS])
    design = np.column_stack([np.ones_like(inverse), inverse])
    (line, slot), *_ = np.linalg.lstsq(design, np.asarray(variances),
                                       rcond=None)
    line, slot = max(line, 0.0), max(slot, 0.0)
    shared = float(np.dot(covariances, inverse) / np.dot(inverse, inverse))
    return line, slot, min(max(shared, 0.0), slot)


def fit_mismatch(tables):
    terms = [group_terms(table) for table in tables]
    count = len(terms)
    parts = {"real": np.real, "imag": np.imag}
    result = {}
    for name, part in parts.items():
        variances, covariances = [], []
        for weight in WEIGHTS:
            deviations = {}
            for line in ("p", "n"):
                values = np.array([sample[weight, line] for sample in terms])
                deviations[line] = part(values / values.mean() - 1.0)
            variances.append(0.5 * sum(np.var(value, ddof=1)
                                       for value in deviations.values()))
            covariances.append(np.cov(deviations["p"], deviations["n"])[0, 1])
        result[name] = _fit(variances, covariances)
    line, slot, shared = (complex(math.sqrt(result["real"][k]),
                                  math.sqrt(result["imag"][k]))
                          for k in range(3))
    return Mismatch(line, slot, shared, count)


def smallest_group_spread(tables):
    """Relative spread (one sigma) of the one-slot group's transconductance
    over the samples, in gain and in phase, both signs pooled."""
    terms = [group_terms(table) for table in tables]
    deviations = []
    for line in ("p", "n"):
        values = np.array([sample[WEIGHTS[0], line] for sample in terms])
        deviations.append(values / values.mean() - 1.0)
    deviations = np.concatenate(deviations)
    return complex(np.std(deviations.real, ddof=1),
                   np.std(deviations.imag, ddof=1))


# ---- Monte Carlo -----------------------------------------------------

def _draw(rng, sigma, size=None):
    return (rng.normal(0.0, sigma.real, size)
            + 1j * rng.normal(0.0, sigma.imag, size))


def draw_factors(rng, mismatch):
    """Scale factors of one PGA's group transconductances for one sample."""
    shared_sigma = mismatch.shared
    own_sigma = complex(
        math.sqrt(max(mismatch.sigma_slot.real ** 2 - shared_sigma.real ** 2, 0.0)),
        math.sqrt(max(mismatch.sigma_slot.imag ** 2 - shared_sigma.imag ** 2, 0.0)),
    )
    factors = {}
    for weight in WEIGHTS:
        common = _draw(rng, shared_sigma, weight)
        for line in ("p", "n"):
            slots = common + _draw(rng, own_sigma, weight)
            factors[weight, line] = (1.0 + _draw(rng, mismatch.sigma_line)
                                     + slots.mean())
    return factors


def monte_carlo(blocks, mismatch, index, count, seed):
    rng = np.random.default_rng(seed)
    frequencies = blocks.pga.frequencies
    phase, gain = [], []
    for _ in range(count):
        pga_i = blocks.pga.scaled(draw_factors(rng, mismatch))
        pga_q = blocks.pga.scaled(draw_factors(rng, mismatch))
        model = blocks.macro_model(frequencies, pga_i, pga_q)
        figures = state_figures(model.states()[:, index])
        phase.append(figures["rms_phase_error_deg"])
        gain.append(figures["rms_gain_error_db"])
    return np.array(phase), np.array(gain), sample_spread(phase), \
        sample_spread(gain)
