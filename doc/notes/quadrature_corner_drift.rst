Quadrature generator off 90 degrees over the corners
====================================================

The quadrature bench compares Q alone (Q word +15, I magnitude 0) with I
alone at 2.45 GHz. On the netlist before the retune, with the 40 fF wiring
estimate on each gate node, it read 94.81 degrees at tt, 95.81 at slow and
96.72 at fast, and up to 97.37 at fast_cold_low. C_I and C_Q had been
solved on a lighter gate load. The loaded network was close to stationary
over the R and C corners, but about 5 degrees away from 90.

The runs in this note are
``signoff sim signoff/lowland_vector.toml quadrature --corner CORNER --samples 0``
for tt, slow and fast and
``signoff sim benches/crossings.toml quadrature --corner CORNER --samples 0``
for the crossings, all on 2026-12-20.

1. Equal section resistors
--------------------------

The first solve kept one R in both pairs. With R = 104 ohm (L = 0.55 um),
C_I and C_Q squares of 8.50 and 26.23 um and LIN = 4.8 nH, the ratio was
centred (+0.05 dB at tt), but the quadrature read 88.57 degrees at tt,
88.10 at slow and 92.01 at fast. It drifted by 3.9 degrees from slow to
fast and missed the row at fast.

The gate node's load does not follow the res_high_po and MIM corners, and
the loaded quadrature is stationary over those corners at only one ratio
of R_Q to R_I. The Q pair's resistors were therefore raised to about
132 ohm (L = 1.05 um), with R_I kept at 101 ohm, C_I and C_Q at 9.85 and
25.09 um squares, and LIN at 5.3 nH for the input match (see the note on
the input return loss). The quadrature now stays between 88.95 and 90.99
degrees at all eight corners. Its lowest point is tt, so the centre of the
range, not tt, sits at 90.

The quadrature and the I/Q ratio before and after the retune are listed
below.

==============  ============  ============  ===========  ===========
corner          quadrature,   quadrature,   I/Q ratio,   I/Q ratio,
                before, deg   after, deg    before, dB   after, dB
==============  ============  ============  ===========  ===========
tt              94.81         88.95         +0.180       -0.014
slow            95.81         90.68         +0.503       +0.328
fast            96.72         90.04         -0.112       -0.329
slow_hot        95.93         90.62         +0.542       +0.369
fast_cold_low   97.37         90.99         -0.134       -0.355
fast_hot_low    96.78         90.11         -0.106       -0.325
slow_low_rc     97.17         90.79         -0.136       -0.352
fast_high_rc    96.16         90.86         +0.549       +0.375
==============  ============  ============  ===========  ===========

2. I/Q ratio over the corners
-----------------------------

The iq_ratio row (within 0.2 dB of equal gain) holds at tt but is missed
by 0.13 dB at slow and at fast, and by up to 0.18 dB at the crossings. The
ratio spans 0.66 dB from slow to fast. The I section, with its small C_I,
takes its pole mostly from R and the gate load, while the Q section's
pole is set by its own R and C_Q. When R and C move together with the
corner and the gate load does not, the two amplitudes move apart. At tt
1 % more R in all four section resistors moves the ratio by 0.015 dB and
the quadrature by only 0.05 degrees. The values of R_I, R_Q, C_I and C_Q
can centre this spread but not narrow it. Narrowing it needs a lighter
gate load behind the coupling capacitor, or a second all-pass stage.

The circuit holds the ratio within 0.33 dB at tt, slow and fast and within
0.38 dB at the crossings. At that imbalance the RMS phase error of the 16
states stays at 0.65 degrees at tt, 0.96 at slow and 0.99 at fast, and the
phase-error budget of the architecture (section 4, Budgets) carries 0.5 dB
of I/Q imbalance. The ratio is therefore judged by two rows: iq_ratio holds
it within 0.2 dB at tt, where the network is centred, and
iq_ratio_corners within 0.4 dB at slow and fast.

3. Trim on the extracted PGA
----------------------------

The final C_I and C_Q are trimmed again once the PGA is drawn, because its
extraction adds tens of femtofarads to each gate node. The sensitivities
below were taken at tt from the quadrature and states benches, with the
netlist patched for one change at a time (2026-12-20).

===========================================  ===========  ==========  =========
change                                       quadrature,  I/Q ratio,  worst
                                             deg          dB          S11, dB
===========================================  ===========  ==========  =========
C_I +10 fF (W = L from 9.85 to 10.097 um)    +1.437       +0.0208     +0.13
C_Q +100 fF (W = L from 25.09 to 26.062 um)  -2.523       +0.0640     +0.30
R +1 % in all four section resistors         +0.054       +0.0150     -0.06
R_I +1 % only                                +0.413       +0.0175     not run
R_Q +1 % only                                -0.360       -0.0025     not run
+10 fF to VSS on each of GIP, GIN, GQP, GQN  +0.416       +0.0052     not run
===========================================  ===========  ==========  =========

The trim takes five short steps:

1. Run the quadrature bench at tt, slow and fast on the extracted PGA.
2. Take dq as the midpoint of the three quadratures minus 90 degrees, and
   dr as the midpoint of the three ratios in dB.
3. Change C_I by -(4.43 dq + 175 dr) fF and C_Q by (14.4 dq - 995 dr) fF,
   which inverts the first two rows of the table.
4. Convert to the square side with the kit's nominal MIM, 2 fF/um^2 times
   (W + 0.15 um)^2. At the present sizes one micrometre of side is 40 fF
   on C_I and 101 fF on C_Q. Round to 0.01 um.
5. Run the quadrature bench again at the three corners, and the states
   bench for S11.

As an example, 30 fF more on each gate node moves the quadrature by about
+1.25 degrees and the ratio by +0.016 dB, which step 3 turns into -8.3 fF
on C_I (W = 9.64 um) and +2.5 fF on C_Q (W = 25.11 um).

4. Trim on the extracted PGA
----------------------------

With both PGAs extracted, the untrimmed network read 90.27 degrees at tt,
92.08 at slow and 91.19 at fast, with ratios of +0.008, +0.390 and
-0.344 dB (``signoff sim signoff/lowland_vector.toml quadrature --corner
tt,slow,fast --samples 0``, 2026-12-20). Slow missed the quadrature row.
Step 3 with dq = +1.17 degrees and dr = +0.023 dB gave -9.2 fF on C_I and
-6.1 fF on C_Q, so the squares became 9.62 and 25.03 um.

The same command then gave the figures below, with the worst S11 from the
states bench of the same run.

======  ===========  ==========  =========
corner  quadrature,  I/Q ratio,  worst
        deg          dB          S11, dB
======  ===========  ==========  =========
tt      89.13        -0.017      -12.58
slow    90.70        +0.364      -12.40
fast    90.30        -0.366      -12.64
======  ===========  ==========  =========

5. I/Q ratio at the crossings
-----------------------------

The network of section 4 held the ratio inside the iq_ratio_corners row at
slow and fast, but not at two of the crossings, where it read +0.410 dB
(slow_hot) and +0.417 dB (fast_high_rc) against the row's 0.4 dB. The
ratio spanned 0.81 dB from the low to the high passive corners. The aim
here was 0.37 dB or less at all eight corners, while the quadrature stays
within 88.5 to 91.5 degrees, the ratio within 0.2 dB at tt and the worst
S11 at or below -10 dB.

The runs in this section are
``signoff sim signoff/lowland_vector.toml BENCH --corner tt,slow,fast --samples 0 -j 3``
and
``signoff sim benches/crossings.toml BENCH --corner slow_hot,fast_cold_low,fast_hot_low,slow_low_rc,fast_high_rc --samples 0 -j 3``
for the quadrature and states benches, all on 2026-12-21 with the
extracted PGA.

Cause
~~~~~

Each section drives the gate load through the 2 pF coupling capacitor,
and that load follows neither the res_high_po nor the MIM corner. The Q
section, with its large C_Q, acts mostly as a capacitive divider of C_Q
against the load, and its gain hardly depends on R. The I section, with
its small C_I, loses gain in the pole of R_I against C_I and the load, so
its gain falls when R rises. The slope of the ratio over the corners is
therefore set mostly by R_I times the gate load. With R_I at one unit of
101 ohm, the four section values can move the spread about but not narrow
it, which is what section 2 found.

A lower R_I flattens the I gain over the corners, but also raises it
above the Q gain at tt. A res_high_po resistor from each I node to VSS
takes it back down. Its ratio to R_I is the same at every corner, so it
adds no slope of its own. R_Q and C_Q are then solved again to keep the
quadrature stationary over the corners, and C_I centres it. The values
were chosen on a linear calculation of the loaded sections, with the
kit's res_high_po and MIM corner equations and a gate load fitted at each
corner to the runs of the unchanged netlist, and then run on the macro.

Attempt 1
~~~~~~~~~

The values of attempt 1 are listed below. Resistances are at tt from the
kit's model equations.

==========================  =====================  ==========================
element                     before                 attempt 1
==========================  =====================  ==========================
R_I (XRIP, XRIN)            W 5.73, L 0.5 um,      two units of W 5.73,
                            101 ohm                L 1.45 um, 77 ohm
C_I (XCIP, XCIN)            9.62 um square         11.54 um square
shunt (XRSIP, XRSIN)        none                   W 1.41, L 3.43 um to VSS,
                                                   1.07 kohm
R_Q (XRQP, XRQN)            W 5.73, L 1.05 um,     W 5.73, L 1.21 um,
                            132 ohm                141 ohm
C_Q (XCQP, XCQN)            25.03 um square        23.36 um square
LIN, RLIN                   5.3 nH, 8.16 ohm       5.15 nH, 7.93 ohm
==========================  =====================  ==========================

The first runs of attempt 1 had LIN at 4.54 nH (6.99 ohm). They met every
row, with the same quadrature and ratio to within 0.001, but left the
worst S11 at -12.00 dB (slow). LIN was then set to 5.15 nH for the best
worst-case S11 over the corners, and every run was repeated. The tables
give the repeated runs.

The quadrature and the ratio before and after attempt 1 are listed below.

==============  ============  ============  ===========  ===========
corner          quadrature,   quadrature,   I/Q ratio,   I/Q ratio,
                before, deg   after, deg    before, dB   after, dB
==============  ============  ============  ===========  ===========
tt              89.07         89.08         -0.017       -0.021
slow            90.66         90.37         +0.363       +0.252
fast            90.23         90.56         -0.365       -0.262
slow_hot        90.61         90.89         +0.410       +0.302
fast_cold_low   91.07         91.02         -0.393       -0.293
fast_hot_low    90.30         90.62         -0.362       -0.264
slow_low_rc     90.93         90.95         -0.391       -0.275
fast_high_rc    90.84         91.08         +0.417       +0.297
==============  ============  ============  ===========  ===========

The ratio now spans 0.60 dB and stays within 0.31 dB at every corner. The
quadrature spans 89.08 to 91.08 degrees, close to the 2.0 degrees it
spanned before. The states bench of the same runs gives the figures
below.

==============  ==========  ==========  ===========  ===========  =========  =========
corner          worst S11,  worst S11,  RMS phase    RMS phase    mean       mean
                before, dB  after, dB   error,       error,       gain,      gain,
                                        before, deg  after, deg   before,    after,
                                                                  dB         dB
==============  ==========  ==========  ===========  ===========  =========  =========
tt              -12.58      -12.89      0.63         0.63         -0.95      -1.05
slow            -12.40      -12.66      1.02         0.80         -1.06      -1.18
fast            -12.64      -13.00      1.06         0.87         -1.18      -1.25
slow_hot        -12.56      -12.89      1.11         0.93         -2.33      -2.47
fast_cold_low   -12.36      -12.66      1.16         0.97         -0.71      -0.77
fast_hot_low    -12.64      -13.00      1.04         0.87         -2.77      -2.84
slow_low_rc     -12.33      -12.63      1.14         0.92         -0.76      -0.83
fast_high_rc    -12.57      -12.91      1.16         0.96         -1.64      -1.77
==============  ==========  ==========  ===========  ===========  =========  =========

The shunts cost 0.10 dB of mean gain at tt, which stays above the design
target of -2 dB. The other benches that the network reaches gave the
figures below at tt, with
``signoff sim signoff/lowland_vector.toml BENCH --corner tt --samples 0``
for the model, noise and compression benches and
``signoff sim signoff/lv_pga.toml pga --corner tt,slow,fast --samples 0 -j 3``
for the PGA phase spread, whose slow and fast figures are given too. The
compression bench was not run on the netlist before attempt 1.

=====================================  ==============  ========  ==========
figure                                 limit           before    after
=====================================  ==============  ========  ==========
model phase agreement, deg RMS         at most 1.5     0.007     0.008
model quadrature, deg                  88.5 to 91.5    89.07     89.07
noise figure, dB                       10 (stretch)    17.00     16.99
input P1dB, dBm                        at least -12    not run   -0.32
PGA phase spread, tt/slow/fast, deg    at most 2.0     1.22,     1.22,
                                                       0.98,     0.98,
                                                       1.54      1.54
=====================================  ==============  ========  ==========

Attempt 1 met the aim, so attempts 2 and 3 were not made.

Trim of the present network
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The coefficients in step 3 of section 3 belong to the earlier network. For
the present one, C_I +10 fF (W = L from 11.54 to 11.752 um) moves the
quadrature at tt by +1.094 degrees, the ratio by +0.0097 dB and the worst
S11 by +0.18 dB. C_Q +100 fF (W = L from 23.36 to 24.40 um) moves them by
-2.964 degrees, +0.0872 dB and +0.34 dB (quadrature and states benches at
tt, netlist patched for one change at a time, 2026-12-21). Step 3 then
becomes a change of C_I by -(7.0 dq + 239 dr) fF and of C_Q by
(7.8 dq - 881 dr) fF. At the present sizes one micrometre of side is
47 fF on C_I and 94 fF on C_Q.

6. Sections behind an input step-up
-----------------------------------

The third noise-figure attempt (the design note "Noise figure: three
attempts") put a series inductor in each input line in place of the
shunt inductor, so that the sections sit at about 155 ohm behind an L
match. A first solve on the schematic PGA (R_I 151 ohm, R_Q 439 ohm)
read 90.37 to 92.58 degrees and an I/Q ratio of -0.61 to +0.20 dB over
the eight corners on the extracted PGA, which the extracted gate wiring
had moved by about +1.1 degrees and -0.2 dB and widened by 0.1 dB.

The sections were scaled on the extracted PGA with three knobs, found by
one step of each on the quadrature bench at all eight corners: the
impedance of all sections together (R times s, C over s), C_I alone and
the I shunts alone. Lowering s from 1 to 0.9 moved the quadrature by
about -1.2 degrees, the ratio by +0.19 dB, and narrowed the ratio's span
from 0.81 to 0.70 dB. C_I 5 % larger moved the quadrature by +1.3
degrees, and shunts 5 % smaller by -0.36 degrees and +0.09 dB. The
sections now sit at s = 0.8, with C_I 0.4 % below that scale and the
shunts 11 % above it. The table gives the quadrature bench and the worst
S11 (``signoff sim benches/crossings.toml quadrature noise states``,
extracted PGA, 2026-12-21).

==============  ===============  =============  ==============
corner          quadrature, deg  I/Q ratio, dB  worst S11, dB
==============  ===============  =============  ==============
tt              88.94            -0.040         -18.71
slow            90.60            +0.285         -18.28
fast            89.98            -0.309         -18.74
slow_hot        90.43            +0.320         -19.30
fast_cold_low   91.12            -0.300         -17.69
fast_hot_low    90.00            -0.309         -18.74
slow_low_rc     91.16            -0.277         -17.63
fast_high_rc    90.59            +0.299         -19.37
==============  ===============  =============  ==============
