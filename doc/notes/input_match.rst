Input return loss short of 10 dB
================================

The states bench computes S11 of each state from the differential input
voltage and current against the 100 ohm source. On the netlist before the
retune (LIN = 4.6 nH, C_I and C_Q squares of 10 and 27 um, R = 101 ohm in
both pairs) the worst state read -9.60 dB at tt, and -9.43 to -9.65 dB at
slow, fast and the five crossings. The input impedance at tt was
50.3 + 2.3j ohm in every state. The runs were
``signoff sim signoff/lowland_vector.toml states --corner CORNER --samples 0``
for tt, slow and fast and
``signoff sim benches/crossings.toml states --corner CORNER --samples 0``
for the crossings, on 2026-12-20.

Most of the real input current flows in the Q pair. Its C_Q is large, so
its conductance is close to 2/R_Q, while the I pair, with its small C_I,
adds little. With both pairs at 101 ohm the input therefore sat near
50 ohm, and the inductor was slightly too large for the capacitance left
(2.3 ohm of inductive residue).

The match was mended together with the quadrature (see the note on the
quadrature generator's corner drift). The Q pair's resistors rose to
about 132 ohm (L = 1.05 um at W = 5.73 um), which the quadrature needed
as well, while the I pair keeps 101 ohm. C_I and C_Q are now 9.85 and
25.09 um squares. LIN is 5.3 nH with 8.16 ohm in series for Q = 10. That
value gives the best worst-case S11 over the eight corners rather than
zero reactance at tt, so the input impedance at tt is 61.6 + 4.2j ohm.

The worst S11 of the 16 states, from the same commands on 2026-12-20, is
listed below.

======================  ==========  ==========
corner                  before, dB  after, dB
======================  ==========  ==========
tt                      -9.60       -12.44
slow                    -9.54       -12.26
fast                    -9.60       -12.50
slow_hot                -9.64       -12.43
fast_cold_low           -9.45       -12.21
fast_hot_low            -9.60       -12.50
slow_low_rc             -9.43       -12.18
fast_high_rc            -9.65       -12.45
======================  ==========  ==========

At tt, 10 fF more on C_I raises the worst S11 by 0.13 dB, 100 fF more on
C_Q by 0.30 dB, and 1 % more R in all four section resistors lowers it by
0.06 dB (states bench at tt, netlist patched for each step, 2026-12-20).
The trim of the quadrature on the extracted PGA therefore leaves the row
with about 2 dB of margin. S11 was judged at 2.45 GHz only.

The retune of the I sections for the I/Q ratio (see the note on the
quadrature generator's corner drift, section 5) lowered R_I to 77 ohm
with a shunt of about 1.07 kohm to VSS on each I node, and moved LIN to
5.15 nH with 7.93 ohm in series. The worst S11 of the 16 states then
reads -12.89 dB at tt, -12.66 dB at slow and -13.00 dB at fast, and
-12.63 to -13.00 dB at the five crossings, from the same commands on
2026-12-21.

The input network of the third noise-figure attempt (the design note
"Noise figure: three attempts") has no shunt inductor. A 3.13 nH
inductor with 4.82 ohm in series sits in each input line and matches
the 100 ohm source up to the sections' parallel resistance of about
155 ohm. The worst S11 of the 16 states then reads -18.71 dB at tt,
-18.28 dB at slow and -18.74 dB at fast, and -17.63 to -19.37 dB at the
five crossings (states bench with the extracted PGA, 2026-12-21).
