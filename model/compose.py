# ----------------------------------------------------------------------
# compose.py  source EMF to output voltage through the four blocks
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from lvmeasure import MeasurementError, quadrature_figures, state_errors
from lvmeasure.figures import wrap_deg

from .pga import SLOTS
from .qsg import SOURCE_OHM

STATES      = 16
STEP_DEG    = 360.0 / STATES


def decode(state):
    """Codes of the I and Q PGAs for one phase state."""
    angle = math.radians(STEP_DEG * state)
    return (int(np.round(SLOTS * math.cos(angle))),
            int(np.round(SLOTS * math.sin(angle))))


def decode_table():
    return [decode(state) for state in range(STATES)]


@dataclass
class MacroModel:
    """The macro from its blocks, for a differential source EMF of 1 V.

    fixed_shunts are the loads on the network's nets that do not follow
    the code (wire capacitance, the bias bank at VG). The PGAs add their
    gate admittance at each code.
    """
    network: object
    pga_i: object
    pga_q: object
    combiner: object
    fixed_shunts: dict

    @property
    def frequencies(self):
        return self.network.frequencies

    def shunts(self, code_i, code_q):
        shunts = dict(self.fixed_shunts)
        for channel, pga, code in (("i", self.pga_i, code_i),
                                   ("q", self.pga_q, code_q)):
            load = pga.input_admittance(code)
            for gate, net in zip(("p", "n"), self.network.gates[channel]):
                shunts[net] = shunts.get(net, 0.0) + load[gate]
        return shunts

    def gate_voltages(self, code_i, code_q):
        return self.network.gate_voltages(self.shunts(code_i, code_q),
                                          self.network.source_currents())

    def summed_current(self, code_i, code_q, gates):
        return (self.pga_i.short_circuit_current(code_i, gates["i"])
                + self.pga_q.short_circuit_current(code_q, gates["q"]))

    def output_admittance(self, code_i, code_q):
        return (self.pga_i.output_admittance(code_i)
                + self.pga_q.output_admittance(code_q))

    def s21(self, code_i, code_q):
        """Transducer gain into the 100 ohm load, as the states bench
        takes it: twice the differential output over the EMF."""
        gates = self.gate_voltages(code_i, code_q)
        current = self.summed_current(code_i, code_q, gates)
        output = self.combiner.output_voltage(
            current, self.output_admittance(code_i, code_q))
        return 2.0 * output

    def states(self):
        """s21 of the 16 states, shape (16, F)."""
        return np.array([self.s21(*codes) for codes in decode_table()])

    def s11(self, code_i, code_q):
        """Reflection at the input against the 100 ohm source."""
        voltage = self.network.input_voltage(self.shunts(code_i, code_q))
        impedance = SOURCE_OHM * voltage / (1.0 - voltage)
        return (impedance - SOURCE_OHM) / (impedance + SOURCE_OHM)


# ---- figures ---------------------------------------------------------

def phase_gain(s21):
    s21 = np.asarray(s21, dtype=complex)
    if np.any(s21 == 0.0) or not np.all(np.isfinite(s21)):
        raise MeasurementError("a state has zero or non-finite gain")
    return np.degrees(np.angle(s21)), 20.0 * np.log10(np.abs(s21))


def state_figures(s21):
    """Phase and gain error of the 16 states at one frequency."""
    phase, gain = phase_gain(s21)
    result = state_errors(phase, gain)
    return {name: result[name] for name in
            ("rms_phase_error_deg", "rms_gain_error_db", "mean_gain_db",
             "mean_step_deg")}


def quadrature(model, index):
    i_alone = model.s21(SLOTS, 0)[index]
    q_alone = model.s21(0, SLOTS)[index]
    return quadrature_figures(i_alone, q_alone)


def match_figures(model_s21, macro_s21):
    """Model against transistors over the 16 states at one frequency.

    The common phase offset is the circular mean of the differences, and
    the gain offset their mean, so only the shape is compared.
    """
    model_phase, model_gain = phase_gain(model_s21)
    macro_phase, macro_gain = phase_gain(macro_s21)
    if model_phase.shape != (STATES,) or macro_phase.shape != (STATES,):
        raise MeasurementError(f"a match needs {STATES} states from each")
    difference = wrap_deg(model_phase - macro_phase)
    offset = math.degrees(np.angle(np.mean(np.exp(1j * np.radians(difference)))))
    phase = wrap_deg(difference - offset)
    gain = model_gain - macro_gain
    return {
        "phase_match_rms_deg":   float(np.sqrt(np.mean(phase ** 2))),
        "phase_match_worst_deg": float(np.max(np.abs(phase))),
        "phase_offset_deg":      float(offset),
        "gain_match_rms_db":     float(np.sqrt(np.mean((gain - gain.mean()) ** 2))),
        "gain_offset_db":        float(gain.mean()),
    }
