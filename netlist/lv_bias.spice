* ----------------------------------------------------------------------
* lv_bias.spice  reference mirror and replica bias with power-down
* ----------------------------------------------------------------------
.subckt lv_bias IREF BIAS_EN VG VCAS VCMB VDD VSS

* ---- reference input --------------------------------------------------
* The series switch opens the IREF leg in power-down, so the reference
* current itself stops rather than being steered to VSS. It sits at the
* source, where its gate drive is the full supply. The output side has an
* identical switch, so the mirror stays 1:1 and its branch opens too.
* 50 uA in a long device, so that the copy holds within about 1 %
* (one sigma) in a mismatch sample
XMN0  IREF  IREF  SREF  VSS   sky130_fd_pr__nfet_01v8  W=24   L=2     nf=1
+     ad=6.96 as=6.96 pd=48.58 ps=48.58
XSW   SREF  BIAS_EN VSS VSS   sky130_fd_pr__nfet_01v8  W=4    L=0.15  nf=1
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1  PG    IREF  SOUT  VSS   sky130_fd_pr__nfet_01v8  W=24   L=2     nf=1
+     ad=6.96 as=6.96 pd=48.58 ps=48.58
XSWD  SOUT  BIAS_EN VSS VSS   sky130_fd_pr__nfet_01v8  W=4    L=0.15  nf=1
+     ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- PMOS mirror, 10 uA a unit ----------------------------------------
* 0.5 uA/um at L=1.2 leaves headroom under VCMB at the slow corner and
* holds each ratio within about 1 % (one sigma). At L=0.3 the mirror
* spread by about 5 %, and the control blocks' clamp drop and line
* currents, which follow VCAS, spread with it. XMPG is trimmed to set
* the PGA tails near 4.2 mA at tt.
XMP0  PG    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  W=20   L=1.2   nf=1  m=5  mult=5
+     ad=5.80 as=5.80 pd=40.58 ps=40.58
XMPG  VGH   PG    VDD   VDD   sky130_fd_pr__pfet_01v8  W=18.7 L=1.2   nf=1  m=6  mult=6
+     ad=5.42 as=5.42 pd=37.98 ps=37.98
XMPC  VCAS  PG     VDD   VDD   sky130_fd_pr__pfet_01v8  W=20   L=1.2   nf=1  m=5  mult=5
+     ad=5.80 as=5.80 pd=40.58 ps=40.58
XMPM  VCMB  PG     VDD   VDD   sky130_fd_pr__pfet_01v8  W=20   L=1.2   nf=1  m=10  mult=10
+     ad=5.80 as=5.80 pd=40.58 ps=40.58

* ---- VG, transconductor replica --------------------------------------
* 56 uA in a 1/2.5 replica of a unit. Its drain must sit where the PGA's
* transconductor drains do. A wide device stacked on it, with its gate a
* resistor drop above VG, holds it there within about 40 mV over the
* corners. The stack is self-contained on purpose: a cascode gated from
* VCAS did the same, but its loop through the VCAS branch sent the
* operating point of most mismatch samples through gmin stepping.
XRUP  VGH   VG    VSS   sky130_fd_pr__res_high_po  W=1  L=8
XRC   VG    VGH   RTD   VSS   sky130_fd_pr__nfet_01v8  W=16   L=0.15  nf=2
+     ad=2.32 as=2.32 pd=17.16 ps=17.16
XRT   RTD   VG    VSS   VSS   sky130_fd_pr__nfet_01v8  W=3.2  L=0.15  nf=1
+     ad=0.93 as=0.93 pd=6.98 ps=6.98

* ---- VCAS, cascode replica -------------------------------------------
* The control blocks copy its 50 uA, scaled, as their current reference,
* through a device and source resistor of the same density, both long
* enough to match within 1 %.
XCR   VCAS  VCAS  CRS   VSS   sky130_fd_pr__nfet_01v8  W=10.8 L=0.6   nf=1
+     ad=3.13 as=3.13 pd=22.18 ps=22.18
XRCR  CRS   VSS   VSS   sky130_fd_pr__res_high_po  W=1  L=18.5
* decoupling of a reference that draws no charge at a code change
XCRES VCAS  VSS         sky130_fd_pr__cap_mim_m3_1  W=30  L=30

* ---- VCMB, combiner replica ------------------------------------------
* 100 uA at the combiner's density (10.8 uA/um). The source resistor
* sets the summing nodes about 0.25 V over the transconductor drains
* that the control's SRC sets, for the cascodes' VDS.
XMR   VCMB  VCMB  MRS   VSS   sky130_fd_pr__nfet_01v8  W=9.2  L=0.15  nf=2
+     ad=1.33 as=2.67 pd=9.78 ps=19.56
XRMR  MRS   VSS   VSS   sky130_fd_pr__res_high_po  W=1  L=15
XCMB  VCMB  VSS         sky130_fd_pr__cap_mim_m3_1  W=30  L=30  m=3  mult=3

* ---- power-down -------------------------------------------------------
* With the IREF leg open, a weak always-on pfet holds PG at VDD and cuts
* every mirror, and each bias line falls to VSS through its own 0.5 Mohm.
* Both cost a few uA while on. Switches from an inverted enable did the
* same, but the operating point starts every MOSFET at its threshold,
* so the off switches began conducting, pulled the replicas far off
* their solution, and most mismatch samples went through gmin stepping.
* ngspice then took about ten times the iterations for each one.
XPDP  PG    VSS   VDD   VDD   sky130_fd_pr__pfet_01v8  W=0.42 L=20    nf=1
+     ad=0.12 as=0.12 pd=1.42 ps=1.42
XRPG  VG    VSS   VSS   sky130_fd_pr__res_high_po  W=0.35  L=490
XRPC  VCAS  VSS   VSS   sky130_fd_pr__res_high_po  W=0.35  L=490
XRPM  VCMB  VSS   VSS   sky130_fd_pr__res_high_po  W=0.35  L=490

* wiring estimate
CWVG  VG    VSS   30f
CWPG  PG    VSS   20f
.ends lv_bias
