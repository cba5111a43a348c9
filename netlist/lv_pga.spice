* ----------------------------------------------------------------------
* lv_pga.spice  4-bit sign-magnitude PGA with dummy cascodes
* ----------------------------------------------------------------------

* ---- unit slot --------------------------------------------------------
* One slot is two transconductors and eight cascodes. The half-width
* dummies on LD carry an idle slot's current to both outputs, so every
* transconductor conducts and every output sees the same devices in
* every code.
*
* Junction areas and perimeters are those of the drawn cell, where a
* region shared by two fingers counts half to each. Rows of the layout
* alternate which output ends a cascode strip, so the full cascodes
* carry the mean drain of 1.74 and 1.16 um2.
.subckt lv_pga_unit GP GN OUTP OUTN VSSI LP LN LD VSS

* transconductors
* gm/ID 12 at 18 uA/um (nfet L=0.15, tt): 150 uA in W=8, gm 1.8 mS,
* fT 46 GHz, Cgg 0.74 fF/um
XMA   DA    GP    VSSI  VSS  sky130_fd_pr__nfet_01v8  W=8   L=0.15  nf=2
+     ad=1.16 as=1.16 pd=8.58  ps=8.58
XMB   DB    GN    VSSI  VSS  sky130_fd_pr__nfet_01v8  W=8   L=0.15  nf=2
+     ad=1.16 as=1.16 pd=8.58  ps=8.58

* full-width cascodes
* same current density as the transconductor, gm/gds 21 at L=0.15
XCAP  OUTP  LP    DA    VSS  sky130_fd_pr__nfet_01v8  W=8   L=0.15  nf=2
+     ad=1.45 as=1.16 pd=10.725 ps=8.58
XCAN  OUTN  LN    DA    VSS  sky130_fd_pr__nfet_01v8  W=8   L=0.15  nf=2
+     ad=1.45 as=1.16 pd=10.725 ps=8.58
XCBN  OUTN  LP    DB    VSS  sky130_fd_pr__nfet_01v8  W=8   L=0.15  nf=2
+     ad=1.45 as=1.16 pd=10.725 ps=8.58
XCBP  OUTP  LN    DB    VSS  sky130_fd_pr__nfet_01v8  W=8   L=0.15  nf=2
+     ad=1.45 as=1.16 pd=10.725 ps=8.58

* half-width dummy cascodes
XDAP  OUTP  LD    DA    VSS  sky130_fd_pr__nfet_01v8  W=4   L=0.15  nf=1
+     ad=0.58 as=0.58 pd=4.29  ps=4.29
XDAN  OUTN  LD    DA    VSS  sky130_fd_pr__nfet_01v8  W=4   L=0.15  nf=1
+     ad=0.58 as=0.58 pd=4.29  ps=4.29
XDBP  OUTP  LD    DB    VSS  sky130_fd_pr__nfet_01v8  W=4   L=0.15  nf=1
+     ad=0.58 as=0.58 pd=4.29  ps=4.29
XDBN  OUTN  LD    DB    VSS  sky130_fd_pr__nfet_01v8  W=4   L=0.15  nf=1
+     ad=0.58 as=0.58 pd=4.29  ps=4.29
.ends lv_pga_unit

* ---- PGA --------------------------------------------------------------
* Slots are grouped 1, 2, 4 and 8 by magnitude bit. Each slot is its own
* instance so that every device gets its own mismatch draw.
.subckt lv_pga GP GN OUTP OUTN VSSI P3 P2 P1 P0 N3 N2 N1 N0 D3 D2 D1 D0 VSS

* group 0
XU0   GP GN OUTP OUTN VSSI P0 N0 D0 VSS  lv_pga_unit

* group 1
XU1   GP GN OUTP OUTN VSSI P1 N1 D1 VSS  lv_pga_unit
XU2   GP GN OUTP OUTN VSSI P1 N1 D1 VSS  lv_pga_unit

* group 2
XU3   GP GN OUTP OUTN VSSI P2 N2 D2 VSS  lv_pga_unit
XU4   GP GN OUTP OUTN VSSI P2 N2 D2 VSS  lv_pga_unit
XU5   GP GN OUTP OUTN VSSI P2 N2 D2 VSS  lv_pga_unit
XU6   GP GN OUTP OUTN VSSI P2 N2 D2 VSS  lv_pga_unit

* group 3
XU7   GP GN OUTP OUTN VSSI P3 N3 D3 VSS  lv_pga_unit
XU8   GP GN OUTP OUTN VSSI P3 N3 D3 VSS  lv_pga_unit
XU9   GP GN OUTP OUTN VSSI P3 N3 D3 VSS  lv_pga_unit
XU10  GP GN OUTP OUTN VSSI P3 N3 D3 VSS  lv_pga_unit
XU11  GP GN OUTP OUTN VSSI P3 N3 D3 VSS  lv_pga_unit
XU12  GP GN OUTP OUTN VSSI P3 N3 D3 VSS  lv_pga_unit
XU13  GP GN OUTP OUTN VSSI P3 N3 D3 VSS  lv_pga_unit
XU14  GP GN OUTP OUTN VSSI P3 N3 D3 VSS  lv_pga_unit
.ends lv_pga
