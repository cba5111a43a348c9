lowland-vector pga: I-channel PGA phase over its 15 magnitude codes at 2.45 GHz

* The cell is fed from the quadrature generator and loaded by the
* combiner, as in the macro. The other PGA sits on its dummies, so the
* output follows the I channel's code alone.
.include ../netlist/lv_qsg.spice
.include ../netlist/lv_pga_ctl.spice
.include ../netlist/lv_combiner.spice
.include ../netlist/lv_bias.spice
.include fixture.inc

* ---- 100 ohm differential source --------------------------------------
VSP    sp     0      dc 0  ac 0.5
VSN    sn     0      dc 0  ac 0.5 180
RSP    sp     inp    50
RSN    sn     inn    50

* ---- 100 ohm differential load ---------------------------------------
RLP    outp   0      50
RLN    outn   0      50

* ---- controls: I positive, Q idle -------------------------------------
VEN    bias_en 0     {vdd}
VIS    i_s    0      0
VIM3   i_m3   0      0
VIM2   i_m2   0      0
VIM1   i_m1   0      0
VIM0   i_m0   0      0
VQS    q_s    0      0
VQM3   q_m3   0      0
VQM2   q_m2   0      0
VQM1   q_m1   0      0
VQM0   q_m0   0      0

* ---- macro ------------------------------------------------------------
XDUT   inp inn outp outn vdd pref vssi vssq bias_en
+      i_s i_m3 i_m2 i_m1 i_m0 q_s q_m3 q_m2 q_m1 q_m0  lv_macro

.control
set num_threads=1
save outp outn vdd

op
let high = v(vdd)
set high = "$&high"
echo "code s21_re s21_im" > pga.txt

* the counter is a variable, because each ac run opens a new plot
set code = 1
repeat 15
  foreach bit 3 2 1 0
    let weight = 2^$bit
    let level = $high * (floor($code / weight) - 2 * floor($code / (2 * weight)))
    alter VIM$bit dc = $&level
  end
  ac lin 1 2.45e9 2.45e9
  let s21 = 2 * (v(outp) - v(outn))
  let re = real(s21)
  let im = imag(s21)
  echo "$code $&re $&im" >> pga.txt
  let next = $code + 1
  set code = "$&next"
end
.endc
.end
