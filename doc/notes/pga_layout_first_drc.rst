First DRC run of the drawn PGA
==============================

The first GDS of ``lv_pga`` matched the schematic but failed DRC in
``signoff run signoff/lv_pga.toml --only drc,lvs`` (no corner, 2026-12-20).
KLayout found 74 errors and Magic 614, in four groups.

- The tap columns stopped at the edge of the tap rows, so their met1
  ended 0.065 um short of the met1 of the rows (m1.2). The columns now run
  through the rows, with their contacts kept clear of the rows'.
- The via stacks on the met4 spines had a separate met3 pad for each cut.
  The pads of the three VSSI cuts were 0.02 um apart and the single pads
  had 0.14 um2 (m3.2, m3.6). Each stack now has one met3 pad of at least
  0.25 um2, and the pads at the gate spines keep the width of the line.
- Adjacent gate lines on met3 came within 0.26 um of each other at the
  via3 pads (m3.2). The pads now have the height of the line.
- The poly contacts that tie the dummy rows lay 0.195 um from the tap
  rows, under the 0.235 um that Magic requires from p+ diffusion (licon.9
  with psdm.5a). The tap rows moved 0.1 um further out.

The same command then passed both decks with no error.
