* ----------------------------------------------------------------------
* lv_qsg.spice  RC all-pass quadrature generator with gate coupling
* ----------------------------------------------------------------------
.subckt lv_qsg RF_INP RF_INN GIP GIN GQP GQN VG VSS

* ---- input step-up ----------------------------------------------------
* A series inductor in each input line and the sections' own capacitive
* input susceptance form a low-pass L match from the 100 ohm source up
* to the sections' parallel resistance of about 155 ohm, so every term
* behind the sections sees about 1.2 times the voltage of a direct
* match. Lumped inductors with the series R for Q = 10.
LSP   RF_INP  LSPM   3.13n
RLSP  LSPM    AP     4.82
LSN   RF_INN  LSNM   3.13n
RLSN  LSNM    AN     4.82

* ---- I sections, at -45 degrees ---------------------------------------
* C_I and C_Q are solved with the PGA's gate node as load, so their ratio
* is well above the unloaded 5.83. They are trimmed with the extracted
* PGA in place, because each femtofarad on a gate node moves the
* quadrature by about 0.04 degrees.
*
* The I/Q ratio follows the R and C corners by an amount set mostly by
* the gate load against the section impedance, because the gate load
* follows neither. The sections sit at the impedance where that spread
* stays within 0.32 dB of zero at the sign-off corners and the
* crossings; at 1.25 times it, the extracted gate load took the spread
* to 0.61 dB. R_I is about 121 ohm, and the 349 ohm shunts to VSS take
* the I gain back down to the Q gain. Being res_high_po as well, the
* shunts keep their ratio to R_I over the corners.
XRIP  AP      IP     VSS  sky130_fd_pr__res_high_po  W=5.73  L=0.85
XRIN  AN      IN     VSS  sky130_fd_pr__res_high_po  W=5.73  L=0.85
XCIP  IP      AN          sky130_fd_pr__cap_mim_m3_1 W=9.32  L=9.32
XCIN  IN      AP          sky130_fd_pr__cap_mim_m3_1 W=9.32  L=9.32
XRSIP IP      VSS    VSS  sky130_fd_pr__res_high_po  W=2.85  L=1.80
XRSIN IN      VSS    VSS  sky130_fd_pr__res_high_po  W=2.85  L=1.80

* ---- Q sections, at +45 degrees ---------------------------------------
* R from the opposite input puts Q 90 degrees ahead of I. R_Q, about
* 352 ohm, sits well above R_I on purpose, because the loaded quadrature
* is stationary over the R and C corners at only one ratio of the two.
XRQP  AN      QP     VSS  sky130_fd_pr__res_high_po  W=5.73  L=4.92
XRQN  AP      QN     VSS  sky130_fd_pr__res_high_po  W=5.73  L=4.92
XCQP  QP      AP          sky130_fd_pr__cap_mim_m3_1 W=14.15 L=14.15
XCQN  QN      AN          sky130_fd_pr__cap_mim_m3_1 W=14.15 L=14.15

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
