Design review
=============

The plan of the phase shifter was reviewed before any circuit was drawn,
by working concrete cases through it at the worst corner. A second reading
of the plan against the specification added cases C1 to C3. The first
landed circuit was then measured again at the corners and crossings
(cases L1 to L5), and the plan of the drawn PGA was read against the
landed netlists (cases D1 to D5). Building the model, the sequencer's
testbench and its flow brought cases M1 to M4. A review of the landed
macro brought cases P1 to P9, and a review of the plan beyond the
specification cases V1 to V5. The table below keeps each fault that
held, its severity, what was done about it, and the test or sign-off row
that covers it now. A review of the revised control and of the plan's
sections on it brought the cases of the second table. A row marked pending names a part that is not built
yet. Figures of cases R and C come from the sign-off run of 2026-12-20 on
the schematic. Figures of cases L and D come from the runs of 2026-12-21 with both
PGA channels simulated from the extracted drawn cell, named in the
README. Figures of cases M come from the model's runs of 2026-12-21 named
in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Both all-pass pairs wired the same way put Q 90 degrees behind I,
       so the states turn the wrong way and only 2 of 16 land within half
       a step.
     - high
     - The Q pair takes its resistor from the opposite input, so Q leads
       I by 90 degrees.
     - states bench (mean step printed, +22.5 degrees at tt), rows
       phase_error and function
   * - R2
     - The PGA gate load to ground breaks the all-pass sections. With the
       unloaded capacitor ratio the quadrature error reaches 14 to 17
       degrees.
     - high
     - C_I and C_Q are solved on the loaded network with R near 100 ohm
       (0.2 pF and 1.46 pF).
     - states bench at every corner and at ff, 85 C and 1.62 V (rows
       phase_error, gain_error, phase_error_fast_low_supply)
   * - R3
     - With IREF only steered to VSS in power-down, the reference still
       draws 50 uA from VDD.
     - high
     - Series switches at the sources of both mirror nfets open the
       reference leg and the output branch.
     - powerdown bench with the reference from a pfet on VDD (row
       powerdown)
   * - R4
     - The running clock into about 20 flip-flops draws 15 to 21 uA in
       power-down, and a co-simulated sequencer draws no supply current.
     - high
     - Only the EN synchroniser is clocked in OFF. Every other flip-flop
       is behind the kit's clock-gating cell.
     - powerdown bench with the synthesised sequencer as standard cells
       at transistor level, clock running (row powerdown)
   * - R5
     - Releasing the 45-degree word drains VCAS and, with break-before-make
       lines, floats the transconductor drains, so the tail current
       collapses at READY.
     - high
     - Codes are released four cycles before READY. Each gate line is a
       diode fed by its own current and a code change steers a sink from
       one line to another (case L1), so no drain floats and no reservoir
       is drained; the lines carry no decoupling.
     - wakeup bench at slow, 45-degree word (rows wakeup and ready_order)
   * - R6
     - EN falling in WAKE still released the codes about 410 ns later, and
       WAIT = 0 asserted READY 400 ns before the currents settled.
     - medium
     - WAKE and RELEASE return to OFF when EN falls, the counter clears on
       entry to WAKE, and the count never goes below 24 cycles.
     - logic bench with WAIT = 0, 1, 23, 24 and 63 and EN dropped in WAKE
       and RELEASE (pending, not built yet)
   * - R7
     - A 20 ns average of the tail current reads a 10 ns dip of 5 % as
       2.5 %.
     - medium
     - The tail current is judged raw, with the RF input off and PHASE
       held.
     - wakeup bench, measurement test of a late dip
   * - R8
     - The resistive quadrature generator and 44 conducting
       transconductors give a noise figure of 12 to 14 dB against the
       10 dB stretch row.
     - medium
     - None within the five blocks. Meeting the row needs gain ahead of
       the quadrature generator.
     - noise bench (stretch row noise_figure, printed as unmet)
   * - R9
     - About 1.3 us of 2.45 GHz at fine steps at three corners, and again
       for each planted fault, makes the whole-circuit run the critical
       path of the CI.
     - medium
     - RF is applied only after READY, and the circuit faults are aimed at
       the states bench. Each bench's CPU time is recorded.
     - function bench (run time in the datasheet)
   * - C1
     - No configuration judges the drawn PGA, so a layout with an LVS
       error or quadrature-upsetting gate wiring would pass every row on
       the schematic.
     - high
     - A configuration of kind analog for lv_pga, with its layout, DRC,
       LVS and the layout fault. The binding rows and the model
       comparison load the extracted I-channel PGA.
     - signoff/lv_pga.toml (DRC, LVS, extraction, row phase_spread and
       the missing_contact fault). Every row of the macro loads the
       extracted cell in both channels. The model comparison is pending.
   * - C2
     - With WAIT = 63 at the slow corner the codes are released about
       1.3 us after EN, so a release disturbance above 3 % puts the
       settling time beyond 1 us.
     - high
     - The make-before-break line drivers of R5 keep the release within
       +2.2 % and -1.9 % of the final tail current, so the settling time
       does not depend on WAIT. No clamp on WAIT is needed.
     - wakeup bench runs WAIT = 24 and 63 (rows wakeup,
       wakeup_longest_wait and ready_order_longest_wait)
   * - C3
     - No planned run covers ff, 85 C and 1.62 V, where hot devices have
       the least gm for the fixed bias current.
     - medium
     - The states and compression benches run at that crossing in the
       sign-off.
     - rows phase_error_fast_low_supply, gain_error_fast_low_supply,
       gain_fast_low_supply and compression_fast_low_supply
   * - L1
     - Releasing the 45-degree word at fast corners moves each tail current
       by +3.6 % and -2.6 %, and by -3.8 % at ff, -40 C, 1.62 V, so with
       WAIT = 63 the tails settle 1306 ns after EN.
     - high
     - Each gate line is a diode at the cascodes' density fed by its own
       current, and a handover steers a sink from one line to the other,
       so the two lines carry one slot's current between them at every
       instant. An off line rests at a clamp level just below conduction
       and a delayed keeper holds it there against mismatch. The release
       stays within +0.27 % and -1.64 % at tt, slow, fast and the five
       crossings.
     - wakeup bench at every corner with WAIT = 24 and 63 (rows
       wakeup_shortest_wait, wakeup_longest_wait, ready_order_shortest_wait,
       ready_order_longest_wait, release_peak and release_dip), make
       crossings
   * - L2
     - The quadrature reads 93.9 to 96.7 degrees over the corners, which is
       most of the RMS phase error.
     - medium
     - R_Q about 80 % above R_I makes the loaded quadrature stationary
       over the R and C corners, and C_I and C_Q were trimmed with the
       extracted PGA in place. R_I is two res_high_po units in parallel
       (77 ohm) with a res_high_po shunt to VSS on each I node, so the
       I/Q ratio follows the passive corners less. The quadrature reads
       89.08 to 91.08 degrees and the ratio stays within 0.31 dB over the
       corners and crossings.
     - quadrature bench at every corner (rows quadrature, iq_ratio at tt
       and iq_ratio_corners at slow and fast), make crossings
   * - L3
     - S11 is -9.4 to -9.7 dB in the worst state at every corner, because
       the all-pass pair's input resistance is about R/2.
     - medium
     - LIN of 5.15 nH and the higher R_Q give a worst S11 of -12.6 to
       -13.0 dB over the corners and crossings.
     - states bench at every corner (row input_match), make crossings
   * - L4
     - No figure shows what the dummy cascodes buy.
     - low
     - The drawn cell's own row holds the code phase spread of one PGA.
       A variant with the dummy gates tied low and the lines' clamps
       off, patched into a copy, spreads 54.0 degrees against 1.22 at tt
       and raises the RMS phase error from 0.63 to 2.07 degrees.
     - pga bench (row phase_spread in signoff/lv_pga.toml), make
       technique
   * - L5
     - The noise figure stretch row is out of reach. Transconductors,
       resistors of the quadrature generator and idle dummy cascodes give
       most of the output noise.
     - information
     - None within the five blocks. The stretch row stays printed as
       missed.
     - noise bench (stretch row noise_figure)
   * - D1
     - The release spike comes from the make-before-break overlap, which
       doubles a released transconductor's cascode width and lifts its
       drain by about 50 mV, not from VCAS.
     - high
     - The steered handover has no overlap, and VCAS is now a reference
       only, so no reservoir supplies the rising lines' charge. The peak
       is at most 0.27 % and the dip at most 1.64 % at tt, slow, fast
       and the five crossings.
     - wakeup bench (release_peak_pct and release_dip_pct printed for
       each run, rows release_peak and release_dip)
   * - D2
     - The power bench probes a drain inside the drawn cell, whose name
       the extraction flattens, so the binding power row would void.
     - medium
     - The probe is gone. The benches probe ports of the drawn cell only.
     - power bench on the extracted cell (row power)
   * - D3
     - A layout fault patched into the script would leave the copied GDS
       unchanged, and a contact with parallel partners would not open a
       net.
     - medium
     - The fault rebuilds the GDS with ``make gds`` and removes the only
       contact between the LSB slot's dummy-gate strap and its D0 line.
     - faults check of signoff/lv_pga.toml (missing_contact, caught by
       LVS)
   * - D4
     - The quadrature would be centred on estimated wiring that the
       layout then replaces, at about 0.036 degrees per femtofarad on each
       gate node.
     - medium
     - The wiring between blocks is estimated in the core netlist (40 fF
       on each gate node), the input match was mended first, and C_I and
       C_Q were trimmed last with the extracted cell.
     - quadrature bench on the extracted cell (rows quadrature, iq_ratio,
       iq_ratio_corners)
   * - D5
     - An interdigitated strip that ends on a drain turns its end dummy
       into a real device, which LVS keeps.
     - medium
     - The transconductor strips end on VSSI. The cascode strips end on
       an output, so their end dummies sit on separate diffusion with
       every terminal on VSS.
     - LVS and DRC of signoff/lv_pga.toml
   * - M1
     - The PGA's output admittance follows the code. The combiner's
       transimpedance moves from 109.7 + 74.4j ohm with both PGAs muted
       to 118.4 + 73.8j ohm with both at 11, so a model that holds the
       muted admittance misses by 0.24 degrees RMS and -0.36 dB.
     - low
     - No circuit change. The dummies keep the width and current on each
       output node but not its output resistance, and the effect is part
       of the gain error. The model measures the output admittance at
       every code.
     - model bench (rows model_agreement and model_quadrature), rows
       gain_error and gain_error_mismatch
   * - M2
     - The worst mismatch samples come from the gate lines. Each group's
       pull-up, line diode, steering and keeper devices are copies made
       with m, which ngspice gives one mismatch draw scaled for one unit,
       so a whole group moved with one device's error. The unit run
       fitted 10.1 % in gain and 1.12 degrees in phase for each line
       whatever its size, and the 30-sample run reached 5.81 degrees and
       1.04 dB at slow.
     - medium
     - Every copy made with m in the control block carries mult equal to
       its m, so its draw has the spread of that many separate devices,
       as on silicon. Figures without mismatch do not move. The
       30-sample run now reaches 1.98, 2.69 and 2.76 degrees and at most
       0.42 dB at tt, slow and fast.
     - rows phase_error_mismatch and gain_error_mismatch, make mismatch,
       make model-spread
   * - M3
     - With the shared draws of M2, the model's spread put the RMS gain
       error of the worst of 1000 samples at 0.96 dB, against the 1.0 dB
       limit, and no row judged the gain error under mismatch.
     - medium
     - A project row holds the gain error in each sample of the
       mismatch run. After M2 the model's worst of 1000 is 0.72 dB and
       the 30-sample run's worst 0.42 dB.
     - row gain_error_mismatch, make mismatch, make model-spread
   * - M4
     - WAIT lowered below the count during WAKE lets the 6-bit counter
       pass the compare and wrap, so WAKE lasts up to 64 cycles longer.
     - low
     - None. WAIT is a strap that must be static while EN is high, as
       the datasheet states. READY still follows the settled tails.
     - sequencer testbench (WAIT changes only in OFF)
   * - P1
     - With EN low at fast the macro drew 4.51 uA against 1.57 uA before
       the steered control, with no traced cause.
     - medium
     - The 41 logic gates of each control block leaked 1.47 uA a block
       through their L = 0.15 um off devices. They are L = 0.35 um, and
       a weak always-on pfet holds the control's mirror gate at VDD. The
       macro draws 1.58 uA at fast.
     - powerdown bench (row powerdown)
   * - P2
     - Every mismatch sample went through gmin stepping, and a states run
       cost about 80 s of CPU.
     - medium
     - The bias bank's enable inverter started the operating point with
       its clamps half on, and its VG replica was cascoded from the VCAS
       branch. The replica is now self-contained and the clamps are
       resistive pull-downs. In make mismatch no operating point at tt
       steps gmin, 49 of 630 do at slow and 42 of 630 at fast, where
       the control's logic chains still settle slowly.
     - CPU time of the states runs in the README, the note on operating
       points that needed gmin stepping
   * - P3
     - Mismatch, not the nominal design, set the phase error, and the LSB
       group's unit transconductance spread by about 11 %.
     - medium
     - Line diodes four times the area, the transconductor drains about
       30 mV higher, pull-ups and steering references several times the
       area, and the bias bank's mirrors and the control's reference
       copy long enough to match within 1 %. The worst of 30 samples is
       0.91, 1.23 and 1.24 degrees at tt, slow and fast.
     - rows phase_error_mismatch, phase_error_mismatch_corners,
       gain_error_mismatch and gain_error_mismatch_corners, make
       mismatch, make model-spread (smallest group's spread)
   * - P4
     - The control blocks cost 2.4 mW, 19.2 mW in all at tt.
     - low
     - A line and its steering reference take 8 uA a slot instead of
       9 uA, and the bias bank's tails were re-centred. The release and
       the handover of a word change stay within 2.2 % of the tail
       current. 17.98 mW at tt.
     - power bench (row power), wakeup and switch benches
   * - P5
     - A phase word changed while READY is high was judged by no row,
       and the function bench judged each word 8 ns after its edge.
     - medium
     - A switch bench changes the word with the RF on and project rows
       hold the settling and the tail excursion at every corner. The
       function bench judges each word after its settling.
     - switch bench (rows switch_settle, switch_tail,
       switch_tail_handover_up and switch_tail_handover_down), function
       bench
   * - P7
     - Copies made with m shared one mismatch draw, and the off lines sat
       about 0.3 V below conduction on a subthreshold replica of minimum
       devices, so one sample in thirty leaked a whole channel.
     - high
     - Every copy made with m carries mult. An off line rests a resistor
       drop of about 0.4 V below a replica of the on level, and the
       states bench prints the smallest gap between an on and an off
       line: at least 320 mV in the 90 samples of make mismatch, against
       300 mV for 1 % at ff and 85 C. At ff, -40 C and 1.62 V 9 of 100
       samples fell to 281 mV, which case C2 of the second table closed
       (343 mV at worst).
     - rows offline_margin, offline_margin_mismatch and
       offline_margin_mismatch_corners, make mismatch with 100 samples
       at ff, -40 C and 1.62 V
   * - P8
     - The README's two commands needed packages that only CI installed.
     - medium
     - requirements.txt lists the PyPI packages, and the Makefile
       installs them as the first prerequisite of the build and of the
       tests. .ci/run calls the same target.
     - make function and make check in a fresh clone on a Python without
       the packages (README)
   * - P9
     - make function took 17 min 25 s of one core in a fresh clone.
     - medium
     - The RF input is on only in a burst around each word's window, and
       the target builds only the co-simulation library and the drawn
       cell.
     - run time of make function in the README
   * - V2
     - A switch from 0 to 180 or 45 to 225 degrees only scales the
       output, so it cannot fail a settling row.
     - high
     - Settling is judged from 0 to 90 degrees and back, where every
       line of both channels hands over. The tail excursion is judged
       from 45 to 225 degrees and on both handovers.
     - switch bench and its measurement tests (a remnant of the outgoing
       channel that decays too slowly)

Review of the revised control
-----------------------------

The revised control was reviewed at the corners, at six crossings and
over a 30-sample mismatch run on a seed that the project had not run,
and the plan's fixes were then read against the landed netlists. Its
cases are named as that review named them, so its C1 to C5 are not the
C1 to C3 of the table above. Figures of these cases come from the runs
of 2026-12-21 named in the design notes and the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The README's table of results came from an earlier commit than
       the design it described.
     - low
     - The README's table and the datasheet's summary come from the CI
       run of the last commit that changes a circuit, bench or limit,
       and name it.
     - README section 2, datasheet section 4
   * - C2
     - The clamp drop followed the resistors' corner, from 353 mV to
       545 mV, and made both crossing misses: 281 mV in 9 of 100
       mismatch samples at ff, -40 C, 1.62 V, and a 90-to-0-degree
       handover of 3.07 % at fast_high_rc.
     - medium
     - The drop is VZ, the VGS of a diode near its zero-temperature-
       coefficient density, times the ratio of two res_high_po
       resistors, fed from the control's own mirror with no loop. The
       gap spans 400 to 449 mV over the eight corners, and 343 mV at
       worst in 100 samples at ff, -40 C, 1.62 V. The wider drop at the
       low-resistor crossings raised their handover to 3.1 %, which
       lines of 9 uA brought to 2.82 % at worst, over the 2.5 % aim but
       under the 3 % row.
     - rows offline_margin, offline_margin_mismatch and
       offline_margin_mismatch_corners, switch_tail_handover_up and
       switch_tail_handover_down, make crossings, make mismatch, the
       note on the off-line margin
   * - C3
     - The noise-figure row had an analysis but no attempt.
     - medium
     - Three attempts, on the dummies, the transconductors and the
       signal at the gates. The third, an L match into sections at
       about 155 ohm, was kept and lowered the noise figure by 1.3 dB at
       every corner. The first lost two handover rows and the second
       would have cost 5.7 mW; both were made on copies.
     - noise bench (stretch row noise_figure), make model-noise, the
       note on the noise-figure attempts
   * - C4
     - In 2 of 30 samples at slow a one-slot steer sank less than its
       line's pull-up by more than the keeper made up, and the LSB's D
       line rose 150 mV above the clamp.
     - medium
     - The one-slot steers' mirrors have four times the area
       (W = 2 um, L = 4 um) and the two-slot steers' twice, so the 3 %
       and the keeper cover at least 4.2 sigma at every corner.
     - rows offline_margin_mismatch_corners, a 30-sample states run at
       slow with seed 1221 (least margin 378 mV, no LSB off line more
       than 43 mV above its channel's median)
   * - C5
     - Each control block held about 28.6 mm of steering resistor and
       6,800 um2 of MIM, about ten times the PGA's area.
     - low
     - One steering RC per group, 450 um over the slot count, with the
       slot's MIM grown to make up the resistor's own capacitance. A
       block holds 5.0 mm of res_high_po and 6,970 um2 of MIM, the
       reservoir on SRC included.
     - switch bench at every corner, datasheet section 14, the note on
       one steering RC per group
   * - W1
     - A drop proportional to absolute temperature, set for the cold
       crossing, would reach about 570 mV hot and lose the handover.
     - high
     - The drop is flat in temperature (VZ moves by 16 mV, 2 %, from -40
       to 85 C at each process corner) and in the resistors' corner.
     - make crossings (margin 400 to 449 mV) and the switch bench at the
       crossings (handover at fast_high_rc 1.83 %), the note on the
       off-line margin
   * - W2
     - The SRC reservoir cannot shrink while the handover draws its
       charge from it.
     - medium
     - The resistor area is saved in the steering RCs, and the
       reservoir keeps its 9.8 pF. A reservoir of 11.9 pF was tried and
       lowered the low-resistor crossings' handover by only 0.03 to 0.04
       points.
     - switch bench, make crossings
   * - W3
     - The dummies' noise does not depend on the node that the two
       halves share, so only their own noise current can lower it.
     - medium
     - The first attempt lengthened the dummies to L = 0.3 um. It gained
       0.10 to 0.17 dB and lost the handover rows at slow and fast, so
       it was recorded on a copy and not kept.
     - the note on the noise-figure attempts
   * - W4
     - A 1.6 times step-up ahead of the sections widens the I/Q ratio's
       spread to about 1.5 dB, against the 0.4 dB row.
     - medium
     - The step-up stops where the spread holds: the sections sit at
       about 155 ohm, and the ratio spans -0.31 to +0.32 dB over the
       eight corners on the extracted PGA. Step-ups of 1.6 and 2 times
       lost the ratio rows on a copy.
     - rows iq_ratio and iq_ratio_corners, make crossings, the note on
       the quadrature generator's corner drift
   * - W5
     - Four sigma from the keeper alone would take about 1.8 uA a slot
       and lower every off line by about 20 mV.
     - low
     - The one- and two-slot steers' mirrors were enlarged instead, and
       the keeper keeps an eighth of the line current.
     - as C4
