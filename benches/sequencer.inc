* ----------------------------------------------------------------------
* sequencer.inc  co-simulated sequencer with kit output buffers
* ----------------------------------------------------------------------
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt lv_bench_sequencer clk en rst_n w5 w4 w3 w2 w1 w0 p3 p2 p1 p0
+ bias_en ready i_s i_m3 i_m2 i_m1 i_m0 q_s q_m3 q_m2 q_m1 q_m0 vdd

* ---- inputs -----------------------------------------------------------
AIN    [clk en rst_n w5 w4 w3 w2 w1 w0 p3 p2 p1 p0]
+      [dclk den drst_n dw5 dw4 dw3 dw2 dw1 dw0 dp3 dp2 dp1 dp0]  lv_to_digital
.model lv_to_digital adc_bridge (in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)

* ---- logic ------------------------------------------------------------
* bit order of the wrapper's two vectors, most significant first
ASEQ   [dw5 dw4 dw3 dw2 dw1 dw0 dp3 dp2 dp1 dp0 den drst_n dclk]
+      [dq_m3 dq_m2 dq_m1 dq_m0 dq_s di_m3 di_m2 di_m1 di_m0 di_s dready dbias_en]
+      lv_sequencer_model
.model lv_sequencer_model d_cosim (simulation="$ROOT/build/cosim/lv_sequencer_cosim.so"
+      delay=300p)

* ---- outputs ----------------------------------------------------------
* Each output leaves through a kit buffer on VDD, as the synthesised
* sequencer's cells would drive the macro.
AOUT   [dq_m3 dq_m2 dq_m1 dq_m0 dq_s di_m3 di_m2 di_m1 di_m0 di_s dready dbias_en]
+      [aq_m3 aq_m2 aq_m1 aq_m0 aq_s ai_m3 ai_m2 ai_m1 ai_m0 ai_s aready abias_en]
+      lv_to_analog
.model lv_to_analog dac_bridge (out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
XBQ3   aq_m3    0 0 vdd vdd q_m3    sky130_fd_sc_hd__buf_2
XBQ2   aq_m2    0 0 vdd vdd q_m2    sky130_fd_sc_hd__buf_2
XBQ1   aq_m1    0 0 vdd vdd q_m1    sky130_fd_sc_hd__buf_2
XBQ0   aq_m0    0 0 vdd vdd q_m0    sky130_fd_sc_hd__buf_2
XBQS   aq_s     0 0 vdd vdd q_s     sky130_fd_sc_hd__buf_2
XBI3   ai_m3    0 0 vdd vdd i_m3    sky130_fd_sc_hd__buf_2
XBI2   ai_m2    0 0 vdd vdd i_m2    sky130_fd_sc_hd__buf_2
XBI1   ai_m1    0 0 vdd vdd i_m1    sky130_fd_sc_hd__buf_2
XBI0   ai_m0    0 0 vdd vdd i_m0    sky130_fd_sc_hd__buf_2
XBIS   ai_s     0 0 vdd vdd i_s     sky130_fd_sc_hd__buf_2
XBRD   aready   0 0 vdd vdd ready   sky130_fd_sc_hd__buf_2
XBEN   abias_en 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
.ends lv_bench_sequencer
