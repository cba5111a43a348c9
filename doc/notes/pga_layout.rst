Drawn PGA cell
==============

The cell ``lv_pga`` is written by ``layout/lv_pga.py`` (``make gds``) and
measures 52.17 um by 62.41 um. Every device is drawn by the script itself
with fingers of W = 4 um at L = 0.15 um. The picture in
``doc/lv_pga_layout.png`` is made by ``make layout-png``.

1. Unit slot
------------

A slot is two strips of eight fingers. The transconductor strip holds A
and B interdigitated (A B A B) with the four dummy cascodes beside them,
and ends on VSSI at both sides, where an end dummy has gate and outer
region on VSSI. The cascode strip above it holds the four full cascodes,
with the LP and LN fingers alternating, so that every cascode sits over
its own transconductor drain. The DA and DB regions of both strips line
up, and one met1 column joins them. The cascode strip ends on an output,
so its end dummies sit on separate diffusion with every terminal on VSS.

Odd columns are mirrored, which puts A and B on a common centroid in
every group but the LSB. Odd rows exchange OUTP and OUTN along the strips,
so that both outputs see the same diffusion and neighbours in those
groups.

2. Array and wiring
-------------------

Row 0 is at the top and column 0 at the left, and the groups sit at the
positions of the architecture's table. Rows 1 and 3 are mirrored in y, so
that each GP/GN channel serves two rows and each P/N channel two rows.
A ring of dummy fingers on VSS and a p+ tap ring enclose the array, and
tap columns run between the slot columns. VSSI reaches source diffusion
and end dummies only.

The table below lists where each net runs.

=========== ===== ==========================================================
net         layer route
=========== ===== ==========================================================
GP, GN      met2  one pair in each of the two channels, joined by two met4
                  spines at the right; pins at the middle of the spines
P, N, D     met3  P and N above the cascode strips, D between the strips,
                  joined by twelve met4 spines at the left; pins at the top
OUTP, OUTN  met2  one pair over each strip, joined by two met4 spines of
                  equal length that reach the top edge
VSSI        met2  one track over each transconductor strip, met4 spines on
                  both sides of the output pair, pin at the bottom edge
VSS         met1  tap ring and tap columns, pin at the lower left
=========== ===== ==========================================================

The gate lines cross no GP, GN, OUTP or OUTN wire. The D lines do pass
over the DA and DB columns between the strips.

3. Extracted capacitance
------------------------

The table below gives the wiring capacitance of each port in
``build/extracted/lv_pga.spice`` from ``signoff extract
signoff/lv_pga.toml lv_pga`` (capacitance only, no corner, 2026-12-20).
The total includes coupling to every other net, and most of the output
total is coupling to the slots' own DA and DB columns.

======= ========== =========== ==========
net     to VSS, fF to VSSI, fF total, fF
======= ========== =========== ==========
GP      7.92       5.45        24.13
GN      6.76       6.68        24.05
OUTP    18.10      13.63       144.76
OUTN    17.46      13.07       144.10
P3      8.74       0.05        36.67
P2      3.26       0.00        34.05
P1      1.40       0.00        15.14
P0      1.18       0.00        8.82
N3      8.29       0.00        44.24
N2      5.36       0.00        34.41
N1      2.34       0.00        14.58
N0      2.87       0.00        8.42
D3      8.38       1.60        39.56
D2      4.65       0.46        36.04
D1      3.61       0.21        18.23
D0      2.18       0.14        9.07
======= ========== =========== ==========

GP and GN carry 7.63 fF to one another, which both totals include. The
D line and dummy gate wiring of the LSB slot couple 0.26 fF to its DA and
0.27 fF to its DB.
