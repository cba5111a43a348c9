lowland-vector states: AC gain, phase and input match of the 16 states at 2.45 GHz

.include fixture.inc

* ---- 100 ohm differential source --------------------------------------
VSP    sp     0      dc 0  ac 0.5
VSN    sn     0      dc 0  ac 0.5 180
RSP    sp     inp    50
RSN    sn     inn    50

* ---- 100 ohm differential load ---------------------------------------
RLP    outp   0      50
RLN    outn   0      50

* ---- static controls --------------------------------------------------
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
save outp outn vdd sp sn inp inn vsp#branch vsn#branch
* gate lines of both PGAs, for the off-line margin
set lines = ( ip3 ip2 ip1 ip0 in3 in2 in1 in0 id3 id2 id1 id0 qp3 qp2 qp1 qp0 qn3 qn2 qn1 qn0 qd3 qd2 qd1 qd0 )
foreach line $lines
  save xdut.xcore.$line
end

* decode table, round(15 cos) and round(15 sin) of 22.5 k degrees
set ai = ( 15 14 11 6 0 -6 -11 -14 -15 -14 -11 -6 0 6 11 14 )
set aq = ( 0 6 11 14 15 14 11 6 0 -6 -11 -14 -15 -14 -11 -6 )

op
let high = v(vdd)
set high = "$&high"
echo "state s21_re s21_im vs_re vs_im vin_re vin_im iin_re iin_im" > states.txt
set header = state
foreach line $lines
  set header = "$header $line"
end
echo "$header" > lines.txt

set state = 0
repeat 16
  let next = $state + 1
  set index = "$&next"
  let ci = $ai[$index]
  let cq = $aq[$index]
  let si = $high * (ci lt 0)
  let sq = $high * (cq lt 0)
  alter VIS dc = $&si
  alter VQS dc = $&sq
  foreach bit 3 2 1 0
    let weight = 2^$bit
    let bi = $high * (floor(abs(ci) / weight) - 2 * floor(abs(ci) / (2 * weight)))
    let bq = $high * (floor(abs(cq) / weight) - 2 * floor(abs(cq) / (2 * weight)))
    alter VIM$bit dc = $&bi
    alter VQM$bit dc = $&bq
  end

  * The AC analysis keeps no DC levels, so the operating point is taken
  * once more for the lines, in the four states that turn every line of
  * both PGAs on in one of them and off in another.
  let leveled = $state eq 0 | $state eq 4 | $state eq 8 | $state eq 12
  if leveled
    op
    set row = $state
    foreach line $lines
      let level = v(xdut.xcore.$line)
      set row = "$row $&level"
    end
    echo "$row" >> lines.txt
  end

  ac lin 1 2.45e9 2.45e9
  let s21 = 2 * (v(outp) - v(outn))
  let re = real(s21)
  let im = imag(s21)

  * The source EMF goes in too, so that the measurement can check the
  * current against the voltage across the 100 ohm source.
  let vs = v(sp) - v(sn)
  let vin = v(inp) - v(inn)
  let iin = (i(vsn) - i(vsp)) / 2
  let vs_re = real(vs)
  let vs_im = imag(vs)
  let vin_re = real(vin)
  let vin_im = imag(vin)
  let iin_re = real(iin)
  let iin_im = imag(iin)
  echo "$state $&re $&im $&vs_re $&vs_im $&vin_re $&vin_im $&iin_re $&iin_im" >> states.txt
  let next = $state + 1
  set state = "$&next"
end
.endc
.end
