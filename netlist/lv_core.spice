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

* wiring estimate
CWVG  VG    VSS   40f
CWVC  VCAS  VSS   60f
CWVM  VCMB  VSS   30f
.ends lv_core
