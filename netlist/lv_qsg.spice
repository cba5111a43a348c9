* ----------------------------------------------------------------------
* lv_qsg.spice  RC all-pass quadrature generator with gate coupling
* ----------------------------------------------------------------------
.subckt lv_qsg RF_INP RF_INN GIP GIN GQP GQN VG VSS

* ---- input tuning -----------------------------------------------------
* Cancels the sections' capacitive input susceptance at 2.45 GHz. Lumped
* inductor with the series R for Q = 10. L is set for the best worst-case
* S11 over the corners, which leaves a few ohms of inductive residue at tt.
LIN   RF_INP  LINM   5.3n
RLIN  LINM    RF_INN 8.16

* ---- I sections, at -45 degrees ---------------------------------------
* C_I and C_Q are solved with the PGA's gate node as load, so their ratio
* is well above the unloaded 5.83. They set S11 as much as R does,
* because the loaded sections draw less real current than R/2. Both are
* trimmed with the extracted PGA in place, because each femtofarad on a
* gate node moves the quadrature by about 0.04 degrees.
XRIP  RF_INP  IP     VSS  sky130_fd_pr__res_high_po  W=5.73  L=0.5
XRIN  RF_INN  IN     VSS  sky130_fd_pr__res_high_po  W=5.73  L=0.5
XCIP  IP      RF_INN      sky130_fd_pr__cap_mim_m3_1 W=9.62  L=9.62
XCIN  IN      RF_INP      sky130_fd_pr__cap_mim_m3_1 W=9.62  L=9.62

* ---- Q sections, at +45 degrees ---------------------------------------
* R from the opposite input puts Q 90 degrees ahead of I. R_Q sits about
* 30 % above R_I on purpose: with equal R the loaded quadrature drifts by
* 3.9 degrees from slow to fast, and the higher R_Q makes it stationary
* over the R and C corners.
XRQP  RF_INN  QP     VSS  sky130_fd_pr__res_high_po  W=5.73  L=1.05
XRQN  RF_INP  QN     VSS  sky130_fd_pr__res_high_po  W=5.73  L=1.05
XCQP  QP      RF_INP      sky130_fd_pr__cap_mim_m3_1 W=25.03 L=25.03
XCQN  QN      RF_INN      sky130_fd_pr__cap_mim_m3_1 W=25.03 L=25.03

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
