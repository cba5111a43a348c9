Design review
=============

The plan of the phase shifter was reviewed before any circuit was drawn,
by working concrete cases through it at the worst corner. A second reading
of the plan against the specification added cases C1 to C3. The table
below keeps each fault that held, its severity, what was done about it,
and the test or sign-off row that covers it now. A row marked pending
names a part that is not built yet. Figures measured on the design come
from the sign-off run of 2026-12-20, on the schematic.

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
     - Codes are released four cycles before READY. Lines switch
       make-before-break through interlocked pull-downs and carry no
       decoupling. VCAS has one 18 pF MIM reservoir.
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
     - pending, not built yet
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
