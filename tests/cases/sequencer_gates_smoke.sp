sequencer gates smoke: idle supply current with EN low, then wake-up
* ----------------------------------------------------------------------
* sequencer_gates_smoke.sp  synthesised sequencer as kit cells at tt
* ----------------------------------------------------------------------
* Run from the repository root after the synthesis build.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/synth/lv_sequencer.spice
.temp 27

* ---- supply and clock ------------------------------------------------
VDD    vdd      0    1.8
VCLK   clk_src  0    PULSE(0 1.8 5n 100p 100p 9.9n 20n)
RCLK   clk_src  clk  50

* ---- control pins ----------------------------------------------------
* RST_N is pulsed low at the start, EN rises at 1.3 us after the idle window
VRST   rst_src  0    PWL(0 1.8  10n 1.8  10.1n 0  40n 0  40.1n 1.8)
REST   rst_src  rst_n  50
VEN    en_src   0    PWL(0 0  1303n 0  1303.1n 1.8)
REN    en_src   en   50

* WAIT = 24, PHASE = 2
XSEQ   clk rst_n en
+      0 vdd vdd 0 0 0
+      0 0 vdd 0
+      bias_en ready i_s i_m3 i_m2 i_m1 i_m0 q_s q_m3 q_m2 q_m1 q_m0
+      vdd 0 lv_sequencer

* ---- output loads ----------------------------------------------------
* gate-line decoder inputs and wiring
CBIAS  bias_en  0  20f
CREADY ready    0  20f
CIS    i_s      0  20f
CIM3   i_m3     0  20f
CIM2   i_m2     0  20f
CIM1   i_m1     0  20f
CIM0   i_m0     0  20f
CQS    q_s      0  20f
CQM3   q_m3     0  20f
CQM2   q_m2     0  20f
CQM1   q_m1     0  20f
CQM0   q_m0     0  20f

.control
set num_threads=1
option noinit
option klu
save i(VDD) v(en) v(ready)
* the supply current is negative, so a positive value marks a failed measure
let idd     = 1
let idd_on  = 1
let t_en    = -1
let t_ready = -1

* A 1 ns step limit keeps the run short, and the source breakpoints still
* resolve the 100 ps clock edges.
tran 1n 2u

* ---- idle current, EN low --------------------------------------------
meas tran idd avg i(VDD) from=250n to=1250n
if idd gt 0
  echo "error: idle current measure failed"
  quit 1
end
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"

* ---- wake-up ---------------------------------------------------------
meas tran t_en    when v(en)=0.9    rise=1
meas tran t_ready when v(ready)=0.9 rise=1
if t_en lt 0 | t_ready lt 0
  echo "error: READY never rose"
  quit 1
end
let ready_rise_ns = (t_ready - t_en) * 1e9
echo "ready_rise_ns = $&ready_rise_ns"

* ---- clocked current in ON -------------------------------------------
meas tran idd_on avg i(VDD) from=1920n to=2000n
if idd_on lt 0
  let idd_on_ua = -idd_on * 1e6
  echo "idd_on_ua = $&idd_on_ua"
end
quit 0
.endc
.end
