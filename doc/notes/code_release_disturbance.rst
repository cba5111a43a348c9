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

4. Still open
-------------

The release remains outside the band at fast, fast_cold_low, fast_hot_low
and fast_high_rc. Until it is mended the project rows release_peak and
wakeup_longest_wait fail at the fast corner, and release_dip fails at
fast_cold_low in a crossings run. A handover
that meets section 1 has to lower the outgoing line as the incoming
cascode takes current, so that the sum of the two cascode currents at a
fixed drain voltage stays constant, and the charge of the rising lines has
to come mostly from VDD or from a VCAS node that recovers within a few
nanoseconds while still charging in time at wake-up.
