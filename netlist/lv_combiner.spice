* ----------------------------------------------------------------------
* lv_combiner.spice  common-gate current combiner with matched load
* ----------------------------------------------------------------------
.subckt lv_combiner SUMP SUMN RF_OUTP RF_OUTN VCMB VDD VSS

* ---- common-gate pair -------------------------------------------------
* 4.5 mA a side at gm/ID 14 (10.8 uA/um at L=0.15, tt): W=416, gm 63 mS,
* 16 ohm into the summing node, and a VGS low enough for VCMB to stay
* 0.2 V under VDD at the slow corner
XMP   DP    VCMB  SUMP  VSS  sky130_fd_pr__nfet_01v8  W=416  L=0.15  nf=52
+     ad=60.3 as=62.6 pd=431.1 ps=447.7
XMN   DN    VCMB  SUMN  VSS  sky130_fd_pr__nfet_01v8  W=416  L=0.15  nf=52
+     ad=60.3 as=62.6 pd=431.1 ps=447.7

* ---- tank and L-match -------------------------------------------------
* Series C into the 50 ohm half-load looks like 200 ohm in parallel with
* 0.56 pF at the drain, which the tank inductor tunes out.
LTP   VDD   LTPM  5.5n
RLTP  LTPM  DP    8.47
LTN   VDD   LTNM  5.5n
RLTN  LTNM  DN    8.47
XCSP  DP    RF_OUTP     sky130_fd_pr__cap_mim_m3_1  W=19.4  L=19.4
XCSN  DN    RF_OUTN     sky130_fd_pr__cap_mim_m3_1  W=19.4  L=19.4

* wiring estimate
CWSP  SUMP  VSS   60f
CWSN  SUMN  VSS   60f
CWDP  DP    VSS   20f
CWDN  DN    VSS   20f
.ends lv_combiner
