# ----------------------------------------------------------------------
# simulate.py  block decks, ngspice runs and their tables
# ----------------------------------------------------------------------

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lvmeasure import MeasurementError, read_table

TOKEN            = re.compile(r"\$([A-Z][A-Z_]*)\b")
FREQUENCY_MATCH  = 1e-9
ERROR_LINE       = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|"
    r"Timestep too small|no such command|is not a valid|Unable to open|"
    r"singular matrix|Too (few|many) parameters|^\s*Undefined", re.I | re.M)


class SimulationError(RuntimeError):
    pass


# ---- frequency sweep -------------------------------------------------

@dataclass(frozen=True)
class Sweep:
    points: int
    start: float
    stop: float

    @property
    def frequencies(self):
        return np.linspace(self.start, self.stop, self.points)

    @property
    def command(self):
        return f"lin {self.points} {self.start:.9g} {self.stop:.9g}"

    def index(self, frequency):
        where = np.flatnonzero(np.abs(self.frequencies - frequency)
                               <= FREQUENCY_MATCH * frequency)
        if where.size != 1:
            raise MeasurementError(
                f"{frequency:.6g} Hz is not a point of the sweep "
                f"{self.command}"
            )
        return int(where[0])


# ---- run environment -------------------------------------------------

@dataclass(frozen=True)
class Setting:
    root: Path
    directory: Path
    header: Path
    netlist: Path
    corner: str

    @classmethod
    def from_environment(cls, root):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                 "SIGNOFF_CORNER")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError(
                f"{', '.join(missing)} not set; run through signoff sim"
            )
        setting = cls(Path(root).resolve(),
                      Path(os.environ["SIGNOFF_DIR"]),
                      Path(os.environ["SIGNOFF_HEADER"]),
                      Path(os.environ["SIGNOFF_NETLIST"]),
                      os.environ["SIGNOFF_CORNER"])
        for path in (setting.header, setting.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")
        return setting


def fill_template(text, values):
    def value(match):
        name = match[1]
        if name not in values:
            raise SimulationError(f"deck asks for ${name}, which has no value")
        return str(values[name])
    return TOKEN.sub(value, text)


def run_deck(setting, template, name, values):
    """Write a deck from its template into the run folder and run it."""
    template = Path(template)
    if not template.is_file():
        raise SimulationError(f"{template}: no such deck")
    values = {
        "SIGNOFF_HEADER":  setting.header,
        "SIGNOFF_NETLIST": setting.netlist,
        "ROOT":            setting.root,
    } | values
    deck = setting.directory / f"{name}.sp"
    log = setting.directory / f"{name}.log"
    deck.write_text(fill_template(template.read_text(), values))

    # ngspice finds its start-up file (scale, compatibility) through the
    # environment that signoff gives the command.
    with log.open("w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name],
                              cwd=setting.directory, stdout=handle,
                              stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    found = [line.strip() for line in text.splitlines()
             if ERROR_LINE.search(line)]
    if done.returncode != 0 or found:
        detail = "; ".join(found[:3]) or f"exit code {done.returncode}"
        raise SimulationError(f"{deck.name} failed: {detail} (see {log})")
    return log


# ---- tables ----------------------------------------------------------

def complex_column(table, name):
    return table[f"{name}_re"] + 1j * table[f"{name}_im"]


def read_sweep_table(path, sweep, names, constants=()):
    """A wrdata table over the sweep, with complex columns NAME_re, NAME_im."""
    columns = ["frequency", *constants]
    columns += [f"{name}_{part}" for name in names for part in ("re", "im")]
    table = read_table(path, columns)
    frequency = table["frequency"]
    if frequency.shape != (sweep.points,) or not np.allclose(
        frequency, sweep.frequencies, rtol=FREQUENCY_MATCH, atol=0.0
    ):
        raise MeasurementError(
            f"{path}: frequencies differ from the sweep {sweep.command}"
        )
    result = {name: complex_column(table, name) for name in names}
    for name in constants:
        values = np.unique(table[name])
        if values.size != 1:
            raise MeasurementError(f"{path}: column {name} is not constant")
        result[name] = float(values[0])
    return result


def read_levels(path, names):
    table = read_table(path, names)
    if any(table[name].size != 1 for name in names):
        raise MeasurementError(f"{path}: expected exactly one row")
    return {name: float(table[name][0]) for name in names}
