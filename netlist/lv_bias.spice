* ----------------------------------------------------------------------
* lv_bias.spice  reference mirror and replica bias with power-down
* ----------------------------------------------------------------------
.subckt lv_bias IREF BIAS_EN VG VCAS VCMB VDD VSS

* ---- enable -----------------------------------------------------------
XENP  ENB   BIAS_EN VDD  VDD  sky130_fd_pr__pfet_01v8  W=1    L=0.15  nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN  ENB   BIAS_EN VSS  VSS  sky130_fd_pr__nfet_01v8  W=0.5  L=0.15  nf=1
+     ad=0.15 as=0.15 pd=1.58 ps=1.58

* ---- reference input --------------------------------------------------
* The series switch opens the IREF leg in power-down, so the reference
* current itself stops rather than being steered to VSS. It sits at the
* source, where its gate drive is the full supply. The output side has an
* identical switch, so the mirror stays 1:1 and its branch opens too.
* 50 uA at gm/ID 10, L=0.5: 8.9 uA/um
XMN0  IREF  IREF  SREF  VSS   sky130_fd_pr__nfet_01v8  W=6    L=0.5   nf=1
+     ad=1.74 as=1.74 pd=12.58 ps=12.58
XSW   SREF  BIAS_EN VSS VSS   sky130_fd_pr__nfet_01v8  W=4    L=0.15  nf=1
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1  PG    IREF  SOUT  VSS   sky130_fd_pr__nfet_01v8  W=6    L=0.5   nf=1
+     ad=1.74 as=1.74 pd=12.58 ps=12.58
XSWD  SOUT  BIAS_EN VSS VSS   sky130_fd_pr__nfet_01v8  W=4    L=0.15  nf=1
+     ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- PMOS mirror, 10 uA a unit ----------------------------------------
* gm/ID 12 at L=0.3: 2.1 uA/um, so W=5 a unit, for headroom under VCMB
* at the slow corner
XMP0  PG    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  W=5    L=0.3   nf=1  m=5
+     ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPG  VG    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  W=5    L=0.3   nf=1  m=6
+     ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPC  VCAS  PG     VDD   VDD   sky130_fd_pr__pfet_01v8  W=5    L=0.3   nf=1  m=5
+     ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPM  VCMB  PG     VDD   VDD   sky130_fd_pr__pfet_01v8  W=5    L=0.3   nf=1  m=10
+     ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- VG, transconductor replica --------------------------------------
* 60 uA in a 1/2.5 replica of a unit, cascoded from VCAS so that its
* drain sits where the PGA's transconductor drains do
XRC   VG    VCAS  RTD   VSS   sky130_fd_pr__nfet_01v8  W=3.2  L=0.15  nf=1
+     ad=0.93 as=0.93 pd=6.98 ps=6.98
XRT   RTD   VG    VSS   VSS   sky130_fd_pr__nfet_01v8  W=3.2  L=0.15  nf=1
+     ad=0.93 as=0.93 pd=6.98 ps=6.98

* ---- VCAS, cascode replica -------------------------------------------
* Biases only the replica's cascode now that the gate lines are driven
* by the control blocks. 50 uA at the PGA cascodes' density
* (18.75 uA/um); the source resistor puts the replica drain where the
* control blocks put the transconductor drains.
XCR   VCAS  VCAS  CRS   VSS   sky130_fd_pr__nfet_01v8  W=2.7  L=0.15  nf=1
+     ad=0.78 as=0.78 pd=6.98 ps=6.98
XRCR  CRS   VSS   VSS   sky130_fd_pr__res_high_po  W=1  L=18.5
* decoupling of a reference that draws no charge at a code change
XCRES VCAS  VSS         sky130_fd_pr__cap_mim_m3_1  W=30  L=30

* ---- VCMB, combiner replica ------------------------------------------
* 100 uA at the combiner's density (10.8 uA/um). The 5 kohm source
* resistor sets the summing nodes near 0.5 V, about 0.25 V over the
* transconductor drains that the control's SRC sets, for the cascodes'
* VDS.
XMR   VCMB  VCMB  MRS   VSS   sky130_fd_pr__nfet_01v8  W=9.2  L=0.15  nf=2
+     ad=1.33 as=2.67 pd=9.78 ps=19.56
XRMR  MRS   VSS   VSS   sky130_fd_pr__res_high_po  W=1  L=16
XCMB  VCMB  VSS         sky130_fd_pr__cap_mim_m3_1  W=30  L=30  m=3

* ---- power-down clamps ------------------------------------------------
XPDP  PG    BIAS_EN VDD VDD   sky130_fd_pr__pfet_01v8  W=1    L=0.15  nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDG  VG    ENB   VSS   VSS   sky130_fd_pr__nfet_01v8  W=2    L=0.15  nf=1
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDC  VCAS  ENB   VSS   VSS   sky130_fd_pr__nfet_01v8  W=2    L=0.15  nf=1
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDM  VCMB  ENB   VSS   VSS   sky130_fd_pr__nfet_01v8  W=2    L=0.15  nf=1
+     ad=0.58 as=0.58 pd=4.58 ps=4.58

* wiring estimate
CWVG  VG    VSS   30f
CWPG  PG    VSS   20f
.ends lv_bias
