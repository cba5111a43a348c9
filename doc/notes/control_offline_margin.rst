Off-line margin, line matching and line current of the control
==============================================================

An off gate line rested at a clamp level taken from a line diode at
1/1500 of its on density, about 0.3 V below the on level. The clamp
reference was two minimum devices (W = 0.5 um, L = 0.15 um) copied with
m but without mult, so ngspice gave each copy one draw of a single
device. By the kit's mismatch model such a device spreads by 44 mV (one
sigma), and a few sigma of clamp error turned every off line of a
channel partly on.

1. How far below the on level an off line must sit
--------------------------------------------------

An off cascode shares its source with the on cascode of its slot, so the
current that it takes follows the gap between the two gates. A sweep of
one cascode (W = 8 um, L = 0.15 um, source at 0.3 V, ngspice on
2026-12-21) gave the fractions below of the on current of 150 uA.

======================  ======  ======  ======
Gate below the on gate  tt      slow    fast
======================  ======  ======  ======
200 mV                  3.5 %   1.9 %   5.9 %
250 mV                  1.2 %   0.46 %  2.4 %
300 mV                  0.35 %  0.10 %  0.90 %
======================  ======  ======  ======

An off line must therefore sit at least 300 mV below the lowest on line
to carry under 1 % of its slot's current at every corner. The states
bench prints this gap as offline_margin_mv, from the DC level of every
line in four states that turn each line on in one and off in another,
and project rows hold it at 300 mV at tt, slow and fast and in every
mismatch sample.

2. The clamp level
------------------

VON is a line diode of two units at the lines' own density, fed with
two line currents, so it sits at the on level. VE lies a resistor drop
below it, and the clamp followers hold each off line at VE. The drop no
longer hangs on a subthreshold replica, and mismatch moves it by the
match of two resistors and a few long mirrors.

3. Line matching
----------------

Each slot's current follows its line level through the transconductor's
drain. The line diode is W = 1 um, L = 0.3 um (10.6 mV one sigma
against 44 mV for a minimum device), and SRC puts the transconductor
drains near 0.28 V at tt. Their gds/ID is 1.06 per volt at 0.25 V and
0.92 per volt at 0.30 V at tt (W = 8 um, L = 0.15 um at 150 uA, swept in
ngspice on 2026-12-21). Drains at 0.32 V widened the phase spread of one
PGA over its codes from 1.74 to 1.95 degrees at fast against the drawn
cell's 2-degree row, because the cascodes above them then had only
0.21 V of drain headroom under the summing node.

Two mismatch samples on the schematic PGA showed what else moved the
gap (``ngspice -b`` on copies of the states deck, seeds 4 and 5 at slow
and tt, 2026-12-21, outside the project):

- an LSB line whose pull-up outran its sink and keeper rested at 0.95 V
  instead of 0.73 V, so the pull-ups and steering references are
  W = 8 um, L = 2 um.
- the current reference of one control block copied VCAS 12 % low, so
  its whole off-line drop shrank with its current. The copy and the
  replica that it copies are long devices on long resistors, and the
  bias bank's mirror (W = 20 um, L = 1.2 um a unit) and input pair
  (W = 24 um, L = 2 um) match within about 1 %.

4. A drop that holds over the corners
-------------------------------------

The drop was 5 uA, mirrored from the fixed reference, through res_high_po,
so it followed the resistors' corner and their temperature coefficient:
353 mV at ff, -40 C and 1.62 V with low resistors and 545 mV at ff, 85 C
and 1.98 V with high ones. At the first crossing 9 of 100 mismatch
samples fell under 300 mV, and at the second the 90-to-0-degree handover
moved the tails by 3.07 %, because an incoming line climbs by the drop.

The drop is now VZ times the ratio of two res_high_po resistors, XRM
against XZR. VZ is the VGS of XZD, an nfet diode near its
zero-temperature-coefficient density (about 11 uA per square at
L = 8 um). XZP sources about 22 uA, XZD takes that less what XZR takes
(13 uA against XZR's 9 uA at tt), XZM copies XZD's current into VY, and
XZY takes the rest, which is XZR's current, and XSK sinks it from VE.
Every current comes from the control's own mirror gate and no node
feeds back, so the drop has no loop and no start-up state. Because XZD
carries more than XZR, VZ moves by only about 2 % when the resistors
move to either corner. The follower replica XFR now takes the current
that an off line's follower takes (about 1 uA), and XSF sinks it again,
so that VE carries XZR's current alone.

At tt and 1.8 V VZ reads 0.806, 0.822 and 0.833 V with low, typical and
high resistors, and the gap 408, 414 and 423 mV. From -40 to 85 C at
typical resistors VZ rises by 15 to 16 mV (2 %) at each of tt, ss and
ff (operating points of the macro with the schematic PGA, ``ngspice -b``
on a copy of the states deck, 2026-12-21).

The table gives the gap between the on lines and the off lines of the
state at 0 degrees, from the operating point of the macro with the
schematic PGA (``ngspice -b`` on a copy of the states deck, 2026-12-21),
for the landed control and for this one.

==============================================  ===========  ===========
Corner                                          Before, mV   After, mV
==============================================  ===========  ===========
tt (tt, 27 C, 1.8 V)                            411          414
slow (ss, -40 C, 1.62 V, R and C high)          425          430
fast (ff, 85 C, 1.98 V, R and C low)            397          417
slow_hot (ss, 85 C, 1.62 V, R and C high)       487          449
fast_cold_low (ff, -40 C, 1.62 V, R and C low)  353          400
fast_hot_low (ff, 85 C, 1.62 V, R and C low)    383          414
slow_low_rc (ss, -40 C, 1.62 V, R and C low)    365          416
fast_high_rc (ff, 85 C, 1.98 V, R and C high)   545          430
==============================================  ===========  ===========

The gap now spans 400 to 449 mV, against 353 to 545 mV. What is left
comes from the process corner of VZ (about 3 %), from the follower
replica's pfet, which has little headroom under VCL at 1.62 V and
-40 C, and from the small offsets between VON and the on lines.

In mismatch the least gap of a sample lies 30 to 35 mV under the
nominal gap on average, because it is the smallest of twelve on lines
less the largest of twelve off lines, and spreads by 10 to 14 mV (one
sigma) about that. Thirty samples gave at least 343 mV at fast_cold_low
and 333 mV at slow_low_rc (``signoff sim benches/crossings.toml states
--samples 30``, 2026-12-21, with lines of 8 uA). On the landed control
with lines of 9 uA, ``make mismatch`` (netlists of commit 7746b05) gave
at least 357, 351 and 363 mV in 30 samples at tt, slow and fast, and
343 mV in 100 samples at ff, -40 C and 1.62 V, where 9 of 100 had
fallen under 300 mV before.

5. Handover at the low-resistor crossings
-----------------------------------------

A flat drop is about 50 mV wider than before at fast_cold_low and
slow_low_rc, and there the 0-to-90-degree handover and its return moved
the tails by 2.95 % and 3.09 %, and by 3.01 % and 3.12 % (switch bench
on the schematic control, 2026-12-21), over the 3 % row. A carrier-period
average of the tail shows two parts. A dip of 2 to 2.7 % lasts about
2 ns, 6 ns after the code edge, while the incoming line climbs from the
clamp and the outgoing one is already sunk. A second dip of about 1.2 %
recovers over 25 ns, the charge that the incoming lines take from the
reservoir on SRC.

- A reservoir of 11.9 pF in place of 9.8 pF (77 um square) and a drop
  2 % narrower brought slow_low_rc to 2.86 % and 2.98 %, which is
  mostly the second part. With the lines of 9 uA below, the larger
  reservoir bought only 0.03 to 0.04 points at fast_cold_low and
  slow_low_rc (2.46 % and 2.55 %, and 2.76 % and 2.82 % with 9.8 pF,
  switch bench with the extracted PGA, 2026-12-21) and 0.2 points at
  fast (2.17 % with 9.8 pF, CI run of commit cf6c693), for 1,029 um2
  of MIM, so the reservoir stays at 9.8 pF.
- Lines of 9 uA in place of 8 uA climb faster and brought
  fast_cold_low to 2.42 % and 2.54 % and slow_low_rc to 2.70 % and
  2.79 %. The control's reference copy carries 56 uA for it, and XRS is
  shortened so that SRC stays where it was.
- A MIM from each steering gate to its line, to kick the incoming line
  up as its sink is released, raised slow_low_rc to 2.92 % with 3.6 fF
  a slot and to 3.59 % with 7.6 fF, because the same capacitor kicks the
  outgoing line down before the incoming one conducts. It was removed.

6. Line current and power
-------------------------

A line and its steering reference take 9 uA a slot. At 6.6 uA the
handover of a word change moved the tails by 2.95 % at fast, at 8 uA by
2.09 %, and at 9 uA the low-resistor crossings stay under 2.8 % (section
5). The active power at tt is 18.53 mW (power bench on the schematic
control, 2026-12-21) against 17.98 mW with 8 uA lines and the old drop.
The lines cost about 0.27 mW of the difference and the drop's reference
0.19 mW.

7. One-slot steers
------------------

An off line is held at the clamp when its sink and keeper take more than
its pull-up. The sink is 3 % larger than the pull-up by design and the
keeper adds 1 uA, an eighth of the line current. In the LSB group a
single pull-up (W = 8 um, L = 2 um) faces a single steering reference of
the same size and a mirror of W = 1 um, L = 2 um, and 300 copies of that
path at each corner (``ngspice -b`` with the kit's mismatch models,
2026-12-21) put the sink's spread against the pull-up at 3.3 % (one
sigma) at slow, where the 3 % and the keeper then covered only 2.6
sigma. The mirrors of the one-slot steers are now W = 2 um, L = 4 um,
four times the area, and cover 4.2 sigma at slow and 5.3 to 7.3 sigma
at the other corners and crossings. The two-slot steers have mirrors of
twice the area (W = 1.41 um, L = 2.83 um) for the same reason.

A states run of 30 mismatch samples at slow with ``--seed 1221``
(samples seeded 12210001 to 12210030, which the project had not run
before) gave an off-line margin of at least 378 mV (mean 399 mV), at
most 1.36 degrees of RMS phase error and 0.23 dB of RMS gain error, on
the netlists of commit 7746b05 with the extracted PGA (``signoff sim
signoff/lowland_vector.toml states --corner slow --samples 30 --seed
1221``, 2026-12-21). No off line of an LSB group rose more than 43 mV
above the median off line of its channel in the four levelled states,
against the 150 mV that the review found.
