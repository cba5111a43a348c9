* ----------------------------------------------------------------------
* lv_qsg.spice  RC all-pass quadrature generator with gate coupling
* ----------------------------------------------------------------------
.subckt lv_qsg RF_INP RF_INN GIP GIN GQP GQN VG VSS

* ---- input tuning -----------------------------------------------------
* Cancels the sections' capacitive input susceptance at 2.45 GHz. Lumped
* inductor with the series R for Q = 10.
LIN   RF_INP  LINM   4.6n
RLIN  LINM    RF_INN 7.08

* ---- I sections, at -45 degrees ---------------------------------------
* R near 100 ohm keeps the loaded network's corner error low. C_I and
* C_Q are solved with the PGA's gate node as load, so their ratio is
* well above the unloaded 5.83.
XRIP  RF_INP  IP     VSS  sky130_fd_pr__res_high_po  W=5.73  L=0.5
XRIN  RF_INN  IN     VSS  sky130_fd_pr__res_high_po  W=5.73  L=0.5
XCIP  IP      RF_INN      sky130_fd_pr__cap_mim_m3_1 W=10    L=10
XCIN  IN      RF_INP      sky130_fd_pr__cap_mim_m3_1 W=10    L=10

* ---- Q sections, at +45 degrees ---------------------------------------
* R from the opposite input puts Q 90 degrees ahead of I
XRQP  RF_INN  QP     VSS  sky130_fd_pr__res_high_po  W=5.73  L=0.5
XRQN  RF_INP  QN     VSS  sky130_fd_pr__res_high_po  W=5.73  L=0.5
XCQP  QP      RF_INP      sky130_fd_pr__cap_mim_m3_1 W=27    L=27
XCQN  QN      RF_INN      sky130_fd_pr__cap_mim_m3_1 W=27    L=27

* ---- gate coupling and bias -------------------------------------------
* 10 kohm from VG against 2.3 pF gives the 23 ns time constant that the
* wake-up budget allows
XKIP  IP      GIP         sky130_fd_pr__cap_mim_m3_1 W=31.6  L=31.6
XKIN  IN      GIN         sky130_fd_pr__cap_mim_m3_1 W=31.6  L=31.6
XKQP  QP      GQP         sky130_fd_pr__cap_mim_m3_1 W=31.6  L=31.6
XKQN  QN      GQN         sky130_fd_pr__cap_mim_m3_1 W=31.6  L=31.6
XBIP  VG      GIP    VSS  sky130_fd_pr__res_high_po  W=1     L=30
XBIN  VG      GIN    VSS  sky130_fd_pr__res_high_po  W=1     L=30
XBQP  VG      GQP    VSS  sky130_fd_pr__res_high_po  W=1     L=30
XBQN  VG      GQN    VSS  sky130_fd_pr__res_high_po  W=1     L=30

* wiring estimate
CWIP  IP      VSS    10f
CWIN  IN      VSS    10f
CWQP  QP      VSS    10f
CWQN  QN      VSS    10f
.ends lv_qsg
