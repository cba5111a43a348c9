lowland-vector function: whole macro with the sequencer, 16 phase words

.include fixture.inc
.include sequencer.inc

* KLU factors the macro's matrix in a third of Sparse's time, with the
* same solution, which sets the run time of this transient.
.options klu

* ---- RF source, on after READY ----------------------------------------
* -20 dBm available from 100 ohm differential, from 725 ns
VSP    sp     0      sin(0  44.7m 2.45g 725n)
VSN    sn     0      sin(0 -44.7m 2.45g 725n)
RSP    sp     inp    50
RSN    sn     inn    50
RLP    outp   0      50
RLN    outn   0      50

* ---- 50 MHz clock, reset and enable ----------------------------------
VCLK   clks   0      pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
RCLK   clks   clk    50
CCLK   clk    0      5f
VRST   rst_n  0      pwl(0 0 40n 0 40.1n {vdd})
VEN    en     0      pwl(0 0 100n 0 100.1n {vdd})

* ---- WAIT = 24 ---------------------------------------------------------
VW5    w5     0      0
VW4    w4     0      {vdd}
VW3    w3     0      {vdd}
VW2    w2     0      0
VW1    w1     0      0
VW0    w0     0      0

* ---- PHASE words ------------------------------------------------------
* Word k is set on the falling clock edge at 735 + 20 k ns and taken on
* the next rising edge.
VP3    p3     0      pwl(0 0 895n 0 895.1n {vdd})
VP2    p2     0      pwl(0 0 815n 0 815.1n {vdd} 895n {vdd} 895.1n 0 975n 0
+      975.1n {vdd})
VP1    p1     0      pwl(0 0 775n 0 775.1n {vdd} 815n {vdd} 815.1n 0 855n 0
+      855.1n {vdd} 895n {vdd} 895.1n 0 935n 0 935.1n {vdd}
+      975n {vdd} 975.1n 0 1015n 0 1015.1n {vdd})
VP0    p0     0      pwl(0 0 755n 0 755.1n {vdd} 775n {vdd} 775.1n 0 795n 0
+      795.1n {vdd} 815n {vdd} 815.1n 0 835n 0 835.1n {vdd}
+      855n {vdd} 855.1n 0 875n 0 875.1n {vdd} 895n {vdd} 895.1n 0
+      915n 0 915.1n {vdd} 935n {vdd} 935.1n 0 955n 0 955.1n {vdd}
+      975n {vdd} 975.1n 0 995n 0 995.1n {vdd} 1015n {vdd} 1015.1n 0
+      1035n 0 1035.1n {vdd})

* ---- sequencer and macro ----------------------------------------------
XSEQ   clk en rst_n w5 w4 w3 w2 w1 w0 p3 p2 p1 p0
+      bias_en ready i_s i_m3 i_m2 i_m1 i_m0 q_s q_m3 q_m2 q_m1 q_m0 vdd
+      lv_bench_sequencer
XDUT   inp inn outp outn vdd pref vssi vssq bias_en
+      i_s i_m3 i_m2 i_m1 i_m0 q_s q_m3 q_m2 q_m1 q_m0  lv_macro

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save sp sn outp outn ready

tran 1n 1065n
let vsrc = v(sp) - v(sn)
let vout = v(outp) - v(outn)
wrdata function.txt vsrc vout

* each word is judged from 8 to 18 ns after the edge that takes it, and
* only if READY rose before the first RF window
meas tran t_ready when v(ready)=0.9 rise=1
if t_ready > 0 & t_ready < 725n
  echo "state t_start t_stop" > function_windows.txt
  let k = 0
  while k < 16
    let t0 = (753 + 20 * k) * 1n
    let t1 = (763 + 20 * k) * 1n
    echo "$&k $&t0 $&t1" >> function_windows.txt
    let k = k + 1
  end
end
.endc
.end
