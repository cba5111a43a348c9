* ----------------------------------------------------------------------
* fixture.inc  supplies, reference current and the macro
* ----------------------------------------------------------------------
.include ../netlist/lv_core.spice

* ---- supplies ---------------------------------------------------------
VDD    vdd    0      {vdd}
VREF   vref   0      {vdd}

* ---- reference current ------------------------------------------------
* IREF comes from a PMOS mirror on VDD, as an on-chip reference would
* supply it, so the reference is counted in the supply current. Only the
* mirror's diode side sits on the separate bench supply VREF.
IREF0  pref   0      50u
XPR    pref   pref   vref   vref  sky130_fd_pr__pfet_01v8  W=20  L=0.5  nf=2
+      ad=2.90 as=5.80 pd=20.58 ps=41.16

* ---- macro with its reference output ----------------------------------
.subckt lv_macro inp inn outp outn vdd pref vssi vssq bias_en
+ i_s i_m3 i_m2 i_m1 i_m0 q_s q_m3 q_m2 q_m1 q_m0
XPO    iref   pref   vdd    vdd   sky130_fd_pr__pfet_01v8  W=20  L=0.5  nf=2
+      ad=2.90 as=5.80 pd=20.58 ps=41.16
XCORE  inp inn outp outn vdd 0 vssi vssq iref bias_en
+      i_s i_m3 i_m2 i_m1 i_m0 q_s q_m3 q_m2 q_m1 q_m0  lv_core
.ends lv_macro

* ---- transconductor source ammeters ----------------------------------
VMI    vssi   0      0
VMQ    vssq   0      0
