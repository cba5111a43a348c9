sequencer cosim smoke: wake-up with WAIT = 24 and PHASE = 2
* ----------------------------------------------------------------------
* sequencer_cosim_smoke.sp  Verilator sequencer through d_cosim
* ----------------------------------------------------------------------
* Run from the repository root after the cosim build.

* ---- stimulus --------------------------------------------------------
VCLK   clk     0  PULSE(0 1.8 5n 100p 100p 9.9n 20n)
VRST   rst_n   0  PWL(0 0  40n 0  40.1n 1.8)
VEN    en      0  PWL(0 0 103n 0 103.1n 1.8)
VHIGH  high    0  1.8
VLOW   low     0  0

* ---- bridges into the digital domain ---------------------------------
ACLOCK [clk en rst_n high low] [dclk den drst_n dhigh dlow] to_digital
.model to_digital adc_bridge (in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)

* ---- sequencer -------------------------------------------------------
* WAIT = 011000, PHASE = 0010, node order as in the wrapper's table
ASEQ [dlow dhigh dhigh dlow dlow dlow  dlow dlow dhigh dlow  den drst_n dclk]
+    [dq_m3 dq_m2 dq_m1 dq_m0 dq_s di_m3 di_m2 di_m1 di_m0 di_s dready dbias_en]
+    sequencer
.model sequencer d_cosim (simulation="build/cosim/lv_sequencer_cosim.so" delay=300p)

* ---- outputs ---------------------------------------------------------
AOUT   [dq_m3 dq_m2 dq_m1 dq_m0 dq_s di_m3 di_m2 di_m1 di_m0 di_s dready dbias_en]
+      [q_m3  q_m2  q_m1  q_m0  q_s  i_m3  i_m2  i_m1  i_m0  i_s  ready  bias_en]
+      to_analog
.model to_analog dac_bridge (out_low=0 out_high=1.8 t_rise=100p t_fall=100p)

.control
set num_threads=1
option noinit
let t_en      = -1
let t_bias_en = -1
let t_release = -1
let t_ready   = -1

tran 100p 900n

* ---- edges -----------------------------------------------------------
let magnitudes = v(i_m3) + v(i_m2) + v(i_m1) + v(i_m0) + v(q_m3) + v(q_m2) + v(q_m1) + v(q_m0)
meas tran t_en      when v(en)=0.9      rise=1
meas tran t_bias_en when v(bias_en)=0.9 rise=1
meas tran t_release when magnitudes=0.9 rise=1
meas tran t_ready   when v(ready)=0.9   rise=1

* ---- figures ---------------------------------------------------------
if t_en < 0
  echo "error: EN edge not found"
  quit 1
end
if t_bias_en > 0
  let bias_en_after_en_ns = (t_bias_en - t_en) * 1e9
  echo "bias_en_after_en_ns = $&bias_en_after_en_ns"
end
if t_release > 0
  let release_after_en_ns = (t_release - t_en) * 1e9
  echo "release_after_en_ns = $&release_after_en_ns"
end
if t_ready < 0
  echo "error: READY never rose"
  quit 1
end
let ready_after_en_ns = (t_ready - t_en) * 1e9
echo "ready_after_en_ns = $&ready_after_en_ns"

* signed levels at the end of the run, 11 and 11 for PHASE = 2
let last = length(time) - 1
let level_i = (1 - 2 * (v(i_s)[last] gt 0.9)) * ((v(i_m3)[last] gt 0.9) * 8 + (v(i_m2)[last] gt 0.9) * 4 + (v(i_m1)[last] gt 0.9) * 2 + (v(i_m0)[last] gt 0.9))
let level_q = (1 - 2 * (v(q_s)[last] gt 0.9)) * ((v(q_m3)[last] gt 0.9) * 8 + (v(q_m2)[last] gt 0.9) * 4 + (v(q_m1)[last] gt 0.9) * 2 + (v(q_m0)[last] gt 0.9))
echo "level_i = $&level_i"
echo "level_q = $&level_q"
if t_bias_en < 0 | t_release < 0
  quit 1
end
quit 0
.endc
.end
