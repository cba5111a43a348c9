lowland-vector function: whole macro with the sequencer, 16 phase words

.include fixture.inc
.include sequencer.inc

* KLU factors the macro's matrix in a third of Sparse's time, with the
* same solution, which sets the run time of this transient. Bypass skips
* the devices that hold still between bursts, among them the drawn cell's
* dummies with every terminal on VSS.
.options klu bypass=1

* ---- schedule ---------------------------------------------------------
* Word k is taken on the rising clock edge at edge0 + k hold and judged
* over whole carrier periods from settle after that edge, with the RF
* on from rf_lead before. Word 0 has been in place since the code
* release, four cycles before READY, and each later word is held for as
* many whole cycles as its settling and window need. settle is the
* switch bench's slowest settling at tt, slow and fast (28 ns at slow,
* 2026-12-21) with 10 ns to spare, which holds a word two cycles.
.param freq      = 2.45g
.param amplitude = 89.4m
.param clock     = 20n
.param settle    = 38n
.param ramp      = 500p
.param rf_lead   = 1.75n
.param fall      = 250p
.param periods   = 2
.param window    = {periods / freq}
.param release   = 625n
.param ready     = 705n
.param hold      = {clock * ceil((settle + window + fall) / clock)}
.param edge1     = {max(ready + 2 * clock, release + hold)}
.param edge0     = {edge1 - hold}
.param t_end     = {edge0 + 15 * hold + settle + window + 10p}
.csparam settle    = {settle}
.csparam window    = {window}
.csparam hold      = {hold}
.csparam edge0     = {edge0}
.csparam t_end     = {t_end}
.csparam amplitude = {amplitude}

* ---- RF source, in bursts after READY ---------------------------------
* -20 dBm available from 100 ohm differential. The envelope is a raised
* cosine of the gate ramps, so that a burst starts with no step in the
* carrier or its slope.
VGATE  gate   0      pulse(0 1 {edge0 + settle - rf_lead} {ramp} {fall}
+                          {rf_lead - ramp + window} {hold})
BRF    rf     0      V = {amplitude} * 0.5 * (1 - cos(pi * v(gate)))
+                        * sin(2 * pi * {freq} * time)
ESP    sp     0      rf     0      0.5
ESN    sn     0      rf     0     -0.5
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
* Word k is set on the falling clock edge before the edge that takes it,
* so bit b toggles every 2^b words.
VP3    p3     0      pulse(0 {vdd} {edge0 - clock / 2 + 8 * hold} 100p 100p
+                          {8 * hold - 100p} {16 * hold})
VP2    p2     0      pulse(0 {vdd} {edge0 - clock / 2 + 4 * hold} 100p 100p
+                          {4 * hold - 100p} {8 * hold})
VP1    p1     0      pulse(0 {vdd} {edge0 - clock / 2 + 2 * hold} 100p 100p
+                          {2 * hold - 100p} {4 * hold})
VP0    p0     0      pulse(0 {vdd} {edge0 - clock / 2 + hold} 100p 100p
+                          {hold - 100p} {2 * hold})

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
save sp sn outp outn ready vdd

* The step may grow to 10 ns between bursts, where the timestep control
* has only the clock edges and the code changes to follow.
tran 1n $&t_end 0 10n
let vsrc = v(sp) - v(sn)
let vout = v(outp) - v(outn)
let ready = v(ready)
wrdata function.txt vsrc vout ready

let high = v(vdd)[0]
echo "vdd" > function_params.txt
echo "$&high" >> function_params.txt

* windows, written by wrdata for their full precision
setplot new
let state = vector(16)
let t_start = edge0 + state * hold + settle
let t_stop = t_start + window
let vsrc_amplitude = amplitude + 0 * state
setscale state
wrdata function_windows.txt t_start t_stop vsrc_amplitude
.endc
.end
