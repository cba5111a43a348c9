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
-------------------------------------------------

An off cascode shares its source with the on cascode of its slot, so the
current that it takes follows the gap between the two gates. A sweep of
one cascode (W = 8 um, L = 0.15 um, source at 0.3 V, ngspice on
2026-12-21) gave the fractions below of the on current of 150 uA.

=====================  ======  ======  ======
Gate below the on gate tt      slow    fast
=====================  ======  ======  ======
200 mV                 3.5 %   1.9 %   5.9 %
250 mV                 1.2 %   0.46 %  2.4 %
300 mV                 0.35 %  0.10 %  0.90 %
=====================  ======  ======  ======

An off line must therefore sit at least 300 mV below the lowest on line
to carry under 1 % of its slot's current at every corner. The states
bench prints this gap as offline_margin_mv, from the DC level of every
line in four states that turn each line on in one and off in another,
and project rows hold it at 300 mV at tt, slow and fast and in every
mismatch sample.

2. The clamp level
------------------

VON is a line diode of two units at the lines' own density, so it sits
at the on level. VE lies a resistor drop below it, 5 uA through
res_high_po, and the clamp followers hold each off line at VE. The drop
no longer hangs on a subthreshold replica, and mismatch moves it by the
match of one resistor and two current mirrors. At first the 5 uA was
the difference of a 10 uA sink and the follower replica's 5 uA, whose
mismatch moved the drop by about 30 mV (one sigma); the replica now
takes 1 uA of a 6 uA sink.

3. Line matching
----------------

Each slot's current follows its line level through the transconductor's
drain. The line diode is now W = 1 um, L = 0.3 um (10.6 mV one sigma
against 44 mV), and SRC sits a little higher, so the drains sit near
0.28 V at tt against 0.25 V before. The transconductor's gds/ID is 1.06
per volt at 0.25 V and 0.92 per volt at 0.30 V at tt (W = 8 um,
L = 0.15 um at 150 uA, swept in ngspice on 2026-12-21). Drains at
0.32 V were tried as well. They widened the phase spread of one PGA
over its codes from 1.74 to 1.95 degrees at fast against the drawn
cell's 2-degree row, because the cascodes above them then had only
0.21 V of drain headroom under the summing node.

Two mismatch samples on the schematic PGA showed what else moved the
gap (``ngspice -b`` on copies of the states deck, seeds 4 and 5 at slow
and tt, 2026-12-21, outside the project):

- an LSB line whose pull-up outran its sink and keeper rested at 0.95 V
  instead of 0.73 V. The pull-ups and steering references are now
  W = 6.6 um, L = 2 um, four times the area.
- the current reference of one control block copied VCAS 12 % low, so
  its whole off-line drop shrank with its current. The copy and the
  replica that it copies are now W = 10.8 um, L = 0.6 um.

A sign-off run then failed the margin row at tt in one of its ten
samples (296 mV, CI run of 2026-12-21 on commit 9fc6782). In that sample
VCAS itself carried 12 % less than nominal, because the bias bank's
pfet mirror (L = 0.3 um) and its nfet input pair (L = 0.5 um) spread by
about 5 % (one sigma), and every clamp drop follows the reference
current. The mirror is now W = 20 um, L = 1.2 um a unit and the input
pair W = 24 um, L = 2 um, about 1 % each. The longer devices mirror
with less output conductance, which moved every branch current, so the
bias bank was re-centred (VG replica current, VCMB source resistor).
The tails now sit within 4.08 to 4.18 mA at tt, slow and fast, against
4.05 to 4.85 mA in the landed design (operating points of the
45-degree word on the schematic PGA, ngspice, 2026-12-21).

4. Line current and power
-------------------------

A line and its steering reference take 8 uA a slot instead of 9 uA. At
6.6 uA the handover of a word change moved the tails by 2.95 % at fast
(switch bench, ``signoff sim``, 2026-12-21), too close to the 3 % row,
and 8 uA brought it to 2.09 % (CI run of 2026-12-21 on commit 2b41651).
The active power at tt is 17.98 mW in that run against 19.2 mW before.

The clamp drop costs the release and the handover some of their margin,
because an incoming line climbs from further down. In the same CI run
the release dips 1.93 % at slow and the 90-to-0-degree handover 2.20 %
at slow, against 1.04 % and no row before; the limits are 3 %.

5. Where the drop is too wide
-----------------------------

The drop is a resistor against a current mirrored from the reference, so
it follows the resistors' corner: 353 mV at ff, -40 C and 1.62 V with
low resistors and 545 mV at ff, 85 C and 1.98 V with high ones
(``make crossings``, 2026-12-21). At the latter crossing the 90-to-0
handover moves the tails by 3.07 %, over the 3 % row. The steering RC
was run at four other lengths of its resistor on copies of the macro
with the schematic PGA and the RF off, from 90 to 0 degrees at fast and
at that crossing (``ngspice -b`` outside the project, 2026-12-21). The
raw tail moved as below, and no length was better at both, so 450 um
stays.

=============  ========  ========
Resistor, um   fast      crossing
=============  ========  ========
330            1.74 %    2.66 %
380            1.43 %    2.31 %
450            1.55 %    1.90 %
520            1.78 %    1.73 %
600            2.12 %    2.24 %
=============  ========  ========

The miss stays listed in ``signoff/pending``. A drop that follows
temperature rather than the resistors' corner would close it.
