lowland-vector model: combiner transimpedance with both PGAs muted as its DC load

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/fixture.inc
.include core_wiring_combiner.spice
.options sparse

* ---- bias bank --------------------------------------------------------
XPO    iref   pref   vdd    vdd   sky130_fd_pr__pfet_01v8  W=20  L=0.5  nf=2
+      ad=2.90 as=5.80 pd=20.58 ps=41.16
VEN    bias_en 0     {vdd}
XBIAS  iref   bias_en vg    vcas  vcmb  vdd  0  lv_bias

* ---- combiner and the 100 ohm differential load ----------------------
XCMB   sump   sumn   outp   outn  vcmb  vdd  0  lv_combiner
RLP    outp   0      50    noisy=0
RLN    outn   0      50    noisy=0

* ---- both PGAs muted, gates at VG ------------------------------------
XCTLI  0 0 0 0 0 ip3 ip2 ip1 ip0 in3 in2 in1 in0 id3 id2 id1 id0
+      vcas vdd 0  lv_pga_ctl
XPGAI  vg vg sump sumn vssi ip3 ip2 ip1 ip0 in3 in2 in1 in0 id3 id2 id1 id0
+      0  lv_pga
XCTLQ  0 0 0 0 0 qp3 qp2 qp1 qp0 qn3 qn2 qn1 qn0 qd3 qd2 qd1 qd0
+      vcas vdd 0  lv_pga_ctl
XPGAQ  vg vg sump sumn vssq qp3 qp2 qp1 qp0 qn3 qn2 qn1 qn0 qd3 qd2 qd1 qd0
+      0  lv_pga

* ---- unit differential current into the summing nodes ----------------
ISP    0      sump   dc 0  ac 1
ISN    0      sumn   dc 0  ac 1 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save sump sumn outp outn vg vcas vcmb

op
let sump = v(sump)
let sumn = v(sumn)
let vg = v(vg)
let vcmb = v(vcmb)
echo "sump sumn vg vcmb" > combiner_op.txt
echo "$&sump $&sumn $&vg $&vcmb" >> combiner_op.txt

ac $SWEEP
let out_re = real(v(outp) - v(outn))
let out_im = imag(v(outp) - v(outn))
let sump_re = real(v(sump))
let sump_im = imag(v(sump))
let sumn_re = real(v(sumn))
let sumn_im = imag(v(sumn))
wrdata combiner.txt out_re out_im sump_re sump_im sumn_re sumn_im

let run_noise = $NOISE
if run_noise
  save all
  noise v(outp, outn) ISP $SWEEP 1
  wrdata combiner_noise.txt all
end
.endc
.end
