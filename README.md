# lowland-vector

lowland-vector is a SKY130 hard macro for the receive path of one element
of a 2.4 GHz phased array. It is a vector-modulator phase shifter with 16
phase states in steps of 22.5 degrees at 2.45 GHz, a power-down mode that
cuts every bias current, and a sequencer that wakes the bias, waits a
pin-set number of 50 MHz cycles and then releases the phase code and
asserts READY. Source and load are 100 ohm differential, and the supply
range is 1.62 to 1.98 V from -40 to 85 C.

## 1. Block diagram

A series inductor in each input line steps the 100 ohm source up to an
all-pass RC network, which splits the input into I and Q. Two identical
sign-magnitude PGAs weight them with the codes round(15 cos) and
round(15 sin) of the selected phase, and a common-gate combiner sums the
two output currents into a tuned load. Each PGA carries dummy cascodes at
its input and output, so that every transconductor conducts in every code
and every output node sees the same conducting devices and the same
current whatever the code.

Each of the twelve gate lines of a PGA is a diode fed by its own current
from `lv_pga_ctl`. A code change steers a sink from one line to another,
so the two lines carry one slot's current between them at every instant,
and an off line rests at a clamp level about 0.42 V below the on level,
where its cascodes carry well under 1 % of the slot's current. The drop
is a flat voltage times a ratio of two resistors, so it holds over
temperature and the resistors' corner.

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

| Port                         | Direction | Function                                    |
|------------------------------|-----------|---------------------------------------------|
| RF_INP, RF_INN               | in        | RF input, 100 ohm differential              |
| RF_OUTP, RF_OUTN             | out       | RF output, 100 ohm differential, AC coupled |
| VDD, VSS                     | supply    | 1.62 to 1.98 V                              |
| VSSI, VSSQ                   | supply    | I and Q transconductor sources, tied to VSS |
| IREF                         | in        | 50 uA reference current, sunk               |
| BIAS_EN                      | in        | bias enable                                 |
| I_S, I_M[3:0], Q_S, Q_M[3:0] | in        | sign and magnitude of each PGA              |

The sequencer `lv_sequencer` adds CLK (50 MHz), RST_N, EN, WAIT[5:0],
PHASE[3:0] and READY. WAIT sets the wake count in clock cycles, with a
floor of 24.

## 2. Results

The lowland-vector datasheet gives every figure with the run that made
it and says whether it comes from the model, the schematic or the
extracted layout. Both PGA channels are simulated from
the drawn cell `lv_pga`, extracted with its capacitances, in every
transistor run. The other four blocks are simulated from their netlists,
so `signoff` labels the macro's figures "on the schematic".

The CI run of 2026-12-21 on commit cf6c693, the last commit that changes
a device, bench or limit (later commits change comments and documents
only), ended both configurations in SIGNOFF PASS.
The table gives the worst figure of each row of the specification over
tt, slow and fast.

| Row                                  | Limit            | Worst      | Where         |
|--------------------------------------|------------------|------------|---------------|
| RMS phase error                      | at most 6 deg    | 0.96 deg   | fast          |
| RMS phase error, 10 mismatch samples | at most 6 deg    | 1.00 deg   | tt            |
| RMS gain error                       | at most 1.0 dB   | 0.21 dB    | fast          |
| Mean gain                            | at least -6 dB   | -0.37 dB   | fast          |
| Input P1dB, 45-degree state          | at least -12 dBm | -1.88 dBm  | slow          |
| Wake-up settling                     | at most 1000 ns  | 429 ns     | slow          |
| READY after settling                 | at least 0 ns    | 176 ns     | slow          |
| Power-down current                   | at most 10 uA    | 1.58 uA    | fast          |
| Active power                         | at most 25 mW    | 18.53 mW   | tt            |
| Whole circuit, states in place       | 16               | 16         | every corner  |
| Model against transistors, RMS phase | at most 1.5 deg  | 0.0098 deg | tt            |
| Sequencer testbench failures         | 0                | 0          | RTL and gates |
| Unknown outputs after reset          | 0                | 0          | RTL and gates |
| Routed sequencer, worst slack        | at least 0 ns    | 0.126 ns   | hold, slow    |
| Routed sequencer, DRC violations     | 0                | 0          |               |
| Noise figure (stretch)               | at most 10 dB    | 17.06 dB   | fast, missed  |

The same run judges the project's own rows. A phase word changed with
the RF on settles within 1 degree in at most 26.9 ns (slow) against
100 ns, and the tail currents move by at most 1.25 % from 45 to 225
degrees and 2.17 % on the handovers of 0 to 90 degrees and back, against
3 %. An off
gate line sits at least 414 mV below the on lines at tt, slow and fast
and at least 381 mV in every mismatch sample, against 300 mV, where its
cascodes carry under 1 % of the slot's current. The RMS phase error of
the mismatch samples at slow and fast is at most 1.35 degrees. The
noise figure is 15.62, 14.40 and 17.06 dB at tt, slow and fast, 1.3 dB
under the figures before the input step-up, and stays listed as missed
after three recorded design attempts.

`make mismatch` on the netlists of commit 7746b05 gave, over 30
fixed-seed samples at tt, slow and fast and 100 at ff, -40 C and
1.62 V, a worst RMS phase error of 1.00, 1.52, 1.35 and 1.59 degrees and
a least off-line margin of 357, 351, 363 and 343 mV. `make crossings`
on the same netlists held every row at the five crossings, and the
switch bench there on commit cf6c693 gave the worst handover as 2.82 %
(slow_low_rc).

`signoff/lv_pga.toml` judges the drawn cell alone, with Magic DRC, netgen
LVS and the phase spread of one PGA over its 15 codes, and the four
planted faults of the macro and the missing contact of the cell were
caught. `signoff/pending` lists what is not met.

## 3. Use

The main job runs the whole macro with the sequencer at the typical corner
and prints the phase of each state and the number of states within half a
step of ideal:

    make function

The macro wakes with the RF input off. After READY the sequencer takes
one PHASE word every two clock cycles, and each word is judged over two
carrier periods from 38 ns after the clock edge that takes it, with the RF
input on only in a raised-cosine burst from 1.75 ns before that window.
The first call installs the PyPI packages of `requirements.txt` and builds
the co-simulation library and the drawn cell.

`make check` runs the tests of the measurement scripts and of the model,
the co-simulation smoke run, and the sequencer's testbench and reset test
on the RTL and on the synthesised gates.

`make states`, `make compression`, `make wakeup`, `make powerdown`,
`make power`, `make noise` and `make switch` run one bench at the corner
of its row, and `CORNER=slow make states` picks another. The switch bench
changes the phase word with the RF on, from 0 to 90 degrees and back and
from 45 to 225 degrees, and prints the settling of the output phase and
the excursion of the tail currents. `make logic-bench` runs the
sequencer's testbench and reset test, and `make flow` takes the sequencer
through the stock OpenROAD flow and times it at slow and fast. `make gds`
writes the drawn PGA cell to `build/gds/lv_pga.gds`. `make signoff` runs
the sign-off of the macro, and `.ci/run` runs it for every configuration
in `signoff/`, the drawn cell's `signoff/lv_pga.toml` among them.

These runs stay outside CI, because they take long or judge variants:

- `make crossings` runs every bench but the function bench at the five
  crossings of `benches/crossing_corners.toml`, with the rows of the
  macro, and the pga bench with the drawn cell's row;
- `make mismatch` runs the states bench with 30 mismatch samples at tt,
  slow and fast and 100 at ff, -40 C and 1.62 V, and prints the worst RMS
  phase error, its mean and the mean plus three sigma;
- `make technique` patches a copy of the sources so that the dummy
  cascode gates sit at VSS, and runs the states and pga benches at tt and
  fast with and without the dummies;
- `make model-sweep`, `make model-spread` and `make model-noise` run the
  model and the transistors from 2.3 to 2.6 GHz, the model's 1000-sample
  spread from a 20-sample mismatch run of the PGA groups, and the model's
  noise breakdown against the noise bench;
- `make plots` draws the datasheet's plots, each from its own bench run
  (`make plot-states`, `plot-wakeup`, `plot-compression`, `plot-sweep`
  and `layout-png`).

## 4. Tools

The project needs the `signoff` command, which judges every row at every
corner. Only a last line of SIGNOFF PASS is signed off. While rows stay
in `signoff/pending` the run ends in SIGNOFF OPEN.

The benches need ngspice 45 with `d_cosim` and `vlnggen`, Verilator, Yosys
with `read_slang`, and the sky130A kit in `$PDK_ROOT`. The sequencer's
testbench and reset test run in Icarus Verilog, and its flow needs
OpenROAD and the OpenROAD flow scripts in `$FLOW_HOME` with the sky130hd
platform. The drawn cell needs gdstk from PyPI to write its GDS, and
Magic and netgen, which `signoff` calls for DRC, extraction and LVS;
KLayout, run in batch, draws the layout PNG. The measurement scripts and
the model need Python 3 with NumPy, the tests need pytest, and the plots
need matplotlib. These PyPI packages are listed once, in
`requirements.txt`, and `make packages`, the first prerequisite of the
build and of the tests, installs them.

## 5. Run time

`.ci/run` builds the views, then runs both sign-off configurations and
`make check` side by side on the machine's 8 cores, and `signoff` runs
eight simulations at a time, one ngspice thread each. The CI run of
2026-12-21 on commit 195748e took 9 min 9 s in a fresh clone with an
empty HOME, with nothing else on the machine, and 52 min of CPU. The
macro's sign-off judged its 41 rows in 511 s of that. The switch bench
sets the length, as its three runs are the longest.

The table gives the CPU time of one run of each bench, ngspice alone
(`/usr/bin/time` on the decks that the CI run of 2026-12-21 on commit
2b41651 wrote, eleven at a time on the 8 cores), and for the command
benches the whole command. The benches were not timed one by one again
after the flat clamp drop and the input step-up. `signoff` adds about 3 s to each run for the
extraction of the drawn cell.

| Bench       | Runs in CI                                     | CPU of one run         |
|-------------|------------------------------------------------|------------------------|
| switch      | 3 (tt, slow, fast)                             | 576 s (tt)             |
| wakeup      | 3 (both WAIT values in each)                   | 318 s (slow)           |
| function    | 3 (tt, slow, fast)                             | 264 s (tt)             |
| compression | 4 (tt, slow, fast, fast at 1.62 V)             | 236 s (tt)             |
| powerdown   | 1 (fast)                                       | 196 s (fast)           |
| flow        | 1 (slow and fast timed inside)                 | 141 s                  |
| states      | 34 (3 corners, fast at 1.62 V, 30 samples)     | 22 s (tt), 64 s (a slow sample with gmin stepping) |
| model       | 1 (tt)                                         | 36 s                   |
| power       | 1 (tt)                                         | 17 s                   |
| quadrature  | 3                                              | 8 s                    |
| logic       | 1                                              | 8 s                    |
| noise       | 3                                              | 7 s                    |

The planted faults run after the rows, in about 60 s. `make function`
took 4 min 37 s of wall time in a fresh clone with an empty HOME on a
Python virtual environment without the project's packages, on commit
c7c8c7f (2026-12-21), the build and the package installation included,
with `make check` running beside it for its first two minutes; it ended
with all 16 states in place. `make check` took 1 min 48 s in the same
way, with every test passed.

The function bench judges each PHASE word in a short RF burst after it
has settled, instead of keeping the RF on from READY, which cut its run
from 766 to 870 s of CPU to about 270 s (the design note
"Whole-circuit transient run time"). A states run costs 22 s at tt,
against about 15 s before the off-line margin's four extra operating
points, and a mismatch sample at tt no longer steps gmin (the design
note "Operating points that needed gmin stepping").
