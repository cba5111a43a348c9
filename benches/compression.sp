lowland-vector compression: stepped-power transient at the 45-degree state

.include fixture.inc

* KLU factors the macro's matrix in a third of Sparse's time, with the
* same solution, which sets the run time of this transient.
.options klu

* ---- stepped source ---------------------------------------------------
* One power step every 16 carrier periods, so that each step starts on a
* zero crossing of the carrier. Three steps 3 dB apart from -20 dBm set
* the small-signal gain, then 1 dB steps run from -8 to +7 dBm through
* compression. A = sqrt(8 R P) with R = 100 ohm differential.
.param freq   = 2.45e9
.param tstep  = {16 / freq}
.func  plevel(k) {k < 3 ? -20 + 3 * k : -11 + k}
BSRC   src    0      V = sqrt(0.8 * pow(10, plevel(floor(time / tstep)) / 10))
+                        * sin(2 * pi * freq * time)
ESP    sp     0      src 0  0.5
ESN    sn     0      src 0  -0.5
RSP    sp     inp    50
RSN    sn     inn    50

* ---- 100 ohm differential load ---------------------------------------
RLP    outp   0      50
RLN    outn   0      50

* ---- controls: bias on, 45-degree word (I = Q = +11) -----------------
VEN    bias_en 0     {vdd}
VIS    i_s    0      0
VIM3   i_m3   0      {vdd}
VIM2   i_m2   0      0
VIM1   i_m1   0      {vdd}
VIM0   i_m0   0      {vdd}
VQS    q_s    0      0
VQM3   q_m3   0      {vdd}
VQM2   q_m2   0      0
VQM1   q_m1   0      {vdd}
VQM0   q_m0   0      {vdd}

* ---- macro ------------------------------------------------------------
XDUT   inp inn outp outn vdd pref vssi vssq bias_en
+      i_s i_m3 i_m2 i_m1 i_m0 q_s q_m3 q_m2 q_m1 q_m0  lv_macro

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save src outp outn

* 19 steps, -20 to +7 dBm
let period = 1 / 2.45e9
let step = 16 * period
let stop = 19 * step
tran 10p $&stop 0 20p

let vsrc = v(src)
let vout = v(outp) - v(outn)
wrdata compression.txt vsrc vout

* each step is judged over its second half
echo "step t_start t_stop vsrc_amplitude" > compression_steps.txt
let k = 0
while k < 19
  let t0 = (k + 0.5) * step
  let t1 = (k + 1) * step
  if k < 3
    let level = -20 + 3 * k
  else
    let level = -11 + k
  end
  let amplitude = sqrt(0.8 * 10^(level / 10))
  echo "$&k $&t0 $&t1 $&amplitude" >> compression_steps.txt
  let k = k + 1
end
.endc
.end
