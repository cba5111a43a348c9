One steering RC per group
=========================

Each steering gate of ``lv_pga_ctl`` was driven through its own RC in
every slot, a res_high_po of 450 um against a 2 um by 2 um MIM, copied
with m. A control block held about 27 mm of that resistor. The drive now
has one resistor per group, 450 um divided by the group's slot count,
against the group's MIMs.

The first cut kept the 2 um by 2 um MIM of each slot and was not the
same circuit. The kit's res_high_po model puts the poly's own
capacitance to the substrate, 0.106 fF/um2, half at each end, so a
450 um resistor adds 8.4 fF to its gate end, as much as the MIM. A
resistor of 56 um for the eight-slot group adds 1.1 fF for the whole
group. The gates of the larger groups therefore moved about 1.7 times
faster than before, and the 0-to-90-degree handover moved the tails by
3.93 % and 4.02 % at fast_cold_low, against 2.04 % and 2.12 % the day
before (switch bench, ``signoff sim`` on the schematic control,
2026-12-21).

The MIM of each slot now makes up the capacitance that its share of the
shorter resistor no longer brings: 2.00, 2.63, 2.77 and 2.80 um square
for the groups of 1, 2, 4 and 8 slots, which gives every group the
one-slot gate capacitance of 17.6 fF a slot within 0.5 %. With it the
handovers at fast_cold_low came back to 2.95 % and 3.09 % on the same
control, whose wider clamp drop there accounts for the rest (the design
note "Off-line margin, line matching and line current of the control").

The same cut also left the group's MIM copies without mult, so ngspice
gave all of a group's unit capacitors one mismatch draw of a single
unit. They carry mult again, as every copy made with m in the block
does; the nominal figures do not move, because the draw scales only the
mismatch.

A control block now holds 3.4 mm of steering resistor and 1.4 mm of
keeper delays, and its MIM grows by 205 um2 (counted from the netlist).
