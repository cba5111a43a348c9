Whole-circuit transient run time
================================

The first whole-circuit transient gave no maximum step, so ngspice took its
step from the print interval of 20 ps and the run took far longer than the
budget of the CI. With a print interval of 1 ns and no maximum step the
timestep control follows the 2.45 GHz signal on its own. The function bench
at the typical corner then took 417 s of CPU time in ``signoff sim`` on
2026-12-20, with all 16 states inside half a step.
With both PGA channels simulated from the extracted cell and the gate
lines steered as currents, the same bench took 1127 s of CPU time on
2026-12-21 (README, run time).
