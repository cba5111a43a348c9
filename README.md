# lowland-vector

lowland-vector is a SKY130 hard macro for the receive path of one element
of a 2.4 GHz phased array. It is a vector-modulator phase shifter with 16
phase states in steps of 22.5 degrees at 2.45 GHz, a power-down mode that
cuts every bias current, and a sequencer that wakes the bias, waits a
pin-set number of 50 MHz cycles and then releases the phase code and
asserts READY. Source and load are 100 ohm differential, and the supply
range is 1.62 to 1.98 V from -40 to 85 C.

## 1. Block diagram

An all-pass RC network splits the input into I and Q. Two identical
sign-magnitude PGAs weight them with the codes round(15 cos) and
round(15 sin) of the selected phase, and a common-gate combiner sums the
two output currents into a tuned load. Each PGA carries dummy cascodes at
its input and output, so that every transconductor conducts in every code
and every output node sees the same conducting devices and the same
current whatever the code.

Each of the twelve gate lines of a PGA is a diode fed by its own current
from `lv_pga_ctl`. A code change steers a sink from one line to another,
so the two lines carry one slot's current between them at every instant,
and an off line rests at a clamp level just below conduction.

```
             +---------+  GIP,GIN  +--------+
 RF_INP ---->|         |---------->| lv_pga |---+ SUMP,SUMN  +-------------+
 RF_INN ---->| lv_qsg  |           |  (I)   |   +----------->|             |--> RF_OUTP
             |         |  GQP,GQN  +--------+   |            | lv_combiner |--> RF_OUTN
             |         |---------->| lv_pga |---+----------->|             |
             +---------+           |  (Q)   |                +-------------+
                  ^ VG             +--------+                      ^ VCMB
                  |                  ^ gate lines, steered currents from lv_pga_ctl
             +----+------------------+-----------------------------+----+
 IREF ------>| lv_bias   VG, VCAS, VCMB, all cut when BIAS_EN is low     |
             +-----------------------------------------------------------+
                  ^ BIAS_EN          ^ I_S, I_M[3:0], Q_S, Q_M[3:0]
             +-------------------------------------+
 CLK, EN --->| lv_sequencer                        |---> READY
 RST_N ----->| EN sync, WAIT[5:0] count, decode    |
 PHASE[3:0]->|                                     |
             +-------------------------------------+
```

The analog core `lv_core` has the ports below.

| Port                           | Direction | Function                                    |
|--------------------------------|-----------|---------------------------------------------|
| RF_INP, RF_INN                 | in        | RF input, 100 ohm differential              |
| RF_OUTP, RF_OUTN               | out       | RF output, 100 ohm differential, AC coupled |
| VDD, VSS                       | supply    | 1.62 to 1.98 V                              |
| VSSI, VSSQ                     | supply    | I and Q transconductor sources, tied to VSS |
| IREF                           | in        | 50 uA reference current, sunk               |
| BIAS_EN                        | in        | bias enable                                 |
| I_S, I_M[3:0], Q_S, Q_M[3:0]   | in        | sign and magnitude of each PGA              |

The sequencer `lv_sequencer` adds CLK (50 MHz), RST_N, EN, WAIT[5:0],
PHASE[3:0] and READY. WAIT sets the wake count in clock cycles, with a
floor of 24.

## 2. Results

Both PGA channels are simulated from the drawn cell `lv_pga`, extracted
with its capacitances (`parasitics = "c"`), in every run named below. The
other four blocks are simulated from their netlists with estimated wire
loads and junction areas, and so is the wiring between blocks, which
`lv_core` carries. `signoff` therefore labels every figure of the macro
"on the schematic"; the drawn cell's own row, judged on the cell alone, is
labelled "layout".

The corners are tt (27 C, 1.8 V), slow (ss, -40 C, 1.62 V, high R and
C) and fast (ff, 85 C, 1.98 V, low R and C).

### 2.1 Binding rows

The table gives the worst figure over the corners of each row, from the
sign-off run `signoff run signoff/lowland_vector.toml` of 2026-12-21.

| Row                              | Limit            | Worst      | Where            | Status  |
|----------------------------------|------------------|------------|------------------|---------|
| RMS phase error                  | at most 6 deg    | 1.06 deg   | fast             | met     |
| RMS phase error, 10 MC samples   | at most 6 deg    | 2.74 deg   | tt, sample 10    | met     |
| RMS gain error                   | at most 1.0 dB   | 0.22 dB    | fast             | met     |
| Mean gain                        | at least -6 dB   | -1.18 dB   | fast             | met     |
| Input P1dB, 45-degree state      | at least -12 dBm | -0.95 dBm  | slow             | met     |
| Wake-up settling                 | at most 1000 ns  | 377 ns     | slow             | met     |
| READY after settling             | at least 0 ns    | 228 ns     | slow             | met     |
| Power-down current               | at most 10 uA    | 4.51 uA    | fast             | met     |
| Active power                     | at most 25 mW    | 19.2 mW    | tt               | met     |
| Whole circuit, states in place   | 16               | 16         | tt, slow, fast   | met     |
| Noise figure (stretch)           | at most 10 dB    | 18.2 dB    | fast             | missed  |
| RMS phase error (stretch)        | at most 4 deg    | 1.06 deg   | fast             | met     |

At tt the same run gives 0.63 deg RMS phase error, 0.16 dB RMS gain
error, -0.95 dB mean gain, -0.47 dBm input P1dB and a 17.0 dB noise
figure; at slow 1.02 deg, 0.20 dB, -1.06 dB and -0.95 dBm. The model
agreement, the logic bench and reset test and the sequencer's flow rows
have no bench yet and stand in `signoff/pending`.

### 2.2 Project rows

The same run judges the project's own rows at tt, slow and fast.

| Row                                        | Limit            | tt        | slow      | fast      |
|--------------------------------------------|------------------|-----------|-----------|-----------|
| Worst S11 of the 16 states                 | at most -10 dB   | -12.58 dB | -12.40 dB | -12.64 dB |
| Quadrature, Q alone against I alone        | 88.5 to 91.5 deg | 89.07     | 90.66     | 90.23     |
| I/Q gain ratio                             | +/-0.2 dB at tt, +/-0.4 dB at slow and fast | -0.017 dB | +0.363 dB | -0.365 dB |
| Tail settling, WAIT = 24                   | at most 1000 ns  | 308 ns    | 377 ns    | 257 ns    |
| READY margin, WAIT = 24                    | at least 0 ns    | 297 ns    | 228 ns    | 348 ns    |
| Tail settling, WAIT = 63                   | at most 1000 ns  | 308 ns    | 377 ns    | 257 ns    |
| READY margin, WAIT = 63                    | at least 0 ns    | 1077 ns   | 1008 ns   | 1128 ns   |
| Release peak, worse of both WAIT values    | at most 3 %      | 0.025 %   | < 0.001 % | < 0.001 % |
| Release dip, worse of both WAIT values     | at most 3 %      | 0.99 %    | 1.04 %    | 1.33 %    |

At ff, 85 C and 1.62 V the states give 1.04 deg RMS phase error, 0.21 dB
RMS gain error and -2.77 dB mean gain, and the input P1dB is -1.99 dBm,
all met. The mean step between states is +22.5 degrees, so the output
phase advances with the state number.

### 2.3 Drawn PGA cell

`layout/lv_pga.py` draws `lv_pga` with gdstk: the fifteen unit slots and a
spare with every terminal on VSS, in a mirrored array that puts A and B on
a common centroid in every group but the LSB, transconductor strips that
end on VSSI, cascode strips whose end dummies sit on their own diffusion
with every terminal on VSS, a ring of dummy fingers and a tap ring,
balanced GP/GN and OUTP/OUTN, and the twelve gate lines on met3, crossing
no signal wire. The cell measures 52.17 um by 62.41 um (3218 um2). The
design note "Drawn PGA cell" describes it.

![lv_pga layout, drawn layers](doc/lv_pga_layout.png)

`signoff run signoff/lv_pga.toml` of 2026-12-21 ends in SIGNOFF PASS:

| Check or row                                   | Result                                  |
|------------------------------------------------|-----------------------------------------|
| DRC (Magic)                                    | no violation                            |
| LVS (netgen)                                   | 150 devices and 18 ports match          |
| Extraction                                     | 551.9 fF of wiring, capacitance only    |
| Phase spread over the 15 codes, at most 2 deg  | 1.22 tt, 0.98 slow, 1.54 fast (layout)  |
| Missing-contact fault                          | caught by LVS                           |

The pga bench feeds the cell from the quadrature generator's output and
loads it with the combiner's input, with the control and bias blocks from
their netlists.

### 2.4 Crossings

`make crossings` of 2026-12-21 ran every bench but the function bench at
five crossings beyond the sign-off corners, with the extracted PGA, and
judged the macro's rows there: slow_hot (ss, 85 C, 1.62 V, high R and
C), fast_cold_low (ff, -40 C, 1.62 V, low R and C), fast_hot_low (ff,
85 C, 1.62 V, low R and C), slow_low_rc (ss, -40 C, 1.62 V, low R and C)
and fast_high_rc (ff, 85 C, 1.98 V, high R and C).

| Figure                        | slow_hot | fast_cold_low | fast_hot_low | slow_low_rc | fast_high_rc |
|-------------------------------|----------|---------------|--------------|-------------|--------------|
| RMS phase error, deg          | 1.11     | 1.17          | 1.04         | 1.14        | 1.16         |
| RMS gain error, dB            | 0.21     | 0.23          | 0.21         | 0.22        | 0.23         |
| Mean gain, dB                 | -2.33    | -0.71         | -2.77        | -0.76       | -1.64        |
| Worst S11, dB                 | -12.56   | -12.36        | -12.64       | -12.33      | -12.57       |
| Quadrature, deg               | 90.61    | 91.07         | 90.30        | 90.93       | 90.84        |
| I/Q gain ratio, dB            | **+0.410** | -0.393      | -0.362       | -0.391      | **+0.418**   |
| Input P1dB, dBm               | -0.04    | -3.00         | -1.99        | -3.19       | +2.43        |
| Active power, mW              | 16.6     | 15.2          | 15.9         | 15.1        | 24.1         |
| Noise figure, dB              | 18.5     | 16.1          | 18.9         | 16.2        | 17.8         |
| Power-down current, uA        | 1.19     | 1.15          | 2.70         | 1.12        | 4.51         |
| Settling, WAIT = 24 / 63, ns  | 370 / 370 | 278 / 278    | 278 / 278    | 291 / 291   | 337 / 337    |
| READY margin, WAIT = 24 / 63, ns | 236 / 1016 | 327 / 1107 | 328 / 1108 | 314 / 1094 | 268 / 1048  |
| Release peak / dip, %         | 0.00 / 1.01 | 0.27 / 1.15 | 0.00 / 1.64 | 0.04 / 1.21 | 0.00 / 1.22 |
| PGA phase spread, deg (layout) | 1.04    | 1.32          | 1.59         | 1.27        | 1.47         |

Every row holds at every crossing but one: the I/Q gain ratio leaves the
+/-0.4 dB of the row iq_ratio_corners at slow_hot (+0.410 dB) and
fast_high_rc (+0.418 dB). Over the corners and crossings it spans
-0.393 to +0.418 dB, about centred, so no trim of C_I and C_Q brings both
ends inside; the all-pass sections follow the R and C corners, which the
gate load does not. The miss stands in `signoff/pending`. The mean gain
falls below -2 dB, the design target, at slow_hot and fast_hot_low, as it
does at fast with 1.62 V. `signoff sim` judges every row at every corner
it runs, so the target also prints the tt-only row iq_ratio and the
stretch row noise_figure as missed at every crossing, and it ends with an
error.

### 2.5 Mismatch

`make mismatch` of 2026-12-21 ran the states bench with 30 mismatch
samples at each corner, with the extracted PGA.

| RMS phase error, deg | tt   | slow | fast |
|----------------------|------|------|------|
| Worst sample         | 4.62 | 3.92 | 5.00 |
| Mean                 | 1.86 | 1.77 | 2.19 |
| Mean plus 3 sigma    | 4.60 | 3.88 | 5.25 |

Every sample meets the 6-degree limit, but the design target of 2 degrees
in every sample is missed everywhere, and the worst samples are three to
four and a half times those of the landed gate-line drivers (worst 1.04,
1.44 and 1.22 degrees in the run of 2026-12-20). Each gate line now sets
its own on level through its own pull-up and diode, where the landed
drivers tied every on line to VCAS. The design note "Tail current
disturbed by the code release" records what was tried; the cause of the
worst samples is not found yet.

### 2.6 What the dummy cascodes buy

`make technique` of 2026-12-21 ties the dummy cascode gates of both PGAs
to VSS in a patched copy, and also turns off the lines' clamp followers,
so that an idle slot conducts nothing, and runs the states and pga
benches at tt and fast.

| Figure                        | With dummies, tt / fast | Without, tt / fast |
|-------------------------------|-------------------------|--------------------|
| RMS phase error, deg          | 0.63 / 1.06             | 2.07 / 2.07        |
| RMS gain error, dB            | 0.16 / 0.22             | 0.26 / 0.27        |
| Mean gain, dB                 | -0.95 / -1.18           | -0.84 / -0.85      |
| PGA phase spread, deg (layout)| 1.22 / 1.54             | 53.95 / 49.40      |

A first run of the variant left the clamp followers on and gave a spread
of only 2.39 and 2.49 degrees: with its drain fallen, an idle slot's P and
N cascodes, held at the clamp level, conduct and take the dummies' place.

### 2.7 Faults

`signoff` plants each fault in a copy and runs the check it names. In the
sign-off runs above both are caught: the Q channel's P and N lines
exchanged (`tests/faults/q_sign_lines.patch`) fails `phase_error` on the
states bench, and a missing contact on the LSB slot's dummy-gate strap
(`tests/faults/missing_contact.patch`, rebuilt with `make gds`) fails LVS
of the drawn cell. Two more planted faults wait for the model and the
logic bench and stand in `signoff/pending`.


## 3. Use

The main job runs the whole macro with the sequencer at the typical corner
(wake with the RF input off, then all 16 PHASE words with the RF on) and
prints the phase of each state and the number of states within half a
step of ideal:

    make function

The tests of the measurement scripts and the co-simulation smoke run pass
with:

    make check

`make states`, `make compression`, `make wakeup`, `make powerdown`,
`make power` and `make noise` run one bench at the corner of its row, and
`CORNER=slow make states` picks another. `make gds` writes the drawn PGA
cell to `build/gds/lv_pga.gds`, and `make layout-png` draws
`doc/lv_pga_layout.png` from it. `make signoff` runs the sign-off of the
macro; `.ci/run` runs it for every configuration in `signoff/`, the drawn
cell's `signoff/lv_pga.toml` among them.

Three runs stay outside CI, because they take long or judge variants:

- `make crossings` runs every bench but the function bench at the five
  crossings of `benches/crossing_corners.toml`, with the rows of the
  macro, and the pga bench with the drawn cell's row;
- `make mismatch` runs the states bench with 30 mismatch samples at tt,
  slow and fast and prints the worst RMS phase error, its mean and the
  mean plus three sigma;
- `make technique` patches a copy of the sources so that the dummy
  cascode gates sit at VSS, and runs the states and pga benches at tt and
  fast with and without the dummies.

## 4. Tools

The project needs the `signoff` command, which judges every row at every
corner. Only a last line of SIGNOFF PASS is signed off. While rows or
parts stay in `signoff/pending` the run ends in SIGNOFF OPEN.

The benches need ngspice 45 with `d_cosim` and `vlnggen`, Verilator, Yosys
with `read_slang`, and the sky130A kit in `$PDK_ROOT`. The drawn cell needs
gdstk from PyPI to write its GDS, and Magic and netgen, which `signoff`
calls for DRC, extraction and LVS; KLayout, run in batch, draws the PNG.
The measurement scripts need Python 3 with NumPy, and the tests need
pytest, both from PyPI.

## 5. Run time

The table below gives the user CPU time of `signoff sim CONFIG BENCH
--corner C` for each bench at the corner of its row, measured with
`/usr/bin/time` on 2026-12-21 on a copy of the tree, with both PGA
channels extracted and several benches running side by side on 8 cores.
The last column gives the same bench on 2026-12-20, with the extracted
PGA and the landed gate-line drivers.

| Bench       | Corner | Runs                                  | CPU time | 2026-12-20 |
|-------------|--------|---------------------------------------|----------|------------|
| compression | tt     | 2 (1.8 V and 1.62 V)                  | 1652 s   | 958 s      |
| function    | tt     | 1                                     | 1127 s   | 680 s      |
| states      | tt     | 12 (1.8 V, 1.62 V, 10 mismatch samples) | 1001 s | not timed  |
| wakeup      | slow   | 1 (both WAIT values)                  | 555 s    | not timed  |
| powerdown   | fast   | 1                                     | 395 s    | not timed  |
| power       | tt     | 1                                     | 23 s     | 12 s       |
| pga         | tt     | 1 (signoff/lv_pga.toml)               | 17 s     | not timed  |
| noise       | tt     | 1                                     | 13 s     | 7 s        |
| quadrature  | tt     | 1                                     | 9 s      | not timed  |

The steered gate lines made the two slowest benches 1.7 times slower,
more than the 1.5 times the design aimed at. The macro's sign-off run of
2026-12-21 used 176 min of CPU in all; with `-j 5` beside the crossings
run it took 45 min. `.ci/run` runs both configurations and the tests side
by side. In a fresh clone with an empty HOME it took 27 min 35 s on
2026-12-21, of which the macro's spec check took 1610 s, with 166 min of
CPU in all.
