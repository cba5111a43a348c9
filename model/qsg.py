# ----------------------------------------------------------------------
# qsg.py  all-pass sections and the loaded quadrature network
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from lvmeasure import MeasurementError

SOURCE_OHM  = 100.0


# ---- first-order section ---------------------------------------------

def section_transfer(y_series, y_cross, y_load=0.0):
    """Voltage of a section's node over its own input's.

    The node takes y_series from its own input and y_cross from the other
    one, which swings in antiphase, and y_load to ground.
    """
    return (y_series - y_cross) / (y_series + y_cross + y_load)


def first_order_section(frequency, resistance, capacitance):
    omega = 2.0 * math.pi * np.asarray(frequency, dtype=float)
    return section_transfer(1.0 / resistance, 1j * omega * capacitance)


# ---- elements --------------------------------------------------------

@dataclass
class TwoPort:
    """Admittance matrix of an element over frequency, shape (F, 2, 2).

    second is None for an element to ground, which uses y[:, 0, 0] only.
    """
    name: str
    first: str
    second: str
    y: np.ndarray
    noise: np.ndarray = None

    @property
    def series(self):
        return -self.y[:, 0, 1]

    def check(self, points):
        if self.y.shape != (points, 2, 2) or not np.all(np.isfinite(self.y)):
            raise MeasurementError(f"{self.name}: admittance is not "
                                   f"a finite 2 x 2 matrix at {points} points")
        if self.noise is not None and (
            self.noise.shape != (points,) or np.any(self.noise < 0.0)
            or not np.all(np.isfinite(self.noise))
        ):
            raise MeasurementError(f"{self.name}: noise current is not "
                                   f"a finite power at {points} points")


# ---- loaded network --------------------------------------------------

class QuadratureNetwork:
    """Nodal equations of the quadrature generator in the macro's nets.

    The source drives the two inputs through half of SOURCE_OHM each.
    Shunt loads (wire capacitance, the bias bank at VG, the PGA gates)
    are added per call, because the gate load follows the codes.
    """

    def __init__(self, elements, inputs, gates, bias, frequencies):
        self.frequencies = np.asarray(frequencies, dtype=float)
        self.elements = elements
        self.inputs = tuple(inputs)
        self.gates = gates
        self.bias = bias
        nets = list(self.inputs)
        for element in elements.values():
            element.check(self.frequencies.size)
            for net in (element.first, element.second):
                if net is not None and net not in nets:
                    nets.append(net)
        for net in (*gates["i"], *gates["q"], bias):
            if net not in nets:
                raise MeasurementError(f"no element of the network reaches {net}")
        self.nets = nets
        self.index = {net: k for k, net in enumerate(nets)}

    def admittance(self, shunts):
        points = self.frequencies.size
        size = len(self.nets)
        matrix = np.zeros((points, size, size), dtype=complex)

        # elements
        for element in self.elements.values():
            a = self.index[element.first]
            if element.second is None:
                matrix[:, a, a] += element.y[:, 0, 0]
                continue
            b = self.index[element.second]
            matrix[:, a, a] += element.y[:, 0, 0]
            matrix[:, a, b] += element.y[:, 0, 1]
            matrix[:, b, a] += element.y[:, 1, 0]
            matrix[:, b, b] += element.y[:, 1, 1]

        # source resistance
        for net in self.inputs:
            k = self.index[net]
            matrix[:, k, k] += 2.0 / SOURCE_OHM

        # shunt loads
        for net, load in shunts.items():
            k = self.index[net]
            matrix[:, k, k] += np.broadcast_to(load, (points,))
        return matrix

    def source_currents(self, emf=1.0):
        """Norton currents of a differential EMF split between the inputs."""
        current = np.zeros((self.frequencies.size, len(self.nets)),
                           dtype=complex)
        positive, negative = (self.index[net] for net in self.inputs)
        current[:, positive] = 0.5 * emf / (0.5 * SOURCE_OHM)
        current[:, negative] = -0.5 * emf / (0.5 * SOURCE_OHM)
        return current

    def injection(self, element):
        """Unit current from the element's second node into its first."""
        current = np.zeros((self.frequencies.size, len(self.nets)),
                           dtype=complex)
        current[:, self.index[element.first]] = 1.0
        if element.second is not None:
            current[:, self.index[element.second]] = -1.0
        return current

    def solve(self, shunts, currents):
        return np.linalg.solve(self.admittance(shunts),
                               currents[..., np.newaxis])[..., 0]

    def gate_voltages(self, shunts, currents):
        """Differential gate voltage of the I and Q PGAs, shape (F,) each."""
        voltages = self.solve(shunts, currents)
        return {
            channel: voltages[:, self.index[positive]]
            - voltages[:, self.index[negative]]
            for channel, (positive, negative) in self.gates.items()
        }

    def input_voltage(self, shunts, emf=1.0):
        voltages = self.solve(shunts, self.source_currents(emf))
        positive, negative = (self.index[net] for net in self.inputs)
        return voltages[:, positive] - voltages[:, negative]
