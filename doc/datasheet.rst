lowland-vector datasheet
========================

2.45 GHz receive vector-modulator phase shifter, 16 states, SKY130

1. Description
--------------

lowland-vector sets the phase of one element of a 2.4 GHz phased-array
receiver in 16 steps of 22.5 degrees. A series inductor in each input
line steps the 100 ohm source up to an RC all-pass network, which splits
the differential input into I and Q, two identical sign-magnitude PGAs weight
them by round(15 cos) and round(15 sin) of the selected phase, and a
common-gate combiner sums the two output currents into a tuned load. A
bias bank mirrors a 50 uA reference and cuts every current in power-down,
and a 50 MHz sequencer wakes the bias, waits a pin-set number of cycles,
releases the phase code and asserts READY. The macro is built from
nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1. Its four lumped
inductors (Q = 10), two at the input and two in the tank, sit outside the
drawn core.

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
phase of one PGA moves by 1.4 degrees over its 15 codes instead of
54 degrees without the dummies (section 12).

Each of a PGA's twelve gate lines is a diode fed by its own current from
the control block `lv_pga_ctl`. A code change steers a sink from one
line to another, so the two lines carry one slot's current between them
at every instant. An off line rests at a clamp level about 0.42 V below
a replica of the on line, where its cascodes carry well under 1 % of the
slot's current. The drop is the VGS of a diode at its
zero-temperature-coefficient density times a ratio of two resistors, so
it holds within 400 to 449 mV over temperature, supply and the process
and resistor corners (section 10 and ``make crossings`` of 2026-12-21).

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
cf6c693 of 2026-12-21. A row without a corner is judged at tt,
slow and fast.

==================================  ============  =======  =======  =======  =====
Row                                 Limit         tt       slow     fast     Basis
==================================  ============  =======  =======  =======  =====
RMS phase error, deg                at most 6     0.68     0.87     0.96     X
RMS phase error, 10 samples, deg    at most 6     1.00     –        –        X
RMS gain error, dB                  at most 1.0   0.17     0.18     0.21     X
Mean gain, dB                       at least -6   +0.45    +0.56    -0.37    X
Input P1dB, 45-degree state, dBm    at least -12  +0.15    -1.88    +0.48    X
Wake-up settling, ns                at most 1000  –        429      –        X
READY after settling, ns            at least 0    –        176      –        X
Power-down current, uA              at most 10    –        –        1.58     X
Active power, mW                    at most 25    18.53    –        –        X
Whole circuit, states in place      16            16       16       16       X
Model agreement, deg RMS            at most 1.5   0.0098   –        –        M, X
Testbench failures                  at most 0     0        –        –        G
Unknown outputs after reset         at most 0     0        –        –        G
Worst slack, slow and fast, ns      at least 0    0.126    –        –        R
Routing violations                  at most 0     0        –        –        R
Noise figure (stretch), dB          at most 10    15.62    14.40    17.06    X
==================================  ============  =======  =======  =======  =====

4.2 Project rows
~~~~~~~~~~~~~~~~

The same run judges the project's own rows below (X unless marked). A
row over samples gives the worst of its ten samples at that corner.

=========================================  ================  =======  =======  =======
Row                                        Limit             tt       slow     fast
=========================================  ================  =======  =======  =======
Worst S11 of the 16 states, dB             at most -10       -18.71   -18.28   -18.74
Quadrature, Q alone against I alone, deg   88.5 to 91.5      88.94    90.60    89.98
I/Q gain ratio, dB                         see below         -0.040   +0.285   -0.309
Model quadrature, deg (M)                  88.5 to 91.5      88.91    –        –
RMS phase error, 10 samples, deg           at most 6         –        1.00     1.35
RMS gain error, 10 samples, dB             at most 1.0       0.20     0.20     0.25
Off-line margin, mV                        at least 300      414      430      417
Off-line margin, 10 samples, mV            at least 300      381      393      385
Tail settling, WAIT = 24, ns               at most 1000      372      429      342
READY margin, WAIT = 24, ns                at least 0        233      176      264
Tail settling, WAIT = 63, ns               at most 1000      372      429      342
READY margin, WAIT = 63, ns                at least 0        1013     956      1044
Release peak, %                            at most 3         0.09     0.05     0.18
Release dip, %                             at most 3         1.20     1.63     1.48
Word change, settling, ns                  at most 100       20.8     26.9     19.3
Word change, tail, 45 to 225 deg, %        at most 3         0.58     0.60     1.25
Word change, tail, 0 to 90 deg, %          at most 3         1.23     1.78     2.02
Word change, tail, 90 to 0 deg, %          at most 3         1.39     1.87     2.17
=========================================  ================  =======  =======  =======

The I/Q gain ratio is held within +/-0.2 dB at tt, where the network is
centred, and within +/-0.4 dB at slow and fast. The off-line margin is
the smallest gap between an on gate line and an off gate line of the
same PGA over the states, from the lines' DC levels in four states that
turn every line on in one and off in another (the design note "Off-line
margin, line matching and line current of the control"). At ff,
85 C and 1.62 V the same run gives 0.97 degrees RMS phase error, 0.21 dB
RMS gain error, -1.10 dB mean gain and -0.28 dBm input P1dB, which the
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
   (``make plot-states``, 2026-12-21, on commit 7746b05).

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
the CI run cf6c693 of 2026-12-21.

=================================  =======  =======  =======
Figure                             tt       slow     fast
=================================  =======  =======  =======
Settling, 0 to 90 degrees, ns      20.8     26.9     19.3
Settling, 90 to 0 degrees, ns      19.5     25.1     17.7
Tail excursion, 0 to 90, %         1.23     1.78     2.02
Tail excursion, 90 to 0, %         1.39     1.87     2.17
Tail excursion, 45 to 225, %       0.58     0.60     1.25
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
   (``make plot-wakeup``, 2026-12-21, on commit cf6c693).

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
   (``make plot-compression``, 2026-12-21, on commit 7746b05).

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
cf6c693 of 2026-12-21.

=========================================  ===========  ============
Figure                                     Model (M)    Transistors (X)
=========================================  ===========  ============
Phase difference, RMS over 16 states, deg  0.0098       –
Phase difference, worst state, deg         0.0159       –
Gain difference, RMS over 16 states, dB    0.0019       –
RMS phase error, deg                       0.683        0.676
RMS gain error, dB                         0.172        0.171
Mean gain, dB                              +0.453       +0.446
Quadrature, deg                            88.91        88.94
I/Q gain ratio, dB                         -0.042       -0.040
Worst S11, dB                              -18.72       -18.71
=========================================  ===========  ============

The row judges the agreement at tt only. The same command run at slow
and fast on 2026-12-21 on commit 2b41651, before the input step-up
(``signoff sim signoff/lowland_vector.toml model --corner slow,fast``),
gave 0.0038 and 0.0107 degrees RMS, and was not run again. The
composition misses the full-scale codes by at most 0.052 % against the
PGA run with every group on, and the bare sections, unloaded, would
give 85.6 degrees of quadrature at tt, because C_I and C_Q are solved
with the gate load in place.

8.3 From 2.3 to 2.6 GHz
~~~~~~~~~~~~~~~~~~~~~~~

``make model-sweep`` runs the model and the transistors at 31
frequencies from 2.3 to 2.6 GHz at tt.

The run of 2026-12-21 on commit 7746b05 gave a worst RMS phase error of
0.717 degrees on the transistors and 0.724 degrees from the model, both
at 2.3 GHz, and a worst RMS gain error of 0.181 dB and 0.182 dB, also at
2.3 GHz. The model stays within 0.012 degrees and 0.0020 dB RMS of the
transistors over the band.

.. figure:: plot_phase_error_sweep.png

   RMS phase and gain error of the 16 states against frequency at tt,
   transistors and model (``make plot-sweep``, 2026-12-21, on commit
   7746b05).

8.4 Mismatch spread
~~~~~~~~~~~~~~~~~~~

``make model-spread`` first runs one PGA group at a time with 20
fixed-seed mismatch samples at tt, and fits an error for each gate line
and for each slot. The model then draws 1000 samples of both PGAs from
those errors. The run of 2026-12-21 on commit 7746b05 fitted 3.1 % in
gain and 0.43 degrees in phase for each line, and 2.9 % and 0.37 degrees
for each slot. The one-slot group's transconductance spread by 4.1 % in
gain and 0.56 degrees in phase over the 20 samples. The table compares
the model's 1000 samples with the transistors' 30 samples of
``make mismatch`` at tt (section 11).

==========================  =================  ======================
RMS phase error, deg        Model, 1000 (M)    Transistors, 30 (X)
==========================  =================  ======================
Worst sample                1.65               1.00
Mean                        0.99               0.76
Mean plus 3 sigma           1.58               1.16
==========================  =================  ======================

The model's spread is wider than the transistors', with a mean 30 %
higher. Its fit gives every line one error whatever the size of its
group, while each line of the control block spreads less the more slots
it has, which is the likely reason. The model also leaves out the
mismatch of the quadrature generator's R and C, of the shared bias and
control nodes and of the combiner, and it draws both PGAs from the I
channel's statistics. A sigma fitted from 20 samples carries about 16 %
of uncertainty. The same 1000 samples put the RMS gain error at 0.22 dB
on average and 0.36 dB in the worst sample.

8.5 Noise
~~~~~~~~~

``make model-noise`` composes the noise figure from the blocks' own
``.noise`` runs at tt. The run of 2026-12-21 on commit 7746b05 gave
15.66 dB against 15.62 dB from the transistors' noise bench in the same
run. Section 9 gives the breakdown.

9. Noise figure
---------------

The noise figure at 2.45 GHz in the 45-degree state reads 15.62 dB at
tt, 14.40 dB at slow and 17.06 dB at fast on the transistors (X, CI run
cf6c693), against a stretch row of 10 dB, which is missed. The table
gives the model's breakdown of the added noise at tt (M, ``make
model-noise`` of 2026-12-21 on the same commit), beside the breakdown
before the input step-up (commit 2b41651).

=========================================  ===============  ===========
Source                                     Before, %        Share, %
=========================================  ===============  ===========
Transconductors                            49.7             47.0
Dummy cascodes of idle slots               21.3             20.0
Quadrature generator, R and input L        16.9             21.7
Combiner                                   8.3              7.8
Active cascodes                            3.9              3.6
Bias and control                           0.0              0.0
=========================================  ===============  ===========

The two halves of an idle slot act as a differential pair on the high
source impedance of its transconductor drains, so the dummies add a
fifth of the noise. The passive all-pass network loses signal ahead of
the first transconductor, so every later source is referred to the input
through that loss. A series inductor in each input line now steps the
source up to the sections, which lowered every term behind them by the
same factor and the noise figure by 1.3 dB at every corner. At 15.6 dB
the added noise is 36 times the source's, of which the sections'
resistors and inductors give about 8, and 10 dB allows 9 times, so the
row needs gain ahead of the quadrature generator.

Three design attempts were made, one on each of the largest terms. The
idle-slot dummies were lengthened, which gained 0.1 to 0.2 dB and lost
two handover rows. More transconductance per milliwatt gained 0.5 to
0.8 dB for about 5.7 mW more at tt. Both were recorded on copies and not
kept. The input step-up was kept. The design note "Noise figure: three
attempts" gives their figures. The row stays printed as missed in every
sign-off run.

10. Crossings
-------------

``make crossings`` of 2026-12-21, on the netlists of commit 7746b05,
ran every bench but the function bench once at five crossings beyond
the sign-off corners, with the extracted PGA, and judged the macro's
rows there. The crossings
are slow_hot (ss, 85 C, 1.62 V, high R and C), fast_cold_low (ff, -40 C,
1.62 V, low R and C), fast_hot_low (ff, 85 C, 1.62 V, low R and C),
slow_low_rc (ss, -40 C, 1.62 V, low R and C) and fast_high_rc (ff, 85 C,
1.98 V, high R and C). The table gives the figures (X, and L for the
cell's own row). The wake-up and word-change rows come from ``signoff
sim benches/crossings.toml switch wakeup`` at the same five crossings on
the netlists of commit cf6c693, whose SRC reservoir went back to 9.8 pF.

================================  ========  =============  ============  ===========  ============
Figure                            slow_hot  fast_cold_low  fast_hot_low  slow_low_rc  fast_high_rc
================================  ========  =============  ============  ===========  ============
RMS phase error, deg              0.93      1.01           0.97          0.94         0.94
RMS gain error, dB                0.18      0.23           0.21          0.19         0.21
Mean gain, dB                     -0.87     +1.61          -1.10         +0.78        -0.35
Worst S11, dB                     -19.30    -17.69         -18.74        -17.63       -19.37
Quadrature, deg                   90.43     91.12          90.00         91.16        90.59
I/Q gain ratio, dB                +0.320    -0.300         -0.309        -0.277       +0.299
Input P1dB, dBm                   -0.24     -0.84          -0.28         -3.76        +3.42
Active power, mW                  16.2      16.4           15.7          15.2         22.4
Noise figure, dB                  17.0      14.4           17.3          15.0         16.4
Power-down current, uA            1.14      1.15           1.23          1.12         1.58
Off-line margin, mV               449       400            414           416          429
Settling, WAIT = 24, ns           426       353            355           355          419
Settling, WAIT = 63, ns           426       353            355           355          419
READY margin, WAIT = 24, ns       180       253            251           250          187
Release peak, %                   0.06      0.23           0.17          0.16         0.03
Release dip, %                    1.42      1.84           1.51          2.01         1.70
Word change, settling, ns         26.6      17.4           18.8          18.4         26.7
Word change, tail, 45-225, %      0.65      1.02           1.12          0.79         1.29
Word change, tail, 0-90, %        0.97      2.46           1.84          2.76         1.56
Word change, tail, 90-0, %        1.20      2.55           2.13          2.82         1.83
PGA phase spread, deg (L)         1.01      1.54           1.98          1.07         1.68
================================  ========  =============  ============  ===========  ============

Every row holds at every crossing. The off-line margin spans 400 to
449 mV, against 353 to 545 mV before the clamp drop was made flat, and
the worst handover moves the tails by 2.82 % at slow_low_rc, where the
resistors are low and the transconductor drains sit lowest. That is
over the design aim of 2.5 % at two crossings (fast_cold_low and
slow_low_rc), though under the 3 % row; the design note "Off-line
margin, line matching and line current of the control" gives what was
tried. The I/Q gain ratio spans -0.309 to +0.320 dB, inside the
+/-0.4 dB that the project row iq_ratio_corners sets at slow and fast.
The mean gain now lies above -2 dB at every crossing. ``signoff sim``
judges every row at every corner it runs, so the target also prints the
tt-only row iq_ratio and the stretch row noise_figure as missed at every
crossing, and ends with an error.

11. Mismatch
------------

``make mismatch`` of 2026-12-21, on the netlists of commit 7746b05, ran
the states bench with 30 fixed-seed mismatch samples at each sign-off
corner and 100 at ff, -40 C and 1.62 V, where the transconductor drains
sit lowest, with the extracted PGA (X). The table gives the RMS phase
and gain error and the off-line margin.

============================  =====  =====  =====  ===================
Figure                        tt     slow   fast   ff, -40 C, 1.62 V
============================  =====  =====  =====  ===================
Samples                       30     30     30     100
Phase error, worst, deg       1.00   1.52   1.35   1.59
Phase error, mean, deg        0.76   0.91   1.06   1.09
Mean plus 3 sigma, deg        1.16   1.46   1.62   1.59
Gain error, worst, dB         0.20   0.24   0.25   0.30
Gain error, mean, dB          0.18   0.18   0.22   0.23
Off-line margin, least, mV    357    351    363    343
Off-line margin, mean, mV     385    398    389    373
============================  =====  =====  =====  ===================

Every sample meets the specification's 6 degrees, the project's 1.0 dB
and the design aim of 2 degrees, and every sample holds the off-line
margin above 330 mV, the design aim, at all four corners. Before the
clamp drop was made flat the same target left 9 of the 100 samples at
ff, -40 C and 1.62 V under 300 mV, at 281 mV at worst. A further 30
samples at slow with ``--seed 1221`` (seeds 12210001 to 12210030, which
the project had not run before) gave an off-line margin of at least
378 mV, at most 1.36 degrees and 0.23 dB, on the same netlists.

The mean gain of a sample spreads by about 0.5 dB (one sigma) at every
corner. No row judges it, and the RMS gain error about each sample's
own mean stays under 0.30 dB.

12. Dummy cascodes
------------------

``make technique`` of 2026-12-21 (on commit 7746b05) patched a copy of
the sources so that the dummy cascode gates of both PGAs sit at VSS and
the lines' clamp followers are off, so that an idle slot conducts
nothing, and ran the states and pga benches at tt and fast. The table
compares the two.

==============================  ==========================  ======================
Figure                          With dummies, tt and fast   Without, tt and fast
==============================  ==========================  ======================
RMS phase error, deg (X)        0.68, 0.96                  2.15, 2.18
RMS gain error, dB (X)          0.17, 0.21                  0.28, 0.30
Mean gain, dB (X)               +0.45, -0.37                +0.37, -0.33
PGA phase spread, deg (L)       1.36, 1.78                  54.01, 50.16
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
cf6c693 of 2026-12-21 (G).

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
cf6c693 of 2026-12-21. The phase spread is judged with the quadrature
generator's output as source, so it moved with the input step-up.

=============================================  ==========================================
Check or row                                   Result
=============================================  ==========================================
DRC                                            no violation
LVS (Magic and netgen)                         150 devices and 18 ports match
Extraction                                     551.9 fF of wiring, capacitance only
Phase spread over the 15 codes, at most 2 deg  1.36 tt, 0.82 slow, 1.78 fast (L)
=============================================  ==========================================

The blocks that are not drawn yet are estimated from their netlists.
The table gives the passive content of one control block ``lv_pga_ctl``,
of which the macro holds two, before and after it got one steering RC
per group, counted from the netlists of commits 91b4d04 and cf6c693.

=====================================  ==========  ==========
Item                                   Before      Now
=====================================  ==========  ==========
res_high_po, steering RCs, mm          27.0        3.4
res_high_po, keeper delays, mm         1.4         1.4
res_high_po, other, mm                 0.2         0.2
MIM, steering RCs, um2                 240         445
MIM, reservoir on SRC, um2             4900        4900
MIM, keeper delays and other, um2      1625        1625
MIM in all, um2                        6765        6970
=====================================  ==========  ==========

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
in the CI run cf6c693 of 2026-12-21.

=================  ================================================  ======================  ==========
Fault              Slip                                              Caught by               Figure
=================  ================================================  ======================  ==========
q_sign_lines       Q channel's P and N gate lines exchanged          spec:phase_error        104.8 deg
cq_slip            C_Q drawn with C_I's side, 9.32 um for 14.15 um   spec:phase_error        12.1 deg
cq_slip_model      the same slip, judged on the model                spec:model_quadrature   118.9 deg
counter_early      wake count compared with WAIT less one            spec:logic_bench        1276
missing_contact    LSB slot's dummy-gate strap loses its contact     lvs:lv_pga              net open
=================  ================================================  ======================  ==========

17. Open items
--------------

Every row of the specification and every project row is met at tt, slow
and fast, and at the five crossings. The noise-figure stretch row gates
nothing and stays printed as missed, beside its analysis and three
recorded design attempts (section 9), and ``signoff/pending`` lists it.

The design aims below are missed but bind no row.

- The noise figure, 15.62 dB at tt, is the lowest that the three
  attempts reached with every other row held.
- The tail excursion of a handover reaches 2.55 % at fast_cold_low and
  2.82 % at slow_low_rc, against an aim of 2.5 % (section 10).
- The active power is 18.53 mW at tt against an aim of 18 mW. Lines of
  9 uA instead of 8 uA, for the handover at the low-resistor crossings,
  and the reference of the flat clamp drop cost 0.5 mW.
- Some operating points of the mismatch samples at slow still need gmin
  stepping (27 of 630 in ``make mismatch``, none at tt and fast, and 13
  of 2100 at ff, -40 C and 1.62 V), which costs CPU time but not
  accuracy (the design note "Operating points that needed gmin
  stepping").
- The output admittance of a PGA moves by 3 to 5 % with its code, which
  the dummies do not hold (section 8.1 and the design note "PGA output
  admittance that follows the code").
