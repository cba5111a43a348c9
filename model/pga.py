# ----------------------------------------------------------------------
# pga.py  sign-magnitude PGA as a sum of steered group transconductances
# ----------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from lvmeasure import MeasurementError

WEIGHTS     = (1, 2, 4, 8)
SLOTS       = sum(WEIGHTS)
LINES       = ("p", "n", "d")
GATES       = ("p", "n")


def group_lines(code):
    """Gate line of each group, by weight: P or N by sign when on, else D."""
    code = int(code)
    if abs(code) > SLOTS:
        raise ValueError(f"code {code} is beyond +/-{SLOTS}")
    on = "n" if code < 0 else "p"
    return {weight: on if abs(code) & weight else "d" for weight in WEIGHTS}


def needed_codes():
    """Codes that a block run must hold to set every group: idle, then
    each group alone with either sign."""
    return (0, *WEIGHTS, *(-weight for weight in WEIGHTS))


@dataclass
class PgaModel:
    """One PGA over frequency, each term kept by (weight, line).

    The short-circuit output current (half of OUTP minus OUTN) is the sum
    of the group transconductances on the lines that the code selects,
    times the differential gate voltage. Each gate loads its node with an
    admittance to ground, and the outputs load the summing nodes with a
    differential admittance, both summed over the groups the same way.
    """
    frequencies: np.ndarray
    group_transconductance: dict
    group_gate_admittance: dict
    group_output_admittance: dict

    @classmethod
    def from_codes(cls, frequencies, measured):
        """Group terms from block runs at the codes of needed_codes().

        measured maps a code to (transconductance, {gate: admittance},
        output admittance). Only the sum over the idle groups can be seen,
        so it is shared out by slot count; every code sums to the same
        whatever the share.
        """
        missing = [code for code in needed_codes() if code not in measured]
        if missing:
            raise MeasurementError(
                f"PGA block run lacks codes {', '.join(map(str, missing))}"
            )

        def group(idle, alone, share):
            return alone - idle + idle * share

        idle_g, idle_gate, idle_out = measured[0]
        transconductance, gate, output = {}, {}, {}
        for weight in WEIGHTS:
            share = weight / SLOTS
            transconductance[weight, "d"] = idle_g * share
            gate[weight, "d"] = {name: idle_gate[name] * share
                                 for name in GATES}
            output[weight, "d"] = idle_out * share
            for line, code in (("p", weight), ("n", -weight)):
                g, y, out = measured[code]
                transconductance[weight, line] = group(idle_g, g, share)
                gate[weight, line] = {
                    name: group(idle_gate[name], y[name], share)
                    for name in GATES
                }
                output[weight, line] = group(idle_out, out, share)
        model = cls(np.asarray(frequencies, dtype=float), transconductance,
                    gate, output)
        model.check()
        return model

    def check(self):
        points = self.frequencies.size
        for weight in WEIGHTS:
            for line in LINES:
                key = (weight, line)
                terms = [self.group_transconductance.get(key),
                         self.group_output_admittance.get(key)]
                terms += list(self.group_gate_admittance.get(key, {}).values())
                if len(terms) != 2 + len(GATES) or any(
                    term is None or np.shape(term) != (points,)
                    or not np.all(np.isfinite(term)) for term in terms
                ):
                    raise MeasurementError(
                        f"PGA group {weight}, line {line.upper()}: a term is "
                        f"missing or not finite"
                    )

    def _sum(self, terms, code):
        lines = group_lines(code)
        return sum(terms[weight, lines[weight]] for weight in WEIGHTS)

    def transfer(self, code):
        return self._sum(self.group_transconductance, code)

    def short_circuit_current(self, code, gate_voltage):
        return self.transfer(code) * gate_voltage

    def input_admittance(self, code):
        lines = group_lines(code)
        return {
            gate: sum(self.group_gate_admittance[weight, lines[weight]][gate]
                      for weight in WEIGHTS)
            for gate in GATES
        }

    def output_admittance(self, code):
        return self._sum(self.group_output_admittance, code)

    def scaled(self, factors):
        """A copy with group transconductances scaled, factors by
        (weight, line); groups left out keep their value."""
        transconductance = {
            key: value * factors.get(key, 1.0)
            for key, value in self.group_transconductance.items()
        }
        return PgaModel(self.frequencies, transconductance,
                        self.group_gate_admittance,
                        self.group_output_admittance)
