lowland-vector switch: output phase and tail currents across phase word changes

.include fixture.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* KLU factors the macro's matrix in a third of Sparse's time, with the
* same solution, which sets the run time of this transient.
.options klu

* ---- RF source, on from the start ------------------------------------
* -20 dBm available from 100 ohm differential
VSP    sp     0      sin(0  44.7m 2.45g)
VSN    sn     0      sin(0 -44.7m 2.45g)
RSP    sp     inp    50
RSN    sn     inn    50
RLP    outp   0      50
RLN    outn   0      50

* ---- bias on ----------------------------------------------------------
VEN    bias_en 0     {vdd}

* ---- code pins ----------------------------------------------------------
* Each run sets these sources from the decode table below. Every pin is
* driven through a kit buffer on VDD, as the sequencer's outputs are.
VIS    dis    0      pwl(0 0)
VIM3   dim3   0      pwl(0 0)
VIM2   dim2   0      pwl(0 0)
VIM1   dim1   0      pwl(0 0)
VIM0   dim0   0      pwl(0 0)
VQS    dqs    0      pwl(0 0)
VQM3   dqm3   0      pwl(0 0)
VQM2   dqm2   0      pwl(0 0)
VQM1   dqm1   0      pwl(0 0)
VQM0   dqm0   0      pwl(0 0)
XBIS   dis    0 0 vdd vdd i_s    sky130_fd_sc_hd__buf_2
XBI3   dim3   0 0 vdd vdd i_m3   sky130_fd_sc_hd__buf_2
XBI2   dim2   0 0 vdd vdd i_m2   sky130_fd_sc_hd__buf_2
XBI1   dim1   0 0 vdd vdd i_m1   sky130_fd_sc_hd__buf_2
XBI0   dim0   0 0 vdd vdd i_m0   sky130_fd_sc_hd__buf_2
XBQS   dqs    0 0 vdd vdd q_s    sky130_fd_sc_hd__buf_2
XBQ3   dqm3   0 0 vdd vdd q_m3   sky130_fd_sc_hd__buf_2
XBQ2   dqm2   0 0 vdd vdd q_m2   sky130_fd_sc_hd__buf_2
XBQ1   dqm1   0 0 vdd vdd q_m1   sky130_fd_sc_hd__buf_2
XBQ0   dqm0   0 0 vdd vdd q_m0   sky130_fd_sc_hd__buf_2

* ---- macro ------------------------------------------------------------
XDUT   inp inn outp outn vdd pref vssi vssq bias_en
+      i_s i_m3 i_m2 i_m1 i_m0 q_s q_m3 q_m2 q_m1 q_m0  lv_macro

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save sp sn outp outn i(VMI) i(VMQ) q_m3 i_s vdd

* decode table, round(15 cos) and round(15 sin) of 22.5 k degrees
set ai = ( 15 14 11 6 0 -6 -11 -14 -15 -14 -11 -6 0 6 11 14 )
set aq = ( 0 6 11 14 15 14 11 6 0 -6 -11 -14 -15 -14 -11 -6 )

* ---- runs ---------------------------------------------------------------
* Run a steps 0 to 90 degrees and back, where every line of each channel
* hands over. Run b steps 45 to 225 degrees, where both sign bits flip
* and no magnitude changes. Its third state repeats the second, after
* the end of the run. The marked pin is one that each edge moves.
set files  = ( switch_a.txt switch_b.txt )
set first  = ( 0            2            )
set second = ( 4            10           )
set third  = ( 0            10           )
set stops  = ( 320e-9       120e-9       )
set marks  = ( q_m3         i_s          )
set edge1  = 20e-9
set edge2  = 170e-9
set ramp   = 100e-12
set window = 20e-9

op
let high = v(vdd)
set high = "$&high"
echo "vdd final_window" > switch_params.txt
echo "$high $window" >> switch_params.txt
echo "run state_from state_to t_edge t_stop" > switch_edges.txt

* Vectors belong to the plot of the last analysis, so whatever a run
* needs after its transient is kept in variables.
set index = 0
repeat 2
  let next = $index + 1
  set index = "$&next"
  set stop = $stops[$index]
  set states = ( $first[$index] $second[$index] $third[$index] )

  * codes of the run's three states
  let ci = vector(3)
  let cq = vector(3)
  set position = 0
  foreach state $states
    let row = $state + 1
    set row = "$&row"
    let ci[$position] = $ai[$row]
    let cq[$position] = $aq[$row]
    let next = $position + 1
    set position = "$&next"
  end

  * break points of a pin, each state held until the next edge
  let stamps = vector(10) * 0
  let stamps[2] = $edge1
  let stamps[4] = $edge1 + $ramp
  let stamps[6] = $edge2
  let stamps[8] = $edge2 + $ramp
  let hold0 = vector(10) * 0
  let hold0[1] = 1
  let hold0[3] = 1
  let hold1 = vector(10) * 0
  let hold1[5] = 1
  let hold1[7] = 1
  let hold2 = vector(10) * 0
  let hold2[9] = 1

  * sign bits, then magnitude bits
  let level = $high * (ci lt 0)
  let points = stamps + level[0] * hold0 + level[1] * hold1 + level[2] * hold2
  alter VIS pwl = [ $&points ]
  let level = $high * (cq lt 0)
  let points = stamps + level[0] * hold0 + level[1] * hold1 + level[2] * hold2
  alter VQS pwl = [ $&points ]
  foreach bit 3 2 1 0
    let weight = 2^$bit
    let level = $high * (floor(abs(ci) / weight) - 2 * floor(abs(ci) / (2 * weight)))
    let points = stamps + level[0] * hold0 + level[1] * hold1 + level[2] * hold2
    alter VIM$bit pwl = [ $&points ]
    let level = $high * (floor(abs(cq) / weight) - 2 * floor(abs(cq) / (2 * weight)))
    let points = stamps + level[0] * hold0 + level[1] * hold1 + level[2] * hold2
    alter VQM$bit pwl = [ $&points ]
  end

  * each edge is judged until the next edge or the end of the run
  let both = $stop gt $edge2
  let stop1 = $edge2 - (1 - both) * ($edge2 - $stop)
  set both = "$&both"
  set stop1 = "$&stop1"

  * The maximum step holds every step at 25 ps outside the edges, so the
  * trapezoidal phase error is one constant that cancels from the phase
  * against time. With its own steps of about 52 ps the settled phase of
  * the tt run of this deck without it (2026-12-21) wandered 0.8 degrees
  * peak to peak.
  tran 1n $stop 0 25p
  let vsrc = v(sp) - v(sn)
  let vout = v(outp) - v(outn)
  let itail_i = i(VMI)
  let itail_q = i(VMQ)
  let code = v($marks[$index])
  wrdata $files[$index] vsrc vout itail_i itail_q code
  echo "$index $first[$index] $second[$index] $edge1 $stop1" >> switch_edges.txt
  if $both
    echo "$index $second[$index] $third[$index] $edge2 $stop" >> switch_edges.txt
  end
end
.endc
.end
