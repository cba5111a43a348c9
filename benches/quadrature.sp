lowland-vector quadrature: Q alone against I alone at 2.45 GHz

.include fixture.inc

* ---- 100 ohm differential source --------------------------------------
VSP    sp     0      dc 0  ac 0.5
VSN    sn     0      dc 0  ac 0.5 180
RSP    sp     inp    50
RSN    sn     inn    50

* ---- 100 ohm differential load ---------------------------------------
RLP    outp   0      50
RLN    outn   0      50

* ---- static controls, I alone at +15 ---------------------------------
VEN    bias_en 0     {vdd}
VIS    i_s    0      0
VIM3   i_m3   0      {vdd}
VIM2   i_m2   0      {vdd}
VIM1   i_m1   0      {vdd}
VIM0   i_m0   0      {vdd}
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
echo "channel s21_re s21_im" > quadrature.txt

* channel 0 is I alone, channel 1 is Q alone, each with the other
* magnitude at 0 so that its PGA sits on its dummies
set channel = 0
repeat 2
  let on = $high * ($channel eq 1)
  let off = $high * ($channel eq 0)
  foreach bit 3 2 1 0
    alter VIM$bit dc = $&off
    alter VQM$bit dc = $&on
  end
  ac lin 1 2.45e9 2.45e9
  let s21 = 2 * (v(outp) - v(outn))
  let re = real(s21)
  let im = imag(s21)
  echo "$channel $&re $&im" >> quadrature.txt

  let next = $channel + 1
  set channel = "$&next"
end
.endc
.end
