Power-down current of the control blocks
========================================

With EN low at fast (ff, 85 C, 1.98 V) the macro drew 4.51 uA, against
1.57 uA before the steered gate lines. A copy of the core with each
block on its own supply, EN low and the codes at zero for 2 us
(``ngspice -b`` outside the project, 2026-12-21) put 1.47 uA in each
control block and under 1 nA in the bias bank and the combiner.

Holding the control's mirror gate at VDD with a weak pull-up left the
1.47 uA unchanged, so the mirrors were not the path. The 41 logic gates
of a control block (decode, keeper delays and the sign inverter) were
drawn at L = 0.15 um, and at 85 C and 1.98 V the off device of each one
leaks through its drain-induced barrier lowering. At L = 0.35 um the
same copy drew 1.5 nA a block. The gates drive only the steering RCs and
the keeper switches, so the slower edges cost nothing.

The powerdown bench now reads 1.58 uA at fast
(``signoff sim signoff/lowland_vector.toml powerdown --corner fast``,
2026-12-21), which is the synthesised sequencer's synchroniser and clock
gate, as before the steered lines.
