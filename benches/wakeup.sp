lowland-vector wakeup: tail currents after EN, sequencer co-simulated

.include fixture.inc
.include sequencer.inc

* KLU factors the macro's matrix in a third of Sparse's time, with the
* same solution, which sets the run time of this transient.
.options klu

* ---- RF input off -----------------------------------------------------
RSP    inp    0      50
RSN    inn    0      50
RLP    outp   0      50
RLN    outn   0      50

* ---- 50 MHz clock, reset and enable ----------------------------------
VCLK   clks   0      pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
RCLK   clks   clk    50
CCLK   clk    0      5f
VRST   rst_n  0      pwl(0 0 40n 0 40.1n {vdd})
VEN    en     0      pwl(0 0 100n 0 100.1n {vdd})

* ---- pins: WAIT set per run, PHASE at the 45-degree word -------------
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
save en ready i_m3 i(VMI) i(VMQ) vdd

* the final value is the mean of the last 100 ns of each run
op
let high = v(vdd)
set high = "$&high"
echo "vdd final_window" > wakeup_params.txt
echo "$high 100e-9" >> wakeup_params.txt

* ---- run a: WAIT = 24, the floor -------------------------------------
tran 100p 1.3u 0 500p
* the MSB line of the I word marks the code release
let release = v(i_m3)
let itail_i = i(VMI)
let itail_q = i(VMQ)
wrdata wakeup_a.txt en ready release itail_i itail_q

* ---- run b: WAIT = 63, the longest count -----------------------------
alter VW5 dc = $high
alter VW2 dc = $high
alter VW1 dc = $high
alter VW0 dc = $high
tran 100p 1.8u 0 500p
let release = v(i_m3)
let itail_i = i(VMI)
let itail_q = i(VMQ)
wrdata wakeup_b.txt en ready release itail_i itail_q
.endc
.end
