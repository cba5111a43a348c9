Tail current disturbed by the code release
==========================================

In the first ``signoff sim`` run of the wakeup bench at the slow corner
the tail current dipped 27 % when the codes were released. The D lines fell as fast as their nfets
could pull them, while the P lines rose slowly through the weak pull-up
from VCAS at 1.62 V and -40 C. For several nanoseconds no cascode of a slot
conducted, and the transconductor drains collapsed.

Each line driver's pull-down now sits in series with two nfets gated by the
other two lines of its slot, so a line can only fall once another line is
up. In the same bench the interlock alone left a rise of 3.1 %, because
the gate overlap of a wide pull-up coupled its input edge into the line
that was turning off. The
pull-up was reduced to W = 3 um and its predriver runs from VCAS, so its
input swings no further than needed. In the wakeup bench at the slow corner
of the sign-off run of 2026-12-20 the disturbance is within +2.2 % and
-1.9 %, inside the 3 % band, with WAIT at 24 and at 63.

1. Release outside the band at the fast corners
-----------------------------------------------

The wakeup bench now prints the highest and lowest raw tail current after
the code release, relative to the final value of each run. The table
below gives them for the netlists as landed, from
``signoff sim signoff/lowland_vector.toml wakeup --corner C --samples 0``
(tt, slow, fast) and
``signoff sim benches/crossings.toml wakeup --corner C --samples 0``
(the other five), all run on 2026-12-20. Peak and dip are the worse of the
two PGAs, in percent of the final tail current.

============== ============ ============ ========== ==========
Corner         Peak / dip   Peak / dip   Settle     Settle
               WAIT = 24    WAIT = 63    WAIT = 24  WAIT = 63
============== ============ ============ ========== ==========
tt             +2.84 / 2.10 +2.87 / 2.10 296 ns     296 ns
slow           +2.06 / 1.95 +2.11 / 1.91 367 ns     367 ns
fast           +3.60 / 2.59 +3.60 / 2.59 526 ns     1306 ns
fast_cold_low  +3.04 / 3.81 +3.04 / 3.81 538 ns     1318 ns
slow_hot       +2.62 / 1.54 +2.66 / 1.51 353 ns     353 ns
fast_hot_low   +4.08 / 2.83 +4.06 / 2.82 527 ns     1307 ns
slow_low_rc    +1.91 / 2.85 +1.91 / 2.85 285 ns     285 ns
fast_high_rc   +3.48 / 2.21 +3.49 / 2.20 526 ns     1306 ns
============== ============ ============ ========== ==========

Wherever the release leaves the 3 % band, the settling time with WAIT = 63
is the release itself, after the specification's 1 us. READY still follows
the settled tails at every corner (67 ns at fast_cold_low is the least).

The rise comes from the make-before-break overlap. While the incoming line
and the D line are both at VCAS, a released transconductor drives twice
its cascode width and its drain rises by about 50 mV. The dip comes from
the charge that the rising lines draw from the VCAS reservoir. A shift of
10 mV at the transconductor drains moves the tail current by about 1.6 %
at fast, and by more at fast_cold_low, where the drains sit at 0.14 V
(``ngspice -b`` on a copy of the wakeup deck that also saves the drain of
one slot, fast and fast_cold_low, 2026-12-20, outside the project). A
release inside 1.5 % therefore needs the drains held within about 7 mV
through the whole handover.

2. Line drivers not scaled with their group
-------------------------------------------

Each magnitude bit calls its three line drivers with ``m={slots}``. The
ngspice on this machine does not apply an ``m`` given on a subcircuit call
whose devices are the kit's own subcircuits, so every group gets a
one-slot driver. With 20 fF per slot on every line, P of the 8-slot group
reached 0.9 V 2.9 ns after the code edge and P of the 1-slot group 0.5 ns
after it (``ngspice -b`` on a test deck of ``lv_pga_ctl`` alone, tt,
2026-12-20, outside the project). An ``m`` on each device line is applied.
The fix is not in the netlist yet, because with correctly scaled drivers
the D line of the 8-slot group falls about eight times faster and the
release changes at every corner. It belongs with the mend of section 1.

3. Attempts not kept
--------------------

Two versions of the line driver and the VCAS network were run on the full
bench and then withdrawn, so the netlists are as landed. Both scaled every
driver device by its group and replaced the interlocked pull-down by a
differential pair that compares the other lines of the group with VCAS,
with a precharge of each rising line from VDD through an nfet follower
gated by VCAS.

The table below gives their runs of 2026-12-20, with the same commands as
above.

================================= ============= ============ ============
Version                           Corner        Peak / dip   Settle
                                                WAIT = 63    WAIT = 24
================================= ============= ============ ============
81 pF reservoir, 200 uA replica   slow          +2.25 / 2.20 842 ns
81 pF reservoir, 200 uA replica   fast_cold_low +4.39 / 4.48 599 ns
54 pF reservoir, 400 uA replica   slow          +2.07 / 2.47 328 ns
54 pF reservoir, 400 uA replica   fast_cold_low +4.24 / 4.87 529 ns
================================= ============= ============ ============

The 81 pF reservoir charged too slowly through the 200 uA replica, so at
slow READY rose 236 ns before the tails had settled with WAIT = 24. Twice
the replica current with a 54 pF reservoir brought the wake-up back to
328 ns, but the release at fast_cold_low grew worse than as landed. A
differential pair fires on the line levels only, so the line that turns off
still falls at a rate of its own, and the overlap and the gap that remain
move the drains by tens of millivolts.

4. Second attempt: gate lines as steered currents
--------------------------------------------------

Each gate line became a diode-connected nfet at the cascodes' own density
(18.75 uA/um), fed by a 9 uA pull-up a slot, and a line was turned off by
steering a sink of the same current onto it. The two sinks of a
handover always add up to one line current, so the incoming and the
outgoing line together carry one slot's cascode current at every instant:
no overlap and no gap. VCAS became a reference only, and the reservoir
went. The short release run below is ``ngspice -b`` on a scratch deck
outside the project: the whole macro with the schematic PGA, the
45-degree word released at 20 ns with the bias on, 150 ns, figures
relative to the mean of the last 20 ns; it ran on 2026-12-21.

============== ============ ============
Corner         As landed    Steered
               Peak / dip   Peak / dip
============== ============ ============
tt             +2.54 / 2.45 +0.12 / 0.41
slow           +2.29 / 2.25 +0.16 / 0.14
fast           +3.50 / 2.76 +0.16 / 0.60
fast_cold_low  +2.97 / 4.05 +0.68 / 0.07
fast_hot_low   +4.04 / 3.03 +0.20 / 0.63
============== ============ ============

On the full wakeup bench at fast with the extracted PGA
(``signoff sim signoff/lowland_vector.toml wakeup --corner fast``,
2026-12-21) the release stayed within +0.01 % and -0.94 %, and the tails
settled 258 ns after EN with both WAIT values. The attempt was withdrawn
all the same. An off line kept 2 to 6 % of its current by design, so that
it stayed at the edge of conduction, and in weak inversion its cascodes'
gm is about three times their share of the current. The leaking N and D
cascodes cost 1.8 dB of mean gain at tt (-2.79 dB against -0.97 dB) and
2.3 dB at slow. The leak is the difference of two mismatched currents, so
the mismatch row at tt gave 3.0 to 11.2 degrees RMS phase error over its
10 samples, against the 6 degree limit
(``signoff sim signoff/lowland_vector.toml states --corner tt``,
2026-12-21).

Two cheap mends of the same circuit were run and dropped. A sink
10 % wider than the pull-up still left the off lines at
0.86 V at tt, near conduction, and gave -1.49 dB at tt, with a 2.4 %
dip at fast. A bias with the transconductor drains 110 to 200 mV
higher, on the
landed drivers (source resistors of the VCAS and VCMB replicas at
L = 6.7 and 20.4 um), cut the peak at fast from 3.50 to 2.18 % but left
the dip at 3.0 to 3.9 %: the transconductors, at L = 0.15, keep a gds/ID
of 1.1 to 1.8 per volt even out of triode, and the pfet mirror under
VCMB runs out of headroom at slow_hot.

5. Third attempt: clamped and kept lines
----------------------------------------

The steered lines stay, with three changes.

- The sinks are 3 % wider than the pull-ups, so a sunk line always falls
  rather than keeping part of its current.
- A clamp follower on each line stops the fall at a level where the
  line's cascodes carry about 0.07 % of a slot's current: one line diode
  at 1/1500 of its on density (VE), plus a follower VGS (VCL). An
  incoming line starts from there, so it needs little charge before it
  conducts.
- A keeper sinks 1 uA a slot from each line that is to be off. It engages
  about 20 ns after the handover and lets go at once. At a ninth
  of the line current it is about three times the spread that mismatch
  gives a pull-up against its sink, by hand, so an off line does not keep
  conducting, and the clamp follower holds it at the clamp level.

The clamp level trades gain against the dip. The states bench at tt
(``signoff sim signoff/lowland_vector.toml states --corner tt --samples
0``, 2026-12-21) gave a mean gain of -1.73 dB with the clamp at 1.1 % of
the on density, -1.36 dB at 0.28 %, -1.13 dB at 0.07 % and -1.02 dB at
0.03 %, against -0.97 dB as landed, while in the short release run the
dip at fast rose from 0.48 to 0.88 % and reached 1.26 % at slow. A 6 %
sink margin instead of 3 % widened the gap of every handover and raised
the dip of the short run to 2.3 % at fast_hot_low. A keeper at six times
the density of the clamp follower left the held lines 165 mV under the
clamp level and raised the dip to 2.8 %, so the follower was widened to
W = 2, where both run at the same density.

Two faults then showed on the full wakeup bench with the extracted PGA,
which the short run, with its bias settled from the start, could not
show.

- The clamp level was fed 0.25 uA, so VCL and VE were still rising when
  the codes were released with WAIT = 24, and the release dipped 8.0 to
  8.2 % at tt, slow and fast (sign-off run of 2026-12-21, first of two).
  They now take 5 uA, with the edge diode and the follower scaled to keep
  their densities.
- VO, the level that turns a steering side off, sat on 0.8 pF fed by about
  1 uA through 230 kohm, a time constant near 180 ns. Every steering gate
  that rose at the release drew its charge from VO, so VO sagged, the off
  sides of all steers leaked, and the tails dipped 2.3 to 2.8 % at fast
  and recovered over hundreds of nanoseconds (``signoff sim
  signoff/lowland_vector.toml wakeup --corner fast``, 2026-12-21). VO now
  takes about 8 uA in a diode four times wider, with a 57 kohm load, for a
  time constant of about 5 ns by hand. The steering RC keeps its time
  constant with a 2 um by 2 um capacitor and a longer resistor, so a gate
  draws a third of the charge. A steering RC twice as slow again lowered
  the dip at slow from 1.9 to 1.4 % before this mend; four times as slow
  raised it to 2.0 %.

The table below gives the release of the version kept, with both WAIT
values, from ``signoff run signoff/lowland_vector.toml`` (tt, slow,
fast) and
``make crossings`` (the other five), both run on 2026-12-21 with the
extracted PGA. Peak and dip are the worse of the two PGAs, in percent of
the final tail current; a peak under 0.01 % is written 0.00.

============== ============ ============ ========== ==========
Corner         Peak / dip   Peak / dip   Settle     Settle
               WAIT = 24    WAIT = 63    WAIT = 24  WAIT = 63
============== ============ ============ ========== ==========
tt             +0.02 / 0.96 +0.02 / 0.99 308 ns     308 ns
slow           +0.00 / 1.04 +0.00 / 0.95 377 ns     377 ns
fast           +0.00 / 1.27 +0.00 / 1.33 257 ns     257 ns
fast_cold_low  +0.27 / 1.15 +0.27 / 1.14 278 ns     278 ns
slow_hot       +0.00 / 1.01 +0.00 / 0.94 370 ns     370 ns
fast_hot_low   +0.00 / 1.64 +0.00 / 1.63 278 ns     278 ns
slow_low_rc    +0.04 / 1.21 +0.04 / 1.21 291 ns     291 ns
fast_high_rc   +0.00 / 1.22 +0.00 / 1.21 337 ns     337 ns
============== ============ ============ ========== ==========

The release stays inside 1.7 % everywhere and inside 1.5 % at tt, slow
and fast, the tails settle long before the codes are released with
WAIT = 63, and READY follows the settled tails by at least 228 ns. The
wake-up itself is 9 ns slower at slow than as landed (377 against
368 ns).

What it costs, from the same runs: the control draws about 2.4 mW more
(19.2 mW at tt against 16.8 mW), the power-down current at fast rose from
1.57 to 4.51 uA, and the function and compression benches take
1.7 times the CPU time (timed on their own, 2026-12-21, in the README).
Each line's on level now depends on its own pull-up and diode, so the
mismatch row at tt reads 2.74 degrees in its worst sample, and
``make mismatch`` (30 samples, 2026-12-21) gives a worst sample of 4.62,
3.92 and 5.00 degrees at tt, slow and fast, against 1.04, 1.44 and 1.22
as landed; the limit is 6.

6. Still open
-------------

Nothing of the release is open, and neither is section 2: every device of
the new control carries its group's ``m`` on its own line. A phase change
while READY is high is judged by no row and was not run on the wakeup
bench; its incoming lines start from the same clamp level as at the
release.

The mismatch cost is open. A line diode sixteen times larger in area
(W = 2, L = 0.6) moved the median sample of a 10-sample run at tt from
1.7 to 1.3 degrees but not the worst (2.74 against 2.97 degrees), and it
lowered the transconductor drains by about 60 mV at tt, so it was not kept
(``signoff sim signoff/lowland_vector.toml states --corner tt``, an
earlier clamp level, 2026-12-21). The cause of the worst samples is not
found yet.

7. Revision of the control
--------------------------

The steered lines stay. The clamp level, the line matching, the line
current and the power-down leakage were revised later, and the release
with both WAIT values stays within 1.93 % at tt, slow and fast (CI run
of 2026-12-21 on commit 2b41651). The design notes "Off-line margin,
line matching and line current of the control" and "Power-down current
of the control blocks" give the changes, and the mismatch cost that
section 6 left open is closed there.
