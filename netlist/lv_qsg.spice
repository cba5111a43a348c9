* ----------------------------------------------------------------------
* lv_qsg.spice  RC all-pass quadrature generator with gate coupling
* ----------------------------------------------------------------------
.subckt lv_qsg RF_INP RF_INN GIP GIN GQP GQN VG VSS

* ---- input tuning -----------------------------------------------------
* Cancels the sections' capacitive input susceptance at 2.45 GHz. Lumped
* inductor with the series R for Q = 10. L is set for the best worst-case
* S11 over the corners, which leaves a few ohms of inductive residue at tt.
LIN   RF_INP  LINM   5.15n
RLIN  LINM    RF_INN 7.93

* ---- I sections, at -45 degrees ---------------------------------------
* C_I and C_Q are solved with the PGA's gate node as load, so their ratio
* is well above the unloaded 5.83. They set S11 as much as R does,
* because the loaded sections draw less real current than R/2. Both are
* trimmed with the extracted PGA in place, because each femtofarad on a
* gate node moves the quadrature by about 0.04 degrees.
*
* The I/Q ratio follows the R and C corners by an amount set mostly by R_I
* against the gate load, which does not follow them. R_I is therefore two
* units in parallel, about 77 ohm, and the shunts to VSS take the I gain
* back down to the Q gain. Being res_high_po as well, the shunts keep
* their ratio to R_I over the corners and add no drift. A single unit
* can't go below 101 ohm (W = 5.73 um is the widest, L = 0.5 um the
* shortest), and mult=2 gives the shared draw the mismatch of two units.
XRIP  RF_INP  IP     VSS  sky130_fd_pr__res_high_po  W=5.73  L=1.45  mult=2 m=2
XRIN  RF_INN  IN     VSS  sky130_fd_pr__res_high_po  W=5.73  L=1.45  mult=2 m=2
XCIP  IP      RF_INN      sky130_fd_pr__cap_mim_m3_1 W=11.54 L=11.54
XCIN  IN      RF_INP      sky130_fd_pr__cap_mim_m3_1 W=11.54 L=11.54
XRSIP IP      VSS    VSS  sky130_fd_pr__res_high_po  W=1.41  L=3.43
XRSIN IN      VSS    VSS  sky130_fd_pr__res_high_po  W=1.41  L=3.43

* ---- Q sections, at +45 degrees ---------------------------------------
* R from the opposite input puts Q 90 degrees ahead of I. R_Q sits about
* 80 % above R_I on purpose, because the loaded quadrature is stationary
* over the R and C corners at only one ratio of the two.
XRQP  RF_INN  QP     VSS  sky130_fd_pr__res_high_po  W=5.73  L=1.21
XRQN  RF_INP  QN     VSS  sky130_fd_pr__res_high_po  W=5.73  L=1.21
XCQP  QP      RF_INP      sky130_fd_pr__cap_mim_m3_1 W=23.36 L=23.36
XCQN  QN      RF_INN      sky130_fd_pr__cap_mim_m3_1 W=23.36 L=23.36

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
