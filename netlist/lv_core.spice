* ----------------------------------------------------------------------
* lv_core.spice  vector-modulator phase shifter analog core
* ----------------------------------------------------------------------
.subckt lv_core RF_INP RF_INN RF_OUTP RF_OUTN VDD VSS VSSI VSSQ IREF BIAS_EN
+ I_S I_M3 I_M2 I_M1 I_M0 Q_S Q_M3 Q_M2 Q_M1 Q_M0

* ---- quadrature generator ---------------------------------------------
XQSG  RF_INP RF_INN GIP GIN GQP GQN VG VSS  lv_qsg

* ---- I channel --------------------------------------------------------
XPGAI GIP GIN SUMP SUMN VSSI IP3 IP2 IP1 IP0 IN3 IN2 IN1 IN0 ID3 ID2 ID1 ID0
+     VSS  lv_pga
XCTLI I_S I_M3 I_M2 I_M1 I_M0 IP3 IP2 IP1 IP0 IN3 IN2 IN1 IN0 ID3 ID2 ID1 ID0
+     VCAS VDD VSS  lv_pga_ctl

* ---- Q channel --------------------------------------------------------
XPGAQ GQP GQN SUMP SUMN VSSQ QP3 QP2 QP1 QP0 QN3 QN2 QN1 QN0 QD3 QD2 QD1 QD0
+     VSS  lv_pga
XCTLQ Q_S Q_M3 Q_M2 Q_M1 Q_M0 QP3 QP2 QP1 QP0 QN3 QN2 QN1 QN0 QD3 QD2 QD1 QD0
+     VCAS VDD VSS  lv_pga_ctl

* ---- combiner and bias ------------------------------------------------
XCMB  SUMP SUMN RF_OUTP RF_OUTN VCMB VDD VSS  lv_combiner
XBIAS IREF BIAS_EN VG VCAS VCMB VDD VSS  lv_bias

* ---- wiring between blocks -------------------------------------------
* Estimates for the floorplan with the quadrature generator beside the
* two stacked PGAs, each control block beside its PGA and the combiner
* on the far side. Wiring inside the drawn PGA comes from its extraction.

* bias nets
CWVG  VG    VSS   40f
CWVC  VCAS  VSS   60f
CWVM  VCMB  VSS   30f

* gate pairs, about 250 um of balanced metal 2 each, routed to equal length
CWIP  GIP   VSS   40f
CWIN  GIN   VSS   40f
CWQP  GQP   VSS   40f
CWQN  GQN   VSS   40f

* PGA outputs to the combiner, about 120 um from each PGA
CWSP  SUMP  VSS   40f
CWSN  SUMN  VSS   40f

* gate lines, about 40 um from each control block to its PGA's edge
CWI1  IP3   VSS   5f
CWI2  IN3   VSS   5f
CWI3  ID3   VSS   5f
CWI4  IP2   VSS   5f
CWI5  IN2   VSS   5f
CWI6  ID2   VSS   5f
CWI7  IP1   VSS   5f
CWI8  IN1   VSS   5f
CWI9  ID1   VSS   5f
CWI10 IP0   VSS   5f
CWI11 IN0   VSS   5f
CWI12 ID0   VSS   5f
CWQ1  QP3   VSS   5f
CWQ2  QN3   VSS   5f
CWQ3  QD3   VSS   5f
CWQ4  QP2   VSS   5f
CWQ5  QN2   VSS   5f
CWQ6  QD2   VSS   5f
CWQ7  QP1   VSS   5f
CWQ8  QN1   VSS   5f
CWQ9  QD1   VSS   5f
CWQ10 QP0   VSS   5f
CWQ11 QN0   VSS   5f
CWQ12 QD0   VSS   5f
.ends lv_core
