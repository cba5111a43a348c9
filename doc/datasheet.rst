lowland-vector datasheet
========================

2.45 GHz receive vector-modulator phase shifter, 16 states, SKY130

1. Description
--------------

lowland-vector sets the phase of one element of a 2.4 GHz phased-array
receiver in 16 steps of 22.5 degrees. An RC all-pass network splits the
differential input into I and Q, two identical sign-magnitude PGAs weight
them by round(15 cos) and round(15 sin) of the selected phase, and a
common-gate combiner sums the two output currents into a tuned load. A
bias bank mirrors a 50 uA reference and cuts every current in power-down,
and a 50 MHz sequencer wakes the bias, waits a pin-set number of cycles,
releases the phase code and asserts READY. The macro is built from
nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1. Its three lumped
inductors (Q = 10) sit outside the drawn core.

The technique that sets the design apart is the dummy cascode at each
PGA's input and output. Each PGA has 15 unit slots, grouped 1, 2, 4 and 8
by the magnitude bits. A slot is two transconductors on GP and GN, and
each transconductor feeds a full-width cascode to each output and a
half-width dummy cascode to each output. An active slot steers its
current through the full-width pair that its sign selects, and an idle
slot passes it through the four dummies, which split it equally between
the outputs so that its signal cancels. Every transconductor therefore
conducts in every code, and every output node carries the same width and
the same DC current whatever the code. The gate load seen by the
quadrature generator and the bias of the combiner stay constant, and the
phase of one PGA moves by 1.2 degrees over its 15 codes instead of
54 degrees without the dummies (section 12).

Each of a PGA's twelve gate lines is a diode fed by its own current from
the control block `lv_pga_ctl`. A code change steers a sink from one
line to another, so the two lines carry one slot's current between them
at every instant. An off line rests at a clamp level about 0.4 V below
the on level, a resistor drop from a replica of the on line, where its
cascodes carry well under 1 % of the slot's current.

2. Pins
-------

The macro has the pins below. The digital pins are 1.8 V CMOS levels.

=================  =========  ==================================================
Pin                Direction  Function
=================  =========  ==================================================
RF_INP, RF_INN     in         RF input, 100 ohm differential
RF_OUTP, RF_OUTN   out        RF output, 100 ohm differential, AC coupled
VDD, VSS           supply     1.62 to 1.98 V
VSSI, VSSQ         supply     I and Q transconductor sources, tied to VSS outside
IREF               in         50 uA reference current, sunk
CLK                in         50 MHz clock
RST_N              in         asynchronous reset, active low
EN                 in         enable, asynchronous, synchronised by two flip-flops
WAIT[5:0]          in         wake count in clock cycles, floor of 24
PHASE[3:0]         in         phase state k, 22.5 k degrees
READY              out        high once the phase code is released and settled
=================  =========  ==================================================

3. Operating conditions
-----------------------

Every figure in this datasheet holds under the conditions below unless it
names others.

==========================  ==============================================
Condition                   Value
==========================  ==============================================
Supply                      1.62 to 1.98 V
Temperature                 -40 to 85 C
Frequency                   2.45 GHz, swept from 2.3 to 2.6 GHz
Source and load             100 ohm differential
Reference current           50 uA, from a pfet mirror on VDD
Clock                       50 MHz, 100 ps edges
WAIT                        static while EN is high
==========================  ==============================================

The sign-off corners are typical (tt, 27 C, 1.8 V), slow (ss, -40 C,
1.62 V, resistors and capacitors high) and fast (ff, 85 C, 1.98 V,
resistors and capacitors low).

4. Electrical characteristics
-----------------------------

Both PGA channels are simulated from the drawn cell `lv_pga`, extracted
with its capacitances, in every transistor run below. The other four
blocks are simulated from their netlists with junction areas and
estimated wire loads, and so is the wiring between blocks. `signoff`
therefore labels the macro's figures "on the schematic". The column
Basis reads X for this (schematic with the extracted PGA), L for the
drawn cell alone, M for the model, G for the sequencer's RTL and gates,
and R for the routed sequencer.

4.1 Specification
~~~~~~~~~~~~~~~~~

The table gives every row of the specification, from the CI run
2b41651 of 2026-12-21. A row without a corner is judged at tt,
slow and fast.

==================================  ============  =======  =======  =======  =====
Row                                 Limit         tt       slow     fast     Basis
==================================  ============  =======  =======  =======  =====
RMS phase error, deg                at most 6     0.64     0.79     0.89     X
RMS phase error, 10 samples, deg    at most 6     0.91     –        –        X
RMS gain error, dB                  at most 1.0   0.17     0.17     0.20     X
Mean gain, dB                       at least -6   -1.16    -1.01    -1.97    X
Input P1dB, 45-degree state, dBm    at least -12  +1.42    -0.31    +1.66    X
Wake-up settling, ns                at most 1000  –        427      –        X
READY after settling, ns            at least 0    –        179      –        X
Power-down current, uA              at most 10    –        –        1.58     X
Active power, mW                    at most 25    17.98    –        –        X
Whole circuit, states in place      16            16       16       16       X
Model agreement, deg RMS            at most 1.5   0.0057   –        –        M, X
Testbench failures                  at most 0     0        –        –        G
Unknown outputs after reset         at most 0     0        –        –        G
Worst slack, slow and fast, ns      at least 0    0.126    –        –        R
Routing violations                  at most 0     0        –        –        R
Noise figure (stretch), dB          at most 10    16.96    15.71    18.42    X
==================================  ============  =======  =======  =======  =====

4.2 Project rows
~~~~~~~~~~~~~~~~

The same run judges the project's own rows below (X unless marked). A
row over samples gives the worst of its ten samples at that corner.

=========================================  ================  =======  =======  =======
Row                                        Limit             tt       slow     fast
=========================================  ================  =======  =======  =======
Worst S11 of the 16 states, dB             at most -10       -12.89   -12.66   -13.00
Quadrature, Q alone against I alone, deg   88.5 to 91.5      89.06    90.37    90.54
I/Q gain ratio, dB                         see below         -0.019   +0.250   -0.257
Model quadrature, deg (M)                  88.5 to 91.5      89.05    –        –
RMS phase error, 10 samples, deg           at most 6         –        1.09     1.24
RMS gain error, 10 samples, dB             at most 1.0       0.19     0.19     0.23
Off-line margin, mV                        at least 300      411      425      397
Off-line margin, 10 samples, mV            at least 300      350      363      337
Tail settling, WAIT = 24, ns               at most 1000      367      427      333
READY margin, WAIT = 24, ns                at least 0        238      179      272
Tail settling, WAIT = 63, ns               at most 1000      367      427      333
READY margin, WAIT = 63, ns                at least 0        1018     959      1052
Release peak, %                            at most 3         0.06     0.03     0.17
Release dip, %                             at most 3         1.38     1.93     1.51
Word change, settling, ns                  at most 100       20.7     27.4     18.6
Word change, tail, 45 to 225 deg, %        at most 3         0.60     0.59     1.07
Word change, tail, 0 to 90 deg, %          at most 3         1.59     2.10     1.73
Word change, tail, 90 to 0 deg, %          at most 3         1.77     2.20     2.09
=========================================  ================  =======  =======  =======

The I/Q gain ratio is held within +/-0.2 dB at tt, where the network is
centred, and within +/-0.4 dB at slow and fast. The off-line margin is
the smallest gap between an on gate line and an off gate line of the
same PGA over the states, from the lines' DC levels in four states that
turn every line on in one and off in another (the design note "Off-line
margin, line matching and line current of the control"). At ff,
85 C and 1.62 V the same run gives 0.90 degrees RMS phase error, 0.20 dB
RMS gain error, -2.70 dB mean gain and +0.92 dBm input P1dB, which the
project rows of that crossing hold to the specification's limits.

5. Phase states
---------------

State k is set by the sign and magnitude of AI = round(15 cos(22.5 k))
and AQ = round(15 sin(22.5 k)), which the sequencer decodes from PHASE.
The quantisation alone leaves 0.49 degrees RMS of phase error and
0.11 dB RMS of gain error. The mean step between states is +22.5 degrees
at every corner, so the output phase advances with the state number.

.. figure:: plot_states.png

   The 16 states at 2.45 GHz and tt, with the common phase offset removed
   (``make plot-states``, 2026-12-21).

5.1 Changing the phase word
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A new PHASE word is taken on a clock edge while READY is high, the
normal use in an array. The switch bench drives the core's code pins
through kit buffers with 100 ps edges, with the RF input on, and
measures the output phase against time over a sliding window of four
carrier periods. It steps from state 0 to state 4 and back, where every
gate line of both PGAs hands over to another, and from state 2 to
state 10, where both sign bits flip and 44 steering gates rise at once.
The table gives the time from the code edge until the phase stays within
1 degree of its final value, and the largest excursion of either tail
current from its settled value, averaged over one carrier period, from
the CI run 2b41651 of 2026-12-21.

=================================  =======  =======  =======
Figure                             tt       slow     fast
=================================  =======  =======  =======
Settling, 0 to 90 degrees, ns      20.7     27.4     18.6
Settling, 90 to 0 degrees, ns      19.4     25.2     17.3
Tail excursion, 0 to 90, %         1.59     2.10     1.73
Tail excursion, 90 to 0, %         1.77     2.20     2.09
Tail excursion, 45 to 225, %       0.60     0.59     1.07
=================================  =======  =======  =======

A remnant x of the outgoing channel shows as atan(x) in the phase, so
1 degree holds the remnant under 1.7 %. The function bench judges each
word 38 ns after its edge, the slowest settling above with 10 ns to
spare.

6. Wake-up and power-down
-------------------------

With EN low the bias bank opens the reference leg, a weak always-on pfet
holds every mirror gate at VDD, VG, VCAS and VCMB fall to VSS through
their own pull-down resistors, and only the EN synchroniser is clocked.
The sequencer steps through the states below.

=========  =======  =====  ==============  ==========================================
State      BIAS_EN  READY  Codes           Leaves
=========  =======  =====  ==============  ==========================================
OFF        0        0      muted           to WAKE when the synchronised EN is high
WAKE       1        0      muted           to RELEASE after max(WAIT, 24) cycles
RELEASE    1        0      PHASE decoded   to ON after 4 cycles
ON         1        1      PHASE decoded   to OFF in the cycle that EN is seen low
=========  =======  =====  ==============  ==========================================

EN low in WAKE or RELEASE returns the sequencer to OFF. The codes are
released four cycles before READY, so the release transient falls inside
the wait. The floor of 24 cycles keeps READY after the tails have settled
for every WAIT value.

.. figure:: plot_wakeup.png

   Tail currents of both PGAs at slow with WAIT = 24, the 3 % band about
   the final value, and EN, the released MSB and READY
   (``make plot-wakeup``, 2026-12-21).

With WAIT = 24 and EN taken on a clock edge, the codes are released about
520 ns after EN and READY rises four cycles later, about 600 ns after EN.
The wake-up rows of section 4 give the settling time and READY's margin
after it at every corner, for WAIT = 24 and 63. With WAIT = 63 the release
falls after 1 us, so the release itself must stay within the 3 % band,
which the release rows hold. The power-down current at fast, 85 C and 1.98
V is 1.58 uA with the clock running, and it counts the synthesised
sequencer as kit cells at transistor level. The analog blocks draw a few
nanoamperes of it, because the control blocks' logic gates are drawn at
L = 0.35 um (the design note "Power-down current of the control
blocks").

7. Compression
--------------

The compression bench steps the available power of a 2.45 GHz tone at the
45-degree state, three steps 3 dB apart from -20 dBm for the small-signal
gain and then 1 dB steps from -8 to +7 dBm, 16 carrier periods each,
judged over the second half of each step.

.. figure:: plot_compression.png

   Transducer gain against available input power at tt
   (``make plot-compression``, 2026-12-21).

8. Behavioural model
--------------------

8.1 Structure
~~~~~~~~~~~~~

The Python package ``model`` composes the macro from its blocks. The
quadrature generator is its all-pass sections and the loaded network's
nodal equations, with every element of ``lv_qsg`` measured as a two-port
at the corner. Each PGA is a sum of group transconductances, one for each
group and line (P, N and D), steered by sign and magnitude into the PGA's
output admittance at its code. The combiner is a transfer and an input
admittance into the 100 ohm load. Every parameter comes from block
simulations that the model's command bench runs itself at the corner,
through the sign-off's own models and netlists with the extracted PGA.
Nothing is cached or typed in.

8.2 Agreement at 2.45 GHz
~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench also runs the transistor macro for the 16 states and
compares the two. The table gives its figures at tt in the CI run
2b41651 of 2026-12-21.

=========================================  ===========  ============
Figure                                     Model (M)    Transistors (X)
=========================================  ===========  ============
Phase difference, RMS over 16 states, deg  0.0057       –
Phase difference, worst state, deg         0.0104       –
Gain difference, RMS over 16 states, dB    0.0020       –
RMS phase error, deg                       0.648        0.644
RMS gain error, dB                         0.168        0.167
Mean gain, dB                              -1.157       -1.160
Quadrature, deg                            89.05        89.06
I/Q gain ratio, dB                         -0.023       -0.019
Worst S11, dB                              -12.90       -12.89
=========================================  ===========  ============

The row judges the agreement at tt only. The same command run at slow
and fast on 2026-12-21 on commit 2b41651 (``signoff sim
signoff/lowland_vector.toml model --corner slow,fast``) gave 0.0038 and
0.0107 degrees RMS, with a model quadrature of 90.36 and 90.52 degrees.
The composition misses the full-scale codes by at most 0.082 % against
the PGA run with every group on, and the bare sections, unloaded, would
give 81.3 degrees of quadrature at tt, because C_I and C_Q are solved
with the gate load in place.

8.3 From 2.3 to 2.6 GHz
~~~~~~~~~~~~~~~~~~~~~~~

``make model-sweep`` runs the model and the transistors at 31
frequencies from 2.3 to 2.6 GHz at tt.

The run of 2026-12-21 on commit 2b41651 gave a worst RMS phase error of
0.675 degrees on the transistors and 0.679 degrees from the model, both
at 2.3 GHz, and a worst RMS gain error of 0.175 dB and 0.176 dB, also at
2.3 GHz. The model stays within 0.0076 degrees and 0.0020 dB RMS of the
transistors over the band.

.. figure:: plot_phase_error_sweep.png

   RMS phase and gain error of the 16 states against frequency at tt,
   transistors and model (``make plot-sweep``, 2026-12-21).

8.4 Mismatch spread
~~~~~~~~~~~~~~~~~~~

``make model-spread`` first runs one PGA group at a time with 20
fixed-seed mismatch samples at tt, and fits an error for each gate line
and for each slot. The model then draws 1000 samples of both PGAs from
those errors. The run of 2026-12-21 on commit 2b41651 fitted 3.3 % in
gain and 0.49 degrees in phase for each line, and 3.3 % and 0.42 degrees
for each slot. The one-slot group's transconductance spread by 4.6 % in
gain and 0.64 degrees in phase over the 20 samples. The table compares
the model's 1000 samples with the transistors' 30 samples of
``make mismatch`` at tt (section 11).

==========================  =================  ======================
RMS phase error, deg        Model, 1000 (M)    Transistors, 30 (X)
==========================  =================  ======================
Worst sample                1.77               0.91
Mean                        1.01               0.73
Mean plus 3 sigma           1.66               1.02
==========================  =================  ======================

The model's spread is wider than the transistors', with a mean 38 %
higher. Its fit gives every line one error whatever the size of its
group, while each line of the control block spreads less the more slots
it has, which is the likely reason. The model also leaves out the
mismatch of the quadrature generator's R and C, of the shared bias and
control nodes and of the combiner, and it draws both PGAs from the I
channel's statistics. A sigma fitted from 20 samples carries about 16 %
of uncertainty. The same 1000 samples put the RMS gain error at 0.22 dB
on average and 0.37 dB in the worst sample.

8.5 Noise
~~~~~~~~~

``make model-noise`` composes the noise figure from the blocks' own
``.noise`` runs at tt. The run of 2026-12-21 on commit 2b41651 gave
16.98 dB against 16.96 dB from the transistors' noise bench in the same
run. Section 9 gives the breakdown.

9. Noise figure
---------------

The noise figure at 2.45 GHz in the 45-degree state reads 17.0 dB at
tt, 15.7 dB at slow and 18.4 dB at fast on the transistors (X, CI run
2b41651), against a stretch row of 10 dB, which is missed. The table
gives the model's breakdown of the added noise at tt (M, ``make
model-noise`` of 2026-12-21 on the same commit).

=========================================  ===========
Source                                     Share, %
=========================================  ===========
Transconductors                            49.7
Dummy cascodes of idle slots               21.3
Resistors of the quadrature generator      16.9
Combiner                                   8.3
Active cascodes                            3.9
Bias and control                           0.0
=========================================  ===========

The two halves of an idle slot act as a differential pair on the high
source impedance of its transconductor drains, so the dummies add a
fifth of the noise. The passive all-pass network loses signal ahead of
the first transconductor, so every later source is referred to the input
through that loss. At 17.0 dB the added noise is 49 times the source's,
and 10 dB allows 9 times, so the row needs 5.5 times less added noise.
Even the transconductors alone would exceed it, so no resizing of these
five blocks reaches the row without gain ahead of the quadrature
generator. The row stays printed as missed in every sign-off run.

10. Crossings
-------------

``make crossings`` of 2026-12-21 (on commit 2b41651) ran every bench but
the function bench once at five crossings beyond the sign-off corners,
with the extracted PGA, and judged the macro's rows there. The crossings
are slow_hot (ss, 85 C, 1.62 V, high R and C), fast_cold_low (ff, -40 C,
1.62 V, low R and C), fast_hot_low (ff, 85 C, 1.62 V, low R and C),
slow_low_rc (ss, -40 C, 1.62 V, low R and C) and fast_high_rc (ff, 85 C,
1.98 V, high R and C). The table gives the figures (X, and L for the
cell's own row).

================================  ========  =============  ============  ===========  ============
Figure                            slow_hot  fast_cold_low  fast_hot_low  slow_low_rc  fast_high_rc
================================  ========  =============  ============  ===========  ============
RMS phase error, deg              0.93      0.96           0.90          0.91         0.98
RMS gain error, dB                0.18      0.22           0.20          0.19         0.21
Mean gain, dB                     -2.54     +0.15          -2.70         -0.66        -2.04
Worst S11, dB                     -12.89    -12.66         -13.00        -12.63       -12.91
Quadrature, deg                   90.88     90.93          90.54         90.93        91.05
I/Q gain ratio, dB                +0.302    -0.285         -0.256        -0.274       +0.298
Input P1dB, dBm                   +1.23     +0.46          +0.92         -2.37        +5.22
Active power, mW                  15.8      16.1           15.2          14.9         21.6
Noise figure, dB                  18.5      15.5           18.7          16.1         17.9
Power-down current, uA            1.14      1.15           1.23          1.12         1.58
Off-line margin, mV               487       353            383           365          545
Settling, WAIT = 24, ns           426       338            347           343          415
Settling, WAIT = 63, ns           426       338            347           343          415
READY margin, WAIT = 24, ns       179       268            259           263          190
Release peak, %                   0.03      0.18           0.15          0.12         0.01
Release dip, %                    1.82      1.68           1.59          1.92         2.55
Word change, settling, ns         27.1      17.1           18.2          18.3         27.1
Word change, tail, 45-225, %      0.59      0.89           1.04          0.66         1.23
Word change, tail, 0-90, %        1.71      2.04           1.73          2.39         2.58
Word change, tail, 90-0, %        1.94      2.12           2.05          2.45         3.07
PGA phase spread, deg (L)         0.98      1.54           1.93          1.08         1.65
================================  ========  =============  ============  ===========  ============

Every row holds at every crossing but one. The tail excursion of the
90-to-0-degree handover reaches 3.07 % at fast_high_rc against the 3 %
of the project row switch_tail_handover_down. There the high resistors
widen the off-line margin to 545 mV, and the incoming lines have
furthest to climb. The miss stays listed in ``signoff/pending``. The I/Q
gain ratio spans -0.285 to +0.302 dB, inside the +/-0.4 dB that the
project row iq_ratio_corners sets at slow and fast. The mean gain falls
below the design aim of -2 dB at slow_hot, fast_hot_low and
fast_high_rc, where hot devices carry the bias current with the least
gm. ``signoff sim`` judges every row at every corner it runs, so the
target also prints the tt-only row iq_ratio and the stretch row
noise_figure as missed at every crossing, and ends with an error.

11. Mismatch
------------

``make mismatch`` of 2026-12-21 (on commit 2b41651) ran the states bench
with 30 fixed-seed mismatch samples at each sign-off corner and 100 at
ff, -40 C and 1.62 V, where the transconductor drains sit lowest, with
the extracted PGA (X). The table gives the RMS phase and gain error and
the off-line margin.

============================  =====  =====  =====  ===================
Figure                        tt     slow   fast   ff, -40 C, 1.62 V
============================  =====  =====  =====  ===================
Samples                       30     30     30     100
Phase error, worst, deg       0.91   1.23   1.24   1.32
Phase error, mean, deg        0.73   0.87   0.99   1.04
Mean plus 3 sigma, deg        1.02   1.36   1.34   1.44
Gain error, worst, dB         0.19   0.23   0.24   0.27
Gain error, mean, dB          0.17   0.18   0.21   0.23
Off-line margin, least, mV    329    363    320    281
Off-line margin, mean, mV     378    384    366    322
============================  =====  =====  =====  ===================

Every sample meets the specification's 6 degrees, the project's 1.0 dB
and the design aim of 2 degrees. Before the control's revision the
same target gave 1.98, 2.69 and 2.76 degrees in the worst sample at tt,
slow and fast. The off-line margin holds 300 mV in every sample at the
sign-off corners. At ff, -40 C and 1.62 V it falls under 300 mV in 9 of
the 100 samples, to 281 mV. The 300 mV row is set by ff at 85 C, and at
-40 C a gap of 280 mV leaves an off cascode 0.17 % of the on current
(a sweep of one cascode in ngspice, 2026-12-21), so every off line stays
under 1 % there too. The miss stays listed in ``signoff/pending``.

The mean gain of a sample spreads by about 0.5 dB (one sigma) at every
corner. No row judges it, and the RMS gain error about each sample's
own mean stays under 0.27 dB.

12. Dummy cascodes
------------------

``make technique`` of 2026-12-21 (on commit 2b41651) patched a copy of
the sources so that the dummy cascode gates of both PGAs sit at VSS and
the lines' clamp followers are off, so that an idle slot conducts
nothing, and ran the states and pga benches at tt and fast. The table
compares the two.

==============================  ==========================  ======================
Figure                          With dummies, tt and fast   Without, tt and fast
==============================  ==========================  ======================
RMS phase error, deg (X)        0.64, 0.89                  2.14, 2.17
RMS gain error, dB (X)          0.17, 0.20                  0.28, 0.29
Mean gain, dB (X)               -1.16, -1.97                -1.25, -1.92
PGA phase spread, deg (L)       1.31, 1.74                  54.06, 50.26
==============================  ==========================  ======================

Without the dummies the combiner's current and the gate load follow the
code, so the phase of one PGA spreads over 50 degrees across its codes.
With the clamp followers left on, a first run of the variant spread only
2.4 degrees, because an idle slot's P and N cascodes, held at the clamp
level with their drain fallen, conduct and take the dummies' place.

13. Sequencer
-------------

The sequencer ``lv_sequencer`` is synthesisable SystemVerilog. Its
registers other than the EN synchroniser sit behind the kit's clock-gating
cell, so only two flip-flops are clocked with EN low. Three checks judge
it, and the table gives their figures from the CI run
2b41651 of 2026-12-21 (G).

=====================================  ==============  ======================
Check                                  Figure          Limit
=====================================  ==============  ======================
Failed checks of the testbench         0 of 209748     0
Unknown output bits after reset        0               0
Setup slack at slow, ns                10.960          at least 0
Hold slack at slow, ns                 0.126           at least 0
Setup slack at fast, ns                12.874          at least 0
Hold slack at fast, ns                 0.146           at least 0
Routing DRC violations                 0               0
Antenna violations                     0               no row
=====================================  ==============  ======================

The testbench compares every output in every cycle with a reference
model of the state table that counts each state down from its length. It
drives WAIT = 0, 1, 23, 24 and 63, drops EN at every cycle of a wake-up
and in RELEASE and ON, applies EN pulses and drops shorter than a clock
period, asserts reset in every state, and checks all 16 PHASE words
against round(15 cos) and round(15 sin), which it computes itself. An EN
or RST_N edge within 1.5 ns before to 1.0 ns after a rising clock edge
may be taken by either cycle, and the model then keeps both outcomes
until the outputs choose one. The bench runs on the RTL and on the
synthesised gates with the kit's cell models. The reset test holds reset
with the clock running and the inputs at 0, 1, X and Z, and counts every
output bit that is X or Z after reset, also on the RTL and the gates.

The flow script takes the sequencer through the kit's stock OpenROAD
flow for sky130hd on a 70 um by 70 um die, with 46 % utilisation. The
routed design is timed in two sessions, one corner each, at ss, 100 C,
1.60 V with the maximum RC extraction and at ff, -40 C, 1.95 V with the
minimum, which bound the operating range. Both apply a 5 % derate on
cells and nets. The worst path is the hold path between the two EN
synchroniser flip-flops at the fast corner. WAIT must be static while EN
is high, because a WAIT lowered below the count during WAKE lets the
counter wrap and lengthens WAKE by up to 64 cycles.

14. Drawn PGA cell
------------------

The PGA cell is drawn by a gdstk script. Its fifteen slots and a spare
with every terminal on VSS sit in a mirrored array that puts A and B on a
common centroid in every group but the LSB. The transconductor strips end
on VSSI, the cascode strips' end dummies sit on their own diffusion with
every terminal on VSS, and a ring of dummy fingers and a tap ring close
the array. GP and GN, and OUTP and OUTN, run as balanced pairs, and the
twelve gate lines run on met3 and cross no signal wire. The cell measures
52.17 um by 62.41 um (3218 um2).

.. figure:: lv_pga_layout.png

   Drawn layers of ``lv_pga`` (``make layout-png``).

The cell's own configuration gave the results below in the CI run
2b41651 of 2026-12-21.

=============================================  ==========================================
Check or row                                   Result
=============================================  ==========================================
DRC                                            no violation
LVS (Magic and netgen)                         150 devices and 18 ports match
Extraction                                     551.9 fF of wiring, capacitance only
Phase spread over the 15 codes, at most 2 deg  1.31 tt, 0.82 slow, 1.74 fast (L)
=============================================  ==========================================

15. Stability and start-up
--------------------------

No block of the macro contains a feedback amplifier, and none is
self-biased. Every bias comes from the external reference through
mirrors, and the bias bank has no loop and no second operating point, so
no stability or start-up row applies.

16. Planted faults
------------------

Each fault is a patch that ``signoff`` applies to a copy of the project
before it runs the check that the fault names. The table gives the outcome
in the CI run 2b41651 of 2026-12-21.

=================  ================================================  ======================  ==========
Fault              Slip                                              Caught by               Figure
=================  ================================================  ======================  ==========
q_sign_lines       Q channel's P and N gate lines exchanged          spec:phase_error        103.8 deg
cq_slip            C_Q drawn with C_I's side, 11.54 um for 23.36 um  spec:phase_error        25.5 deg
cq_slip_model      the same slip, judged on the model                spec:model_quadrature   149.4 deg
counter_early      wake count compared with WAIT less one            spec:logic_bench        1276
missing_contact    LSB slot's dummy-gate strap loses its contact     lvs:lv_pga              net open
=================  ================================================  ======================  ==========

17. Open items
--------------

Every row of the specification and every project row is met at tt, slow
and fast, except the noise-figure stretch row, which gates nothing and
stays printed as missed (section 9). Two project rows are missed at a
crossing outside the sign-off corners, and ``signoff/pending`` lists
both:

- the off-line margin falls to 281 mV in 9 of 100 mismatch samples at
  ff, -40 C and 1.62 V, against 300 mV, which still leaves an off line
  at 0.17 % of its slot's current there (section 11);
- the tail excursion of the 90-to-0-degree handover reaches 3.07 % at
  fast_high_rc, against 3 % (section 10).

The design aims below are missed but bind no row.

- The mean gain falls below -2 dB at slow_hot (-2.54 dB), fast_hot_low
  (-2.70 dB), fast_high_rc (-2.04 dB) and ff, 85 C, 1.62 V (-2.70 dB),
  against an aim of -2 dB.
- Some operating points of the mismatch samples at slow and fast still
  need gmin stepping (49 and 42 of 630 in ``make mismatch``), which
  costs CPU time but not accuracy (the design note "Operating points
  that needed gmin stepping").
- The output admittance of a PGA moves by 3 to 5 % with its code, which
  the dummies do not hold (section 8.1 and the design note "PGA output
  admittance that follows the code").
