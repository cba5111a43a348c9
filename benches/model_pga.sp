lowland-vector model: short-circuit output current of the PGA at each code

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/fixture.inc
.include core_wiring_pga.spice
.options sparse

* ---- bias bank --------------------------------------------------------
XPO    iref   pref   vdd    vdd   sky130_fd_pr__pfet_01v8  W=20  L=0.5  nf=2
+      ad=2.90 as=5.80 pd=20.58 ps=41.16
VEN    bias_en 0     {vdd}
XBIAS  iref   bias_en vg    vcas  vcmb  vdd  0  lv_bias

* ---- I channel, nets as in lv_core -----------------------------------
VIS    i_s    0      0
VIM3   i_m3   0      0
VIM2   i_m2   0      0
VIM1   i_m1   0      0
VIM0   i_m0   0      0
XCTLI  i_s i_m3 i_m2 i_m1 i_m0 ip3 ip2 ip1 ip0 in3 in2 in1 in0 id3 id2 id1 id0
+      vcas vdd 0  lv_pga_ctl
XPGAI  gip gin outp outn vssi ip3 ip2 ip1 ip0 in3 in2 in1 in0 id3 id2 id1 id0
+      0  lv_pga

* ---- gates driven from VG --------------------------------------------
* The sources sit in series with VG, so the gates take the bias bank's
* own DC level. Their AC current also stirs VG a little, which is why the
* gate voltages are measured rather than taken as set.
VGP    gip    vg     dc 0  ac 0.5
VGN    gin    vg     dc 0  ac 0.5 180

* ---- outputs held at the summing-node level --------------------------
* The combiner block sets the levels. The sense resistors turn the
* output noise current into a voltage and make no noise of their own.
RSP    outp   holdp  $SENSE_OHM  noisy=0
RSN    outn   holdn  $SENSE_OHM  noisy=0
VOP    holdp  0      dc $SUMP_LEVEL  ac 0
VON    holdn  0      dc $SUMN_LEVEL  ac 0 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ngspice takes a dot into a variable's name, so the extension of each
* table name is a variable of its own
set extension = .txt
save gip gin outp outn vdd vg vcas vcmb vgp#branch vgn#branch vop#branch von#branch vmi#branch

op
let high = v(vdd)
set high = "$&high"
let vg = v(vg)
let vcas = v(vcas)
let iop = i(vop)
let ion = i(von)
let itail = i(vmi)
echo "vg vcas iop ion itail" > pga_op.txt
echo "$&vg $&vcas $&iop $&ion $&itail" >> pga_op.txt

* idle, each group alone with either sign, then full scale for the check
* of the sum
set index = 0
foreach code 0 1 2 4 8 -1 -2 -4 -8 15 -15
  let word = $code
  let sign = $high * (word lt 0)
  alter VIS dc = $&sign
  foreach bit 3 2 1 0
    let weight = 2^$bit
    let level = $high * (floor(abs(word) / weight) - 2 * floor(abs(word) / (2 * weight)))
    alter VIM$bit dc = $&level
  end

  * gates driven, outputs held
  alter @VGP[acmag] = 0.5
  alter @VGN[acmag] = 0.5
  alter @VOP[acmag] = 0
  alter @VON[acmag] = 0
  ac $SWEEP
  let code = 0 * real(frequency) + ($code)
  let gp_re = real(v(gip))
  let gp_im = imag(v(gip))
  let gn_re = real(v(gin))
  let gn_im = imag(v(gin))
  let igp_re = -real(i(vgp))
  let igp_im = -imag(i(vgp))
  let ign_re = -real(i(vgn))
  let ign_im = -imag(i(vgn))
  let iop_re = real(i(vop))
  let iop_im = imag(i(vop))
  let ion_re = real(i(von))
  let ion_im = imag(i(von))
  wrdata pga_$index$extension code gp_re gp_im gn_re gn_im igp_re igp_im ign_re ign_im iop_re iop_im ion_re ion_im

  * outputs driven, gates held
  alter @VGP[acmag] = 0
  alter @VGN[acmag] = 0
  alter @VOP[acmag] = 0.5
  alter @VON[acmag] = 0.5
  ac $SWEEP
  let code = 0 * real(frequency) + ($code)
  let op_re = real(v(outp))
  let op_im = imag(v(outp))
  let on_re = real(v(outn))
  let on_im = imag(v(outn))
  let igp_re = -real(i(vgp))
  let igp_im = -imag(i(vgp))
  let ign_re = -real(i(vgn))
  let ign_im = -imag(i(vgn))
  let iop_re = real(i(vop))
  let iop_im = imag(i(vop))
  let ion_re = real(i(von))
  let ion_im = imag(i(von))
  wrdata pga_output_$index$extension code op_re op_im on_re on_im igp_re igp_im ign_re ign_im iop_re iop_im ion_re ion_im
  let next = $index + 1
  set index = "$&next"
end

* ---- noise at the 45-degree word (+11) -------------------------------
let run_noise = $NOISE
if run_noise
  save all
  alter @VGP[acmag] = 0.5
  alter @VGN[acmag] = 0.5
  alter @VOP[acmag] = 0
  alter @VON[acmag] = 0
  alter VIS dc = 0
  alter VIM3 dc = $high
  alter VIM2 dc = 0
  alter VIM1 dc = $high
  alter VIM0 dc = $high
  noise v(outp, outn) VGP $SWEEP 1
  wrdata pga_noise.txt all
end
.endc
.end
