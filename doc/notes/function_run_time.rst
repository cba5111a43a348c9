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

More than a quarter of the analysis time went into factoring and solving
the macro's matrix with ngspice's default Sparse solver. The long
transient decks now ask for KLU, which gave the same output phase to
0.0001 degrees in a test run of this deck to 765 ns and cut its analysis
time by 29 %. In the CI run of 2026-12-21 on commit eed3321 the longest
function run took 798 s of wall time with seven other runs beside it,
against 1392 s with Sparse in the CI run of the same day on commit
4580dc1.

The function deck now applies the RF input only in a burst around each
word's window, and judges each word over two carrier periods from a
settle time after the clock edge that takes it, so a remnant of the
outgoing channel cannot pass. At tt the run took 284 s of CPU time in
``signoff sim`` on 2026-12-21 with a settle time of 60 ns, against 766
to 870 s for the deck with the RF on from 725 ns (the spread is machine
load; the iteration count was the same in both runs). Each edge of the
50 MHz clock is a breakpoint that costs 10 to 20 timepoints, and these
edges and the code changes take about two fifths of the run, so the
hold of each word is the fewest whole clock cycles that its settling
and window need.
