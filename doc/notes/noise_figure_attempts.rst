Noise figure: three attempts
============================

The stretch row asks for a noise figure of at most 10 dB at 2.45 GHz in
the 45-degree state. The macro gave 16.96, 15.73 and 18.41 dB at tt,
slow and fast with the extracted PGA (noise bench, 2026-12-21, on the
revised control), and 16.45, 15.19 and 17.91 dB with the schematic PGA.
The model's breakdown of the added noise at tt, 49 times the source's,
was transconductors 49.7 %, idle-slot dummies 21.3 %, the quadrature
generator's resistors 16.9 %, combiner 8.3 % and active cascodes 3.9 %
(``make model-noise`` on commit 2b41651). The resistors alone are about
8 times the source noise, while 10 dB allows 9 times in all, so the row
cannot be met without gain ahead of the quadrature generator. Three
design changes were tried, each aimed at one of the largest terms.

Attempts 1 and 2 were made on copies of the project with the schematic
PGA (``signoff sim ... --schematic``, 2026-12-21), against a baseline run
on the same copy before the change. Attempt 3 was kept, trimmed with the
extracted PGA and judged in the sign-off run.

1. Idle-slot dummies
--------------------

The two halves of an idle slot share the transconductor drain, so each
half's channel noise leaves through its own drain and returns through
the other half. It reaches OUTP and OUTN differentially in full, and the
term falls only with the dummies' own gm. The four dummies of each slot
were lengthened from L = 0.15 um to 0.3 um at the same width and
junctions, so that each output node keeps its capacitance in every code.
Their gm/ID at 75 uA falls from 11.8 to 8.9. The D line's diode became
W = 0.82 um, L = 0.6 um, so that an idle slot's drains sit where an
active slot's do and the tail current with every slot idle stays within
0.8 % of the tail with every slot active at tt, slow and fast.

The table gives the figures that moved, before and after, at tt, slow
and fast.

=====================================  =====================  =====================
Figure                                 Before                 After
=====================================  =====================  =====================
Noise figure, dB                       16.45, 15.19, 17.91    16.30, 15.08, 17.74
Model noise figure at tt, dB           16.49                  16.34
Dummies' share at tt, %                21.6                   18.2
PGA phase spread over the codes, deg   1.10, 0.69, 1.42       0.74, 0.48, 0.85
RMS gain error, dB                     0.194, 0.178, 0.200    0.172, 0.157, 0.161
Switch settling, ns                    20.7, 26.7, 18.8       22.3, 30.0, 20.1
Handover 0 to 90 degrees, %            1.07, 1.61, 1.95       2.20, 3.16, 2.85
Handover 90 to 0 degrees, %            1.22, 1.75, 2.13       2.30, 3.26, 3.03
=====================================  =====================  =====================

The change gains 0.10 to 0.17 dB and loses the rows
switch_tail_handover_up at slow and switch_tail_handover_down at slow
and fast. When a slot goes idle the D line must rise about 40 mV further
and carries twice the gate load, so the outgoing line lets go before the
dummies conduct. Dummies of 0.2, 0.25, 0.5 and 1.0 um were tried as
well. Only 0.2 um held the handover (2.74 % at worst), and it gained at
most 0.02 dB; 0.5 um gained 0.31 dB at tt with handovers of up to 8.3 %.
The change was not kept.

2. Transconductance per milliwatt
---------------------------------

The transconductors give half of the added noise, and every term behind
them is referred to the input through their gm squared. Three
candidates were run through the short benches.

=====================================  ====================  ==============  ===========================
Candidate                              Noise figure, dB      Power at tt     Rows
=====================================  ====================  ==============  ===========================
Baseline, W = 8 um, 4.18 mA tails      16.45, 15.19, 17.91   18.10 mW        every row held
W = 14 um at the same current          16.27, 15.01, 17.52   18.45 mW        I/Q ratio and quadrature
                                                                             missed at two crossings
W = 8 um, tails of 5.73 mA             15.89, 14.74, 17.35   23.74 mW        every row held
W = 12 um, tails of 5.76 mA            15.65, 14.51, 16.83   23.82 mW        every row held
=====================================  ====================  ==============  ===========================

Width alone buys little, because the wider gates load the all-pass
sections: at W = 12 um the gm rose by 38 % while the gate signal fell by
0.7 dB. The candidate with W = 12 um and more current (C_I and C_Q
re-solved, the VG replica scaled with the unit) held every row of the
states, quadrature, power, compression, noise, pga, wakeup, switch,
function and powerdown benches and the 10-sample mismatch rows at tt,
slow and fast. Its model at tt gave 15.74 dB with the transconductors at
52.2 %, and it raised the mean gain by about 2 dB, lowered the input
P1dB by up to 2.2 dB, and drew 26.4 mW at fast.

Neither current candidate was kept. Each spends about 5.7 mW at tt, a
third of the macro's power and over the design aim of 18 mW, for 0.5 to
0.8 dB on a row that stays at least 5 dB away, and the wider candidate
also needs the PGA cell redrawn.

3. Signal at the gates
----------------------

The all-pass network loses signal ahead of the first transconductor.
The shunt inductor across the inputs gave way to a 3.13 nH inductor in
series with each input line (Q = 10, lumped outside the core), which
with the sections' own capacitive input forms an L match from 100 ohm up
to the sections' parallel resistance of about 155 ohm. The sections
were re-solved at that level (R_I 121 ohm, C_I 9.32 um square, I shunts
349 ohm, R_Q 352 ohm, C_Q 14.15 um square) with the extracted PGA in
place, which needs the section impedance 20 % lower than a solve on the
schematic PGA, because the extracted gate wiring widened the I/Q ratio's
spread over the eight corners from 0.71 to 0.81 dB. Step-ups of 1.6 and
2 times were tried on the schematic and lost the I/Q ratio rows by 0.4
to 0.8 dB.

The table gives the figures of the sign-off runs of 2026-12-21 before
and after the change, both with the extracted PGA and the revised
control, at tt, slow and fast.

=====================================  ========================  ========================
Figure                                 Before                    After
=====================================  ========================  ========================
Noise figure, dB                       16.92, 15.72, 18.35       15.62, 14.40, 17.06
Mean gain, dB                          -1.11, -1.03, -1.87       +0.45, +0.56, -0.37
Worst S11, dB                          -12.89, -12.66, -13.00    -18.71, -18.28, -18.74
Input P1dB, dBm                        +1.65, -0.38, +1.99       +0.15, -1.88, +0.48
RMS phase error, deg                   0.65, 0.79, 0.89          0.68, 0.87, 0.96
RMS gain error, dB                     0.168, 0.170, 0.202       0.171, 0.178, 0.209
Quadrature, deg                        89.06, 90.37, 90.53       88.94, 90.60, 89.98
I/Q ratio, dB                          -0.019, +0.250, -0.257    -0.040, +0.285, -0.309
Model quadrature at tt, deg            89.05                     88.91
=====================================  ========================  ========================

The model's breakdown at tt after the change (``signoff sim
benches/model_runs.toml model_noise --corner tt``, 2026-12-21) gives
15.66 dB against 15.62 dB from the noise bench, with the transconductors
at 47.0 %, the idle-slot dummies at 20.0 %, the quadrature generator's
resistors and inductors at 21.7 %, the combiner at 7.8 % and the active
cascodes at 3.6 %. Every term behind the sections fell by the same
factor, and the sections' own resistors did not.

The change was kept. The planted C_Q slip follows the new sizes and is
still caught (RMS phase error 10.6 to 12.1 degrees, model quadrature
117.7 to 122.2 degrees).

4. Where the row stands
-----------------------

The best figure is 15.62, 14.40 and 17.06 dB at tt, slow and fast. The
quadrature generator's resistors and inductors are still about 8 times
the source noise and the terms behind them 28 times, while 10 dB allows
9 times in all, so the row would need 23 times less noise behind the
sections, or gain ahead of them. The
stretch row stays in ``signoff/pending`` with this figure.
