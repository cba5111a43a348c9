Gate-line mismatch drawn once for a whole group
===============================================

The 30-sample mismatch run of the states bench (``make mismatch`` on
2026-12-21, after the retune of the I sections) put the worst sample at
5.81 degrees RMS phase error and 1.04 dB RMS gain error at slow, within
0.2 degrees of the specification's 6 degrees and over the 1.0 dB of the
project row gain_error_mismatch. In that sample the states with a large
positive Q word lost 2.5 to 3 dB. The model's unit run (``make
model-spread``, same day) had already fitted an error of 10.1 % in gain
and 1.12 degrees in phase for each gate line, whatever the size of its
group, against 2.19 % for each slot.

In ``lv_pga_ctl`` every device of a group's line, steering and keeper is
one instance with m equal to the group's slot count. ngspice gives such
an instance a single mismatch draw, scaled for one unit, so the eight
pull-ups and diodes of the MSB line moved together by the spread of one.
On silicon they are eight devices with independent errors, whose mean
spreads by the square root of eight less. The kit's models scale the
draw by the square root of W L mult for exactly this case.

Every copy made with m in the control block now carries mult equal to
its m. Figures without mismatch do not move (the states bench at tt gave
0.63052 degrees and -1.0486 dB before and after). The same
make targets then gave the figures below.

=============================================  ==========  ==========
Figure                                         m only      m and mult
=============================================  ==========  ==========
Worst RMS phase error, 30 samples, tt, deg     3.80        1.98
Worst RMS phase error, 30 samples, slow, deg   5.81        2.69
Worst RMS phase error, 30 samples, fast, deg   4.18        2.76
Worst RMS gain error, 30 samples, dB           1.04        0.42
Model, worst of 1000 samples at tt, deg        4.68        3.64
Model, worst of 1000 samples at tt, dB         0.96        0.72
=============================================  ==========  ==========

The LSB group still had a single line device, so its unit
transconductance spread by about 11 % (one sigma) in the unit run. After
the control's revision (the design note "Off-line margin, line matching
and line current of the control") the unit run of ``make model-spread``
(20 samples at tt, 2026-12-21, on commit 2b41651) gives the one-slot
group 4.6 % in gain and 0.64 degrees in phase (one sigma), and each line
3.3 % and 0.49 degrees. The slot's two transconductors account for
about 3.8 % of the 4.6 %: the kit's mismatch model gives each W = 8 um,
L = 0.15 um device 4.5 mV of threshold spread, which is 5.4 % of its
current at gm/ID 12.
