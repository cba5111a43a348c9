Operating points that needed gmin stepping
==========================================

A states run of the macro at tt took 14.7 s of CPU alone and a mismatch
sample of the same run 85.7 s, with the extracted PGA in both channels
(``ngspice -b`` on the deck that ``signoff sim signoff/lowland_vector.toml
states --corner tt`` wrote, with and without ``MC_MM_SWITCH`` and seed 7,
on 2026-12-21). The netlist expansion took 6 s of either. Each of the 17
operating points of the nominal run converged in about 27 Newton
iterations. In the mismatch sample every one of them failed the direct
iteration and was found by dynamic gmin stepping in about 330
iterations.

1. Cause
--------

The bias bank alone, with the bench reference and no other block, showed
the fault: at tt 15 of 24 mismatch seeds needed gmin stepping, against
none at slow and fast. Removing the VG replica (XRC, XRT), the VCAS clamp
or the pfet of the enable inverter each cleared it, and so did a
``.nodeset`` of either the inverted enable ENB at 0 V or VG at 0.7 V.
Nodesets on VCAS, VCMB or the mirror gate did not.

ngspice starts the first iteration with every MOSFET at its threshold,
the off pfet of the enable inverter included. ENB therefore started
towards mid-rail, the three nfet clamps that it drives pulled VG, VCAS
and VCMB far below their solutions, and the VG replica had to recover
from there. Its drain was held by a cascode gated from VCAS, which is
another branch, so the replica and VCAS had to settle together, and in
most mismatch samples the iteration oscillated between the replica
fully on and fully off.

2. Fix
------

- The VG replica is self-contained. A wide device stacked on the replica
  has its gate a resistor drop above VG, so the replica's drain sits one
  VGS under that, near the transconductor drains, with no second branch
  in the loop. It tracks the drains within 20 to 60 mV over tt, slow and
  fast.
- The enable inverter and the three nfet clamps are gone. A weak pfet
  that is always on (W = 0.42 um, L = 20 um) holds the mirror gate at VDD
  once the series switches open the reference leg, and VG, VCAS and VCMB
  fall to VSS through 0.5 Mohm each. Both cost 1 to 2 uA while on. The
  control blocks' own mirror gate has the same weak pull-up.

With these changes the bias bank alone converged directly in 319 of 320
mismatch seeds over the eight corners (40 seeds each, scripts outside the
project that ran ``op`` on the bias bank and the bench reference,
2026-12-21). In ``make mismatch`` on commit 2b41651, with the extracted
PGA, the operating points that needed gmin stepping were 0 of 630 at tt
(30 samples of 21 operating points each), 49 of 630 at slow, 42 of 630
at fast, all but 21 of them in one sample, and 36 of 2100 at ff, -40 C
and 1.62 V. A states run at tt took 14.7 s of CPU time alone before and
takes about 17 s now, because it takes four more operating points for
the gate lines' levels (section 5 of the README).

3. Still open
-------------

The operating points that still step gmin are spread over the control
blocks. Keeping the nodes of one bit's steering drives, or of a keeper's
delay, at their solution cures a given sample (a search that removed
``.nodeset`` lines while the direct iteration still converged), but no
single node does it for every sample. The logic gates, drives and
keepers of a control block are about 180 MOSFETs whose first iteration
starts at threshold, and at slow their chain does not always settle
within the iteration limit. Such a sample costs up to three times the
CPU time of the others and gives the same figures.
