lowland-vector model: admittance and noise of each quadrature-generator element

* The model fills in a test circuit for every element of lv_qsg, with its
* output and noise commands, from the netlist that signoff gives it. Each
* element is measured alone, between ports that sit at 0 V, because the
* kit's res_high_po and MIM models have no voltage coefficient.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/fixture.inc
.options sparse

* ---- bias bank, VG probed by an AC current ---------------------------
XPO    iref   pref   vdd    vdd   sky130_fd_pr__pfet_01v8  W=20  L=0.5  nf=2
+      ad=2.90 as=5.80 pd=20.58 ps=41.16
VEN    bias_en 0     {vdd}
XBIAS  iref   bias_en vg    vcas  vcmb  vdd  0  lv_bias
IVG    0      vg     dc 0  ac 1

* ---- elements --------------------------------------------------------
$ELEMENTS

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac $SWEEP
let vg_re = real(v(vg))
let vg_im = imag(v(vg))
wrdata bias_vg.txt vg_re vg_im
$ELEMENT_OUTPUT

$ELEMENT_NOISE
.endc
.end
