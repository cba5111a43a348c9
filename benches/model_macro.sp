lowland-vector model: the 16 states on transistors, for the model to match

* The circuit and the decode are those of the states bench, over the
* model's own sweep.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/fixture.inc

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
set wr_singlescale
set wr_vecnames

* ngspice takes a dot into a variable's name, so the extension of each
* table name is a variable of its own
set extension = .txt
save outp outn vdd

* decode table, round(15 cos) and round(15 sin) of 22.5 k degrees
set ai = ( 15 14 11 6 0 -6 -11 -14 -15 -14 -11 -6 0 6 11 14 )
set aq = ( 0 6 11 14 15 14 11 6 0 -6 -11 -14 -15 -14 -11 -6 )

op
let high = v(vdd)
set high = "$&high"

set state = 0
repeat 16
  let next = $state + 1
  set index = "$&next"
  set ci = $ai[$index]
  set cq = $aq[$index]
  let si = $high * ($ci lt 0)
  let sq = $high * ($cq lt 0)
  alter VIS dc = $&si
  alter VQS dc = $&sq
  foreach bit 3 2 1 0
    let weight = 2^$bit
    let bi = $high * (floor(abs($ci) / weight) - 2 * floor(abs($ci) / (2 * weight)))
    let bq = $high * (floor(abs($cq) / weight) - 2 * floor(abs($cq) / (2 * weight)))
    alter VIM$bit dc = $&bi
    alter VQM$bit dc = $&bq
  end
  ac $SWEEP
  let code_i = 0 * real(frequency) + ($ci)
  let code_q = 0 * real(frequency) + ($cq)
  let s21_re = real(2 * (v(outp) - v(outn)))
  let s21_im = imag(2 * (v(outp) - v(outn)))
  wrdata macro_$state$extension code_i code_q s21_re s21_im
  let next = $state + 1
  set state = "$&next"
end
.endc
.end
