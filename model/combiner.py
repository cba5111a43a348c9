# ----------------------------------------------------------------------
# combiner.py  common-gate combiner as a current gain into its load
# ----------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from lvmeasure import MeasurementError


@dataclass
class CombinerModel:
    """The combiner seen from its summing nodes, per differential side.

    input_admittance is the combiner's own, and transfer the differential
    output voltage over the summing nodes' differential half-voltage. The
    summed PGA currents see the combiner and both PGAs' output admittance
    in parallel.
    """
    frequencies: np.ndarray
    input_admittance: np.ndarray
    transfer: np.ndarray

    @classmethod
    def from_block(cls, frequencies, summing_voltage, output_voltage,
                   muted_output_admittance):
        """Terms from a unit differential current into the summing nodes.

        The block run keeps both PGAs, muted, as the combiner's DC load,
        so their output admittance at code 0 is inside the node admittance
        seen there. It is taken out here, and the composition adds back
        each PGA's own at its code, so no admittance is counted twice.
        """
        node = 1.0 / summing_voltage
        model = cls(np.asarray(frequencies, dtype=float),
                    node - 2.0 * muted_output_admittance,
                    output_voltage / summing_voltage)
        model.check()
        return model

    def check(self):
        points = self.frequencies.size
        for name in ("input_admittance", "transfer"):
            value = np.asarray(getattr(self, name))
            if value.shape != (points,) or not np.all(np.isfinite(value)):
                raise MeasurementError(f"combiner {name} is missing or "
                                       f"not finite")
            if np.any(value == 0.0):
                raise MeasurementError(f"combiner {name} is zero")

    def output_voltage(self, current, pga_output_admittance):
        """Differential output for a summed short-circuit current."""
        summing = current / (self.input_admittance + pga_output_admittance)
        return self.transfer * summing
