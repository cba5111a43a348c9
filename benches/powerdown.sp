lowland-vector powerdown: supply current with EN low and the clock running

.include fixture.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/synth/lv_sequencer.spice

* KLU factors the macro's matrix in a third of Sparse's time, with the
* same solution, which sets the run time of this transient.
.options klu

* ---- RF ports idle ----------------------------------------------------
RSP    inp    0      50
RSN    inn    0      50
RLP    outp   0      50
RLN    outn   0      50

* ---- 50 MHz clock, reset pulse, EN held low --------------------------
VCLK   clks   0      pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
RCLK   clks   clk    50
CCLK   clk    0      5f
VRST   rst_n  0      pwl(0 0 40n 0 40.1n {vdd})
VEN    en     0      0

* ---- WAIT = 24, PHASE = 2 --------------------------------------------
VW5    w5     0      0
VW4    w4     0      {vdd}
VW3    w3     0      {vdd}
VW2    w2     0      0
VW1    w1     0      0
VW0    w0     0      0
VP3    p3     0      0
VP2    p2     0      0
VP1    p1     0      {vdd}
VP0    p0     0      0

* ---- sequencer as kit cells, and the macro ----------------------------
XSEQ   clk rst_n en w5 w4 w3 w2 w1 w0 p3 p2 p1 p0
+      bias_en ready i_s i_m3 i_m2 i_m1 i_m0 q_s q_m3 q_m2 q_m1 q_m0
+      vdd 0  lv_sequencer
XDUT   inp inn outp outn vdd pref vssi vssq bias_en
+      i_s i_m3 i_m2 i_m1 i_m0 q_s q_m3 q_m2 q_m1 q_m0  lv_macro

.control
set num_threads=1
save i(VDD) bias_en

* 50 clock periods after reset, with no initial operating point held over
tran 100p 1.2u 0 1n
meas tran idd avg i(VDD) from=200n to=1.2u
meas tran bias_en_max max v(bias_en) from=200n to=1.2u
if idd < 0
  let idd_ua = -idd * 1e6
  echo "idd_ua = $&idd_ua"
end
.endc
.end
