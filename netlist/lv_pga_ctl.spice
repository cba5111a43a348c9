* ----------------------------------------------------------------------
* lv_pga_ctl.spice  sign-magnitude decode and cascode gate drivers
* ----------------------------------------------------------------------

* ---- line driver, one slot --------------------------------------------
* A line may only fall once another line of its group is up, so the lines
* make before they break and a transconductor drain never follows a
* falling line down. The strong pull-up from VCAS sets how fast a line
* turns on; the interlocked pull-down sets the overlap. The long keeper
* holds a line low when no other line is up (bias off). The pull-up's
* gate overlap couples its input edge into a line that is turning off,
* which lifts that line's cascode sources, so the pull-up is kept small
* and its input swings to VCAS only.
.subckt lv_pga_ctl_driver IN LINE OTHER1 OTHER2 VCAS VDD VSS
* a line carries two full cascode gates of its slot, 12 fF at Cgg 0.74 fF/um
XMP   LINE  IN     VCAS  VCAS  sky130_fd_pr__pfet_01v8  W=3    L=0.15  nf=1
+     ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN   LINE  IN     STACK VSS   sky130_fd_pr__nfet_01v8  W=0.42 L=0.5   nf=1
+     ad=0.12 as=0.12 pd=1.42 ps=1.42
XML1  STACK OTHER1 VSS   VSS   sky130_fd_pr__nfet_01v8  W=0.42 L=0.5   nf=1
+     ad=0.12 as=0.12 pd=1.42 ps=1.42
XML2  STACK OTHER2 VSS   VSS   sky130_fd_pr__nfet_01v8  W=0.42 L=0.5   nf=1
+     ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK   STACK VDD    VSS   VSS   sky130_fd_pr__nfet_01v8  W=0.42 L=4     nf=1
+     ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends lv_pga_ctl_driver

* ---- gates at VDD -----------------------------------------------------
.subckt lv_pga_ctl_nand A B Y VDD VSS
XMPA  Y     A     VDD   VDD   sky130_fd_pr__pfet_01v8  W=1    L=0.15  nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB  Y     B     VDD   VDD   sky130_fd_pr__pfet_01v8  W=1    L=0.15  nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA  Y     A     MID   VSS   sky130_fd_pr__nfet_01v8  W=1    L=0.15  nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB  MID   B     VSS   VSS   sky130_fd_pr__nfet_01v8  W=1    L=0.15  nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lv_pga_ctl_nand

.subckt lv_pga_ctl_inv A Y VDD VSS
XMP   Y     A     VDD   VDD   sky130_fd_pr__pfet_01v8  W=1    L=0.15  nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN   Y     A     VSS   VSS   sky130_fd_pr__nfet_01v8  W=0.5  L=0.15  nf=1
+     ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends lv_pga_ctl_inv

* ---- one magnitude bit ------------------------------------------------
* P = M and not S, N = M and S, D = not M. The gates that drive the line
* drivers run from VCAS.
.subckt lv_pga_ctl_bit M S SB P N D VCAS VDD VSS slots=1
XNP   M     SB    PB    VCAS VSS  lv_pga_ctl_nand
XNN   M     S     NB    VCAS VSS  lv_pga_ctl_nand
XI1   M     MB    VDD   VSS       lv_pga_ctl_inv
XI2   MB    DB    VCAS  VSS       lv_pga_ctl_inv
XDP   PB    P  N  D  VCAS VDD VSS  lv_pga_ctl_driver  m={slots}
XDN   NB    N  P  D  VCAS VDD VSS  lv_pga_ctl_driver  m={slots}
XDD   DB    D  P  N  VCAS VDD VSS  lv_pga_ctl_driver  m={slots}
* wiring estimate
CWPB  PB    VSS   2f
CWNB  NB    VSS   2f
CWDB  DB    VSS   2f
.ends lv_pga_ctl_bit

* ---- decoder ----------------------------------------------------------
.subckt lv_pga_ctl S M3 M2 M1 M0 P3 P2 P1 P0 N3 N2 N1 N0 D3 D2 D1 D0
+ VCAS VDD VSS
XIS   S     SB    VDD   VSS  lv_pga_ctl_inv
XB0   M0 S SB P0 N0 D0 VCAS VDD VSS  lv_pga_ctl_bit  slots=1
XB1   M1 S SB P1 N1 D1 VCAS VDD VSS  lv_pga_ctl_bit  slots=2
XB2   M2 S SB P2 N2 D2 VCAS VDD VSS  lv_pga_ctl_bit  slots=4
XB3   M3 S SB P3 N3 D3 VCAS VDD VSS  lv_pga_ctl_bit  slots=8
* wiring estimate
CWS   S     VSS   5f
CWSB  SB    VSS   5f
.ends lv_pga_ctl
