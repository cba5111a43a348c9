ngspice control-language pitfalls in the benches
================================================

Three failures of the benches came from the control language rather than
the circuit.

* The comparison operator ``<`` in a control line is read as input
  redirection. Comparisons are written ``lt`` and ``gt``.
* A vector belongs to the plot that made it and is gone after the next
  analysis. Figures that must survive a loop of AC runs are kept in
  ``set`` variables.
* Two ``d_cosim`` instances of the same library in one deck crashed
  ngspice. The wake-up bench runs its two WAIT settings one after the other
  in one instance, changing the WAIT pins with ``alter``.
