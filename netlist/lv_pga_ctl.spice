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
* 9 uA a slot charges a slot's 30 fF of line by the clamp drop within
* the 4 ns steering edge, fast enough that the handover at the
* low-resistor crossings stays under 3 %. The diode runs below the
* cascodes' density, so the transconductor drains sit about 35 mV under
* SRC at tt. Its area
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
* The mirrors of the one- and two-slot groups are longer and wider, so
* that the 3 % and the keeper cover four sigma of a sink against its
* line's pull-up at every corner.
.subckt lv_pga_ctl_steer A B GA GB PG VDD VSS slots=1 wm=1 lm=2
* same unit as the pull-up
XREF  X     PG    VDD   VDD   sky130_fd_pr__pfet_01v8  W=8    L=2     nf=1  m={slots} mult={slots}
+     ad=2.32 as=2.32 pd=16.58 ps=16.58
* switches, short for speed; they steer fully, so their match is free
XSA   NA    GA    X     VDD   sky130_fd_pr__pfet_01v8  W=2    L=0.15  nf=1  m={slots} mult={slots}
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
XSB   NB    GB    X     VDD   sky130_fd_pr__pfet_01v8  W=2    L=0.15  nf=1  m={slots} mult={slots}
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirrors, long to hold the ratio with the drains at the line levels
XDA   NA    NA    VSS   VSS   sky130_fd_pr__nfet_01v8  W={wm}       L={lm}  nf=1  m={slots} mult={slots}
+     ad={0.29*wm}      as={0.29*wm}      pd={2*wm+0.58}      ps={2*wm+0.58}
XKA   A     NA    VSS   VSS   sky130_fd_pr__nfet_01v8  W={1.03*wm}  L={lm}  nf=1  m={slots} mult={slots}
+     ad={0.29*1.03*wm} as={0.29*1.03*wm} pd={2.06*wm+0.58} ps={2.06*wm+0.58}
XDB   NB    NB    VSS   VSS   sky130_fd_pr__nfet_01v8  W={wm}       L={lm}  nf=1  m={slots} mult={slots}
+     ad={0.29*wm}      as={0.29*wm}      pd={2*wm+0.58}      ps={2*wm+0.58}
XKB   B     NB    VSS   VSS   sky130_fd_pr__nfet_01v8  W={1.03*wm}  L={lm}  nf=1  m={slots} mult={slots}
+     ad={0.29*1.03*wm} as={0.29*1.03*wm} pd={2.06*wm+0.58} ps={2.06*wm+0.58}
.ends lv_pga_ctl_steer

* ---- steering gate drive ---------------------------------------------
* The gate swings only between VSS and VO, so the steering pair's
* common source stays within the reference's headroom at 1.62 V. The
* RC of about 4 ns spreads the handover, so the incoming line charges
* while the outgoing one is still conducting. The C is 17.6 fF a slot
* of MIM and the resistor's own poly capacitance, beside the steering
* pfet's gate.
.subckt lv_pga_ctl_drive ON OFF GATE VO VSS slots=1 side=2
XMU   VO    ON    Y     VSS   sky130_fd_pr__nfet_01v8  W=0.5  L=0.15  nf=1  m={slots} mult={slots}
+     ad=0.15 as=0.15 pd=1.58 ps=1.58
XMD   Y     OFF   VSS   VSS   sky130_fd_pr__nfet_01v8  W=0.5  L=0.15  nf=1  m={slots} mult={slots}
+     ad=0.15 as=0.15 pd=1.58 ps=1.58
* One RC for the group, 450 um over the slots. The MIM of a slot grows
* with the group to make up the poly capacitance that a resistor of
* 450 um puts on its gate end and a shorter one does not, so every
* group keeps the one-slot time constant.
XRG   Y     GATE  VSS   sky130_fd_pr__res_high_po  W=0.35  L={450/slots}
XCG   GATE  VSS         sky130_fd_pr__cap_mim_m3_1  W={side}  L={side}  m={slots} mult={slots}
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
* OFF high means the line is to be off. The keeper sinks an eighth of
* the line current, which with the steer's 3 % covers four sigma of a
* one-slot pull-up against its sink, so the clamp follower holds the
* line at the clamp level. It engages about 20 ns after OFF rises, when
* the handover is over, and lets go as soon as OFF falls.
.subckt lv_pga_ctl_keep OFF LINE VKB VDD VSS slots=1
* 20 ns: about 110 kohm of res_high_po against 0.2 pF
XRK   OFF   OFFD  VSS   sky130_fd_pr__res_high_po  W=0.35  L=120
XCK   OFFD  VSS         sky130_fd_pr__cap_mim_m3_1  W=10  L=10
XNK   OFF   OFFD  KB    VDD   VSS       lv_pga_ctl_nand
XIK   KB    K     VDD   VSS             lv_pga_ctl_inv
* switch, minimum size
XMKS  LINE  K     KS    VSS   sky130_fd_pr__nfet_01v8  W=0.42  L=0.15  nf=1  m={slots} mult={slots}
+     ad=0.12 as=0.12 pd=1.42 ps=1.42
* a tenth of the XKBD diode's W/L
XMKI  KS    VKB   VSS   VSS   sky130_fd_pr__nfet_01v8  W=0.42  L=4     nf=1  m={slots} mult={slots}
+     ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends lv_pga_ctl_keep

* ---- one magnitude bit ------------------------------------------------
* P = M and not S, N = M and S, D = not M. The P/D steer sinks P unless
* P is on, then D; the N/D steer does the same for N, so D is sunk
* exactly when M is set and an off line is always sunk once.
.subckt lv_pga_ctl_bit M S SB P N D SRC VO PG VCL VKB VDD VSS slots=1 wm=1 lm=2
+ side=2
XNP   M     SB    PB    VDD   VSS       lv_pga_ctl_nand
XNN   M     S     NB    VDD   VSS       lv_pga_ctl_nand
XIP   PB    PON   VDD   VSS             lv_pga_ctl_inv
XIN   NB    NON   VDD   VSS             lv_pga_ctl_inv

* steering gates, high turns a side off
XGPA  PON   PB    GPA   VO    VSS       lv_pga_ctl_drive  slots={slots} side={side}
XGPB  PB    PON   GPB   VO    VSS       lv_pga_ctl_drive  slots={slots} side={side}
XGNA  NON   NB    GNA   VO    VSS       lv_pga_ctl_drive  slots={slots} side={side}
XGNB  NB    NON   GNB   VO    VSS       lv_pga_ctl_drive  slots={slots} side={side}

* lines and steers
XLP   P     SRC   PG    VCL   VDD   VSS lv_pga_ctl_line   slots={slots}
XLN   N     SRC   PG    VCL   VDD   VSS lv_pga_ctl_line   slots={slots}
XLD   D     SRC   PG    VCL   VDD   VSS lv_pga_ctl_line   slots={slots}
XSP   P     D     GPA   GPB   PG VDD VSS  lv_pga_ctl_steer  slots={slots} wm={wm} lm={lm}
XSN   N     D     GNA   GNB   PG VDD VSS  lv_pga_ctl_steer  slots={slots} wm={wm} lm={lm}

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
XB0   M0 S SB P0 N0 D0 SRC VO PG VCL VKB VDD VSS  lv_pga_ctl_bit  slots=1 wm=2    lm=4    side=2
XB1   M1 S SB P1 N1 D1 SRC VO PG VCL VKB VDD VSS  lv_pga_ctl_bit  slots=2 wm=1.41 lm=2.83 side=2.63
XB2   M2 S SB P2 N2 D2 SRC VO PG VCL VKB VDD VSS  lv_pga_ctl_bit  slots=4 wm=1    lm=2    side=2.77
XB3   M3 S SB P3 N3 D3 SRC VO PG VCL VKB VDD VSS  lv_pga_ctl_bit  slots=8 wm=1    lm=2    side=2.80

* ---- current reference ----------------------------------------------
* A copy of the VCAS replica, 12.5 % wider on a resistor 12.5 % shorter,
* carries 56 uA, which the pfet diode turns into the gate of every
* pull-up and reference here (five 11.25 uA units of W=10, L=2, so W=8
* gives a line its 9 uA).
* In power-down VCAS is at VSS and the weak pfet holds PG at VDD, so
* every current here stops; without it PG would settle only a
* subthreshold drop below VDD and every pull-up would leak.
XRN   PG    VCAS  RNS   VSS   sky130_fd_pr__nfet_01v8  W=12.15 L=0.6  nf=1
+     ad=3.52 as=3.52 pd=24.88 ps=24.88
XRNR  RNS   VSS   VSS   sky130_fd_pr__res_high_po  W=1  L=16.44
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
XRS   SRC   VSS   VSS   sky130_fd_pr__res_high_po  W=1  L=6.05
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
* 6.7 uA from VKB in W=320, deep in weak inversion, so VO has a time
* constant of about 5 ns against XCVO at wake-up and after a release.
* The replica's pull-up is doubled so that XVS still carries about one
* line current.
XVP   VO    VO    XR    VDD   sky130_fd_pr__pfet_01v8  W=320  L=0.15  nf=32
+     ad=46.4 as=49.3 pd=329.3 ps=350.0
XSVO  VO    VKB   VSS   VSS   sky130_fd_pr__nfet_01v8  W=2.5  L=4     nf=1
+     ad=0.73 as=0.73 pd=5.58 ps=5.58
XCVO  VO    VSS         sky130_fd_pr__cap_mim_m3_1  W=20  L=20

* ---- keeper bias -----------------------------------------------------
* one 11.25 uA unit into a diode of ten times the keeper's W/L
XKBP  VKB   PG    VDD   VDD   sky130_fd_pr__pfet_01v8  W=10   L=2     nf=1
+     ad=2.90 as=2.90 pd=20.58 ps=20.58
XKBD  VKB   VKB   VSS   VSS   sky130_fd_pr__nfet_01v8  W=4.2  L=4     nf=1
+     ad=1.22 as=1.22 pd=8.98 ps=8.98

* ---- clamp level -----------------------------------------------------
* VON is a line diode at its on density (two units carrying two line
* currents), so it sits at the on level of every line. VE lies XRM's
* drop below it, and VCL is VE plus a follower VGS at the clamp
* followers' own density, so an off line rests at VE.
XOP   VON   PG    VDD   VDD   sky130_fd_pr__pfet_01v8  W=8    L=2     nf=1  m=3  mult=3
+     ad=2.32 as=2.32 pd=16.58 ps=16.58
XOD   VON   VON   SRC   VSS   sky130_fd_pr__nfet_01v8  W=1    L=0.3   nf=1  m=2  mult=2
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XRM   VON   VE    VSS   sky130_fd_pr__res_high_po  W=0.35  L=46.2

* follower replica, at the current that an off line's follower takes
XEP   VCL   PG    VDD   VDD   sky130_fd_pr__pfet_01v8  W=1    L=3     nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XFR   VCL   VCL   VE    VSS   sky130_fd_pr__nfet_01v8  W=2    L=0.5   nf=1
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
XSF   VE    VKB   VSS   VSS   sky130_fd_pr__nfet_01v8  W=0.55 L=4     nf=1
+     ad=0.16 as=0.16 pd=1.68 ps=1.68
XCCL  VCL   VSS         sky130_fd_pr__cap_mim_m3_1  W=5  L=5

* ---- clamp drop ------------------------------------------------------
* XRM carries VZ/XZR, so the drop is VZ times the ratio of two
* res_high_po resistors and does not follow the resistors' corner. XZD
* runs near its zero-temperature-coefficient density, so VZ holds over
* temperature. XZD takes XZP's current less what XZR takes, XZM copies
* that into VY, and XZY takes the rest, the current of XZR, which XSK
* sinks from VE. No node here feeds back, so there is no loop.
XZP   VZ    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  W=16   L=4     nf=1  m=3  mult=3
+     ad=4.64 as=4.64 pd=32.58 ps=32.58
XZD   VZ    VZ    VSS   VSS   sky130_fd_pr__nfet_01v8  W=10.1 L=8     nf=1
+     ad=2.93 as=2.93 pd=20.78 ps=20.78
XZR   VZ    VSS   VSS   sky130_fd_pr__res_high_po  W=0.35  L=93.3
XZQ   VY    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  W=16   L=4     nf=1  m=3  mult=3
+     ad=4.64 as=4.64 pd=32.58 ps=32.58
XZM   VY    VZ    VSS   VSS   sky130_fd_pr__nfet_01v8  W=10.1 L=8     nf=1
+     ad=2.93 as=2.93 pd=20.78 ps=20.78
XZY   VY    VY    VSS   VSS   sky130_fd_pr__nfet_01v8  W=8    L=8     nf=1
+     ad=2.32 as=2.32 pd=16.58 ps=16.58
XSK   VE    VY    VSS   VSS   sky130_fd_pr__nfet_01v8  W=8    L=8     nf=1
+     ad=2.32 as=2.32 pd=16.58 ps=16.58

* wiring estimate
CWS   S     VSS   5f
CWSB  SB    VSS   5f
.ends lv_pga_ctl
