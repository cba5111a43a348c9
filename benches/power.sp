lowland-vector power: active supply power with the bias on

.include fixture.inc

* ---- 100 ohm differential source, idle --------------------------------
RSP    inp    0      50
RSN    inn    0      50

* ---- 100 ohm differential load ---------------------------------------
RLP    outp   0      50
RLN    outn   0      50

* ---- controls: bias on, 45-degree word --------------------------------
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
save vdd i(VDD) i(VMI) i(VMQ) xdut.xcore.vg xdut.xcore.vcas xdut.xcore.vcmb xdut.xcore.sump
tran 1n 300n
meas tran idd avg i(VDD) from=100n to=300n
if idd < 0
  let p_mw = -idd * v(vdd)[0] * 1e3
  echo "p_mw = $&p_mw"
end

* operating point, for diagnosis
meas tran itail_i avg i(VMI) from=100n to=300n
meas tran itail_q avg i(VMQ) from=100n to=300n
let itail_i_ma = itail_i * 1e3
let itail_q_ma = itail_q * 1e3
let vg = xdut.xcore.vg[length(time) - 1]
let vcas = xdut.xcore.vcas[length(time) - 1]
let vcmb = xdut.xcore.vcmb[length(time) - 1]
let vsum = xdut.xcore.sump[length(time) - 1]
echo "itail_i_ma = $&itail_i_ma"
echo "itail_q_ma = $&itail_q_ma"
echo "vg = $&vg"
echo "vcas = $&vcas"
echo "vcmb = $&vcmb"
echo "vsum = $&vsum"
.endc
.end
