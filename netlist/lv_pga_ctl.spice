* ----------------------------------------------------------------------
* lv_pga_ctl.spice  sign-magnitude decode and current-steered gate lines
* ----------------------------------------------------------------------
* Each gate line is a diode fed by its own current. A handover moves a
* sink from one line to another, so the two line currents always add up
* to one line current and the cascodes pass the slot current from one
* line to the other with neither overlap nor gap. An off line rests at a
* clamp level a fixed drop below the on level, and a delayed keeper
* holds it there once it has been off for about 20 ns, whatever the
* mismatch of its pull-up against its sink.
*
* Every copy made with m carries mult as well, so that ngspice gives it
* the mismatch of that many separate devices.

* ---- gate line, one slot ---------------------------------------------
* 8 uA a slot charges a slot's 30 fF of line by the clamp drop within
* the 4 ns steering edge. The diode runs below the cascodes' density, so
* the transconductor drains sit about 35 mV under SRC at tt. Its area
* keeps the line level within about 11 mV (one sigma) for the LSB group,
* where a minimum device would spread by 44 mV.
.subckt lv_pga_ctl_line LINE SRC PG VCL VDD VSS slots=1
* L=2 for the match with the sink
XUP   LINE  PG    VDD   VDD   sky130_fd_pr__pfet_01v8  W=8    L=2     nf=1  m={slots} mult={slots}
+     ad=2.32 as=2.32 pd=16.58 ps=16.58
XRD   LINE  LINE  SRC   VSS   sky130_fd_pr__nfet_01v8  W=1    L=0.3   nf=1  m={slots} mult={slots}
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamp follower, at the density of its replica XFR
XCL   VDD   VCL   LINE  VSS   sky130_fd_pr__nfet_01v8  W=2    L=0.5   nf=1  m={slots} mult={slots}
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends lv_pga_ctl_line

* ---- sink steered between two lines ----------------------------------
* A reference of one line current is steered between two mirrors whose
* outputs sink line A or line B, so the two sinks always add up to the
* reference. The output mirrors are 3 % wider than their diodes, so a
* sunk line always falls to the clamp level rather than keeping part of
* its current; the 3 % is the gap a handover leaves between the lines.
.subckt lv_pga_ctl_steer A B GA GB PG VDD VSS slots=1
* same unit as the pull-up
XREF  X     PG    VDD   VDD   sky130_fd_pr__pfet_01v8  W=8    L=2     nf=1  m={slots} mult={slots}
+     ad=2.32 as=2.32 pd=16.58 ps=16.58
* switches, short for speed; they steer fully, so their match is free
XSA   NA    GA    X     VDD   sky130_fd_pr__pfet_01v8  W=2    L=0.15  nf=1  m={slots} mult={slots}
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
XSB   NB    GB    X     VDD   sky130_fd_pr__pfet_01v8  W=2    L=0.15  nf=1  m={slots} mult={slots}
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirrors, L=2 to hold the ratio with the drains at the line levels
XDA   NA    NA    VSS   VSS   sky130_fd_pr__nfet_01v8  W=1    L=2     nf=1  m={slots} mult={slots}
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XKA   A     NA    VSS   VSS   sky130_fd_pr__nfet_01v8  W=1.03 L=2     nf=1  m={slots} mult={slots}
+     ad=0.30 as=0.30 pd=2.64 ps=2.64
XDB   NB    NB    VSS   VSS   sky130_fd_pr__nfet_01v8  W=1    L=2     nf=1  m={slots} mult={slots}
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XKB   B     NB    VSS   VSS   sky130_fd_pr__nfet_01v8  W=1.03 L=2     nf=1  m={slots} mult={slots}
+     ad=0.30 as=0.30 pd=2.64 ps=2.64
.ends lv_pga_ctl_steer

* ---- steering gate drive ---------------------------------------------
* The gate swings only between VSS and VO, so the steering pair's
* common source stays within the reference's headroom at 1.62 V. The
* RC of about 4 ns spreads the handover, so the incoming line charges
* while the outgoing one is still conducting. Most of the C is the
* steering pfet's own gate, so a gate that rises draws little charge
* from VO.
.subckt lv_pga_ctl_drive ON OFF GATE VO VSS slots=1
XMU   VO    ON    Y     VSS   sky130_fd_pr__nfet_01v8  W=0.5  L=0.15  nf=1  m={slots} mult={slots}
+     ad=0.15 as=0.15 pd=1.58 ps=1.58
XMD   Y     OFF   VSS   VSS   sky130_fd_pr__nfet_01v8  W=0.5  L=0.15  nf=1  m={slots} mult={slots}
+     ad=0.15 as=0.15 pd=1.58 ps=1.58
XRG   Y     GATE  VSS   sky130_fd_pr__res_high_po  W=0.35  L=450  m={slots} mult={slots}
XCG   GATE  VSS         sky130_fd_pr__cap_mim_m3_1  W=2  L=2  m={slots} mult={slots}
.ends lv_pga_ctl_drive

* ---- gates at VDD -----------------------------------------------------
* L=0.35 because at L=0.15 the off devices of the 41 gates of a control
* block leaked 1.46 uA in power-down at ff, 85 C and 1.98 V, and 1.5 nA
* at L=0.35; nothing here needs the speed.
.subckt lv_pga_ctl_nand A B Y VDD VSS
XMPA  Y     A     VDD   VDD   sky130_fd_pr__pfet_01v8  W=1    L=0.35  nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB  Y     B     VDD   VDD   sky130_fd_pr__pfet_01v8  W=1    L=0.35  nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA  Y     A     MID   VSS   sky130_fd_pr__nfet_01v8  W=1    L=0.35  nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB  MID   B     VSS   VSS   sky130_fd_pr__nfet_01v8  W=1    L=0.35  nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lv_pga_ctl_nand

.subckt lv_pga_ctl_inv A Y VDD VSS
XMP   Y     A     VDD   VDD   sky130_fd_pr__pfet_01v8  W=1    L=0.35  nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN   Y     A     VSS   VSS   sky130_fd_pr__nfet_01v8  W=0.5  L=0.35  nf=1
+     ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends lv_pga_ctl_inv

* ---- delayed keeper ---------------------------------------------------
* OFF high means the line is to be off. The keeper sinks 1 uA a slot, an
* eighth of the line current and about four times the spread (one
* sigma) that mismatch gives a one-slot pull-up against its sink, so
* the clamp follower holds the line at the clamp level. It engages about 20 ns after OFF rises,
* when the handover is over, and lets go as soon as OFF falls.
.subckt lv_pga_ctl_keep OFF LINE VKB VDD VSS slots=1
* 20 ns: about 110 kohm of res_high_po against 0.2 pF
XRK   OFF   OFFD  VSS   sky130_fd_pr__res_high_po  W=0.35  L=120
XCK   OFFD  VSS         sky130_fd_pr__cap_mim_m3_1  W=10  L=10
XNK   OFF   OFFD  KB    VDD   VSS       lv_pga_ctl_nand
XIK   KB    K     VDD   VSS             lv_pga_ctl_inv
* switch, minimum size
XMKS  LINE  K     KS    VSS   sky130_fd_pr__nfet_01v8  W=0.42  L=0.15  nf=1  m={slots} mult={slots}
+     ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1 uA from VKB: a tenth of the XKBD diode's W/L
XMKI  KS    VKB   VSS   VSS   sky130_fd_pr__nfet_01v8  W=0.42  L=4     nf=1  m={slots} mult={slots}
+     ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends lv_pga_ctl_keep

* ---- one magnitude bit ------------------------------------------------
* P = M and not S, N = M and S, D = not M. The P/D steer sinks P unless
* P is on, then D; the N/D steer does the same for N, so D is sunk
* exactly when M is set and an off line is always sunk once.
.subckt lv_pga_ctl_bit M S SB P N D SRC VO PG VCL VKB VDD VSS slots=1
XNP   M     SB    PB    VDD   VSS       lv_pga_ctl_nand
XNN   M     S     NB    VDD   VSS       lv_pga_ctl_nand
XIP   PB    PON   VDD   VSS             lv_pga_ctl_inv
XIN   NB    NON   VDD   VSS             lv_pga_ctl_inv

* steering gates, high turns a side off
XGPA  PON   PB    GPA   VO    VSS       lv_pga_ctl_drive  slots={slots}
XGPB  PB    PON   GPB   VO    VSS       lv_pga_ctl_drive  slots={slots}
XGNA  NON   NB    GNA   VO    VSS       lv_pga_ctl_drive  slots={slots}
XGNB  NB    NON   GNB   VO    VSS       lv_pga_ctl_drive  slots={slots}

* lines and steers
XLP   P     SRC   PG    VCL   VDD   VSS lv_pga_ctl_line   slots={slots}
XLN   N     SRC   PG    VCL   VDD   VSS lv_pga_ctl_line   slots={slots}
XLD   D     SRC   PG    VCL   VDD   VSS lv_pga_ctl_line   slots={slots}
XSP   P     D     GPA   GPB   PG VDD VSS  lv_pga_ctl_steer  slots={slots}
XSN   N     D     GNA   GNB   PG VDD VSS  lv_pga_ctl_steer  slots={slots}

* keepers, each while its line is to be off
XKP   PB    P     VKB   VDD   VSS       lv_pga_ctl_keep   slots={slots}
XKN   NB    N     VKB   VDD   VSS       lv_pga_ctl_keep   slots={slots}
XKD   M     D     VKB   VDD   VSS       lv_pga_ctl_keep   slots={slots}

* wiring estimate
CWPB  PB    VSS   2f
CWNB  NB    VSS   2f
.ends lv_pga_ctl_bit

* ---- decoder ----------------------------------------------------------
.subckt lv_pga_ctl S M3 M2 M1 M0 P3 P2 P1 P0 N3 N2 N1 N0 D3 D2 D1 D0
+ VCAS VDD VSS
XIS   S     SB    VDD   VSS  lv_pga_ctl_inv
XB0   M0 S SB P0 N0 D0 SRC VO PG VCL VKB VDD VSS  lv_pga_ctl_bit  slots=1
XB1   M1 S SB P1 N1 D1 SRC VO PG VCL VKB VDD VSS  lv_pga_ctl_bit  slots=2
XB2   M2 S SB P2 N2 D2 SRC VO PG VCL VKB VDD VSS  lv_pga_ctl_bit  slots=4
XB3   M3 S SB P3 N3 D3 SRC VO PG VCL VKB VDD VSS  lv_pga_ctl_bit  slots=8

* ---- current reference ----------------------------------------------
* A copy of the VCAS replica at its own density and source resistor
* carries the replica's 50 uA, which the pfet diode turns into the gate
* of every pull-up and reference here (five 10 uA units of W=10, L=2,
* so W=8 gives a line its 8 uA).
* In power-down VCAS is at VSS and the weak pfet holds PG at VDD, so
* every current here stops; without it PG would settle only a
* subthreshold drop below VDD and every pull-up would leak.
XRN   PG    VCAS  RNS   VSS   sky130_fd_pr__nfet_01v8  W=10.8 L=0.6   nf=1
+     ad=3.13 as=3.13 pd=22.18 ps=22.18
XRNR  RNS   VSS   VSS   sky130_fd_pr__res_high_po  W=1  L=18.5
XRP   PG    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  W=10   L=2     nf=1  m=5  mult=5
+     ad=2.90 as=2.90 pd=20.58 ps=20.58
XPD   PG    VSS   VDD   VDD   sky130_fd_pr__pfet_01v8  W=0.42 L=20    nf=1
+     ad=0.12 as=0.12 pd=1.42 ps=1.42
CWPG  PG    VSS   20f

* ---- common source of the line diodes --------------------------------
* The line currents of the PGA return through one resistor. SRC sits
* near 0.32 V at tt, so the transconductor drains sit near 0.28 V and
* their current follows the line level less than it would nearer the
* knee. The capacitor holds SRC while a handover moves charge between
* the lines.
XRS   SRC   VSS   VSS   sky130_fd_pr__res_high_po  W=1  L=6.6
XCS   SRC   VSS         sky130_fd_pr__cap_mim_m3_1  W=70  L=70

* ---- steering gate level ---------------------------------------------
* VO sits one weak pfet drop below the steering pair's common source,
* taken from a one-slot copy of an on side, so the side turned off
* stays off by a margin that follows the pfet threshold over corners.
XVR   XR    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  W=8    L=2     nf=1  m=2  mult=2
+     ad=2.32 as=2.32 pd=16.58 ps=16.58
XVS   NR    VSS   XR    VDD   sky130_fd_pr__pfet_01v8  W=2    L=0.15  nf=1
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
XVN   NR    NR    VSS   VSS   sky130_fd_pr__nfet_01v8  W=1    L=2     nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
* 6 uA from VKB in W=320, deep in weak inversion, so VO has a time
* constant of about 5 ns against XCVO at wake-up and after a release.
* The replica's pull-up is doubled so that XVS still carries about one
* line current.
XVP   VO    VO    XR    VDD   sky130_fd_pr__pfet_01v8  W=320  L=0.15  nf=32
+     ad=46.4 as=49.3 pd=329.3 ps=350.0
XSVO  VO    VKB   VSS   VSS   sky130_fd_pr__nfet_01v8  W=2.5  L=4     nf=1
+     ad=0.73 as=0.73 pd=5.58 ps=5.58
XCVO  VO    VSS         sky130_fd_pr__cap_mim_m3_1  W=20  L=20

* ---- keeper bias -----------------------------------------------------
* one 10 uA unit into a diode of ten times the keeper's W/L
XKBP  VKB   PG    VDD   VDD   sky130_fd_pr__pfet_01v8  W=10   L=2     nf=1
+     ad=2.90 as=2.90 pd=20.58 ps=20.58
XKBD  VKB   VKB   VSS   VSS   sky130_fd_pr__nfet_01v8  W=4.2  L=4     nf=1
+     ad=1.22 as=1.22 pd=8.98 ps=8.98

* ---- clamp level -----------------------------------------------------
* VON is a line diode at its on density (two units), so it sits at the
* on level of every line. VE lies 5 uA times XRM below it, and VCL is
* VE plus a follower VGS at the clamp followers' own density, so an off
* line rests at VE. The drop is a resistor against a mirrored current,
* not a subthreshold VGS, so mismatch moves it by millivolts.
XOP   VON   PG    VDD   VDD   sky130_fd_pr__pfet_01v8  W=8    L=2     nf=1  m=3  mult=3
+     ad=2.32 as=2.32 pd=16.58 ps=16.58
XOD   VON   VON   SRC   VSS   sky130_fd_pr__nfet_01v8  W=1    L=0.3   nf=1  m=2  mult=2
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XRM   VON   VE    VSS   sky130_fd_pr__res_high_po  W=0.35  L=126
XEP   VCL   PG    VDD   VDD   sky130_fd_pr__pfet_01v8  W=1    L=2     nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XFR   VCL   VCL   VE    VSS   sky130_fd_pr__nfet_01v8  W=2    L=0.5   nf=1
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
* sinks what XFR and XRM bring, 6 uA from VKB
XSK   VE    VKB   VSS   VSS   sky130_fd_pr__nfet_01v8  W=2.5  L=4     nf=1
+     ad=0.73 as=0.73 pd=5.58 ps=5.58
XCCL  VCL   VSS         sky130_fd_pr__cap_mim_m3_1  W=5  L=5

* wiring estimate
CWS   S     VSS   5f
CWSB  SB    VSS   5f
.ends lv_pga_ctl
