lowland-vector noise: noise figure at 2.45 GHz, 45-degree state

.include fixture.inc
.options sparse

* ---- 100 ohm differential source --------------------------------------
* Source and load resistors are noiseless here, so the output noise is
* the macro's own and the source's share is added at 290 K below.
VSP    sp     0      dc 0  ac 0.5
ESN    sn     0      sp 0  -1
RSP    sp     inp    50    noisy=0
RSN    sn     inn    50    noisy=0

* ---- 100 ohm differential load ---------------------------------------
RLP    outp   0      50    noisy=0
RLN    outn   0      50    noisy=0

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

ac lin 1 2.45e9 2.45e9
let gain_v2 = mag(v(outp) - v(outn))^2
set gain_v2 = "$&gain_v2"

noise v(outp, outn) VSP lin 1 2.45e9 2.45e9
let macro_v2 = onoise_spectrum^2
let source_v2 = 4 * 1.380649e-23 * 290 * 100 * $gain_v2
let nf_db = 10 * log10(1 + macro_v2 / source_v2)
echo "nf_db = $&nf_db"
.endc
.end
