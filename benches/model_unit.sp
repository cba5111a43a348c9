lowland-vector model: I-channel PGA transconductance of each group alone, for a mismatch run

* The macro without its quadrature generator: both PGAs on the combiner
* as in lv_core, the Q channel muted. Each summing node is shorted to
* ground for AC through its own ammeter, so the ammeters read the I PGA's
* short-circuit current while the combiner holds the DC levels.
.include fixture.inc

* ---- bias bank --------------------------------------------------------
XPO    iref   pref   vdd    vdd   sky130_fd_pr__pfet_01v8  W=20  L=0.5  nf=2
+      ad=2.90 as=5.80 pd=20.58 ps=41.16
VEN    bias_en 0     {vdd}
XBIAS  iref   bias_en vg    vcas  vcmb  vdd  0  lv_bias

* ---- combiner and the 100 ohm differential load ----------------------
XCMB   sump   sumn   outp   outn  vcmb  vdd  0  lv_combiner
RLP    outp   0      50
RLN    outn   0      50

* ---- I channel, gates driven from VG ---------------------------------
VIS    i_s    0      0
VIM3   i_m3   0      0
VIM2   i_m2   0      0
VIM1   i_m1   0      0
VIM0   i_m0   0      0
XCTLI  i_s i_m3 i_m2 i_m1 i_m0 ip3 ip2 ip1 ip0 in3 in2 in1 in0 id3 id2 id1 id0
+      vcas vdd 0  lv_pga_ctl
XPGAI  gip gin sump sumn vssi ip3 ip2 ip1 ip0 in3 in2 in1 in0 id3 id2 id1 id0
+      0  lv_pga
VGP    gip    vg     dc 0  ac 0.5
VGN    gin    vg     dc 0  ac 0.5 180

* ---- Q channel, muted ------------------------------------------------
XCTLQ  0 0 0 0 0 qp3 qp2 qp1 qp0 qn3 qn2 qn1 qn0 qd3 qd2 qd1 qd0
+      vcas vdd 0  lv_pga_ctl
XPGAQ  vg vg sump sumn vssq qp3 qp2 qp1 qp0 qn3 qn2 qn1 qn0 qd3 qd2 qd1 qd0
+      0  lv_pga

* ---- AC shorts of the summing nodes ----------------------------------
* 1 F is open at DC and a few tens of picoohms at 2.45 GHz.
VSHP   sump   shortp 0
VSHN   sumn   shortn 0
CSHP   shortp 0      1
CSHN   shortn 0      1

.control
set num_threads=1
save gip gin vdd vshp#branch vshn#branch

op
let high = v(vdd)
set high = "$&high"
echo "code g_re g_im" > unit.txt

* idle, then each group alone with either sign
foreach code 0 1 2 4 8 -1 -2 -4 -8
  let word = $code
  let sign = $high * (word lt 0)
  alter VIS dc = $&sign
  foreach bit 3 2 1 0
    let weight = 2^$bit
    let level = $high * (floor(abs(word) / weight) - 2 * floor(abs(word) / (2 * weight)))
    alter VIM$bit dc = $&level
  end
  ac lin 1 2.45e9 2.45e9

  * differential current out of the PGA over the differential gate voltage
  let g = 0.5 * (i(vshp) - i(vshn)) / (v(gip) - v(gin))
  let g_re = real(g)
  let g_im = imag(g)
  echo "$code $&g_re $&g_im" >> unit.txt
end
.endc
.end
