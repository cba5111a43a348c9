PGA output admittance that follows the code
===========================================

The first cut of the model took each PGA's output admittance from the
muted cell and held it for every code, as the dummy technique suggests.
Against the extracted transistors it missed by 0.24 degrees RMS in phase
and -0.36 dB in mean gain at tt, in
``signoff sim signoff/lowland_vector.toml model --corner tt --samples 0``
on 2026-12-21.

The combiner's transimpedance from the summing nodes to the load showed
the cause. It reads 109.7 + 74.4j ohm with both PGAs muted, 115.1 + 74.1j
ohm with I at 15 and Q muted, and 118.4 + 73.8j ohm with both at 11, so
its magnitude moves by 3 to 5 % (0.3 to 0.45 dB) with the code. The
dummies keep the width and the DC current of the conducting cascodes on
every output node, but not its output resistance. The likely reason is
that an idle slot's four half-width dummies share each transconductor
drain between OUTP and OUTN, so each half sees the other as a low source
impedance, whereas an active slot's full-width cascode sits on the high
impedance of its transconductor alone. No run has isolated that
mechanism yet.

The PGA runs of the model now measure the output admittance at each code,
and each PGA's own admittance is added to the combiner's at its code. The
match is 0.0074 degrees RMS and 0.0029 dB RMS at tt in the same command.
The case is kept in the design review, because the remaining code
dependence of the output node is part of the gain error.
