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

```
             +---------+  GIP,GIN  +--------+
 RF_INP ---->|         |---------->| lv_pga |---+ SUMP,SUMN  +-------------+
 RF_INN ---->| lv_qsg  |           |  (I)   |   +----------->|             |--> RF_OUTP
             |         |  GQP,GQN  +--------+   |            | lv_combiner |--> RF_OUTN
             |         |---------->| lv_pga |---+----------->|             |
             +---------+           |  (Q)   |                +-------------+
                  ^ VG             +--------+                      ^ VCMB
                  |                  ^ gate lines from lv_pga_ctl (VCAS)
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

The table below gives the worst figure over the corners of each row, from
the schematic with estimated wire loads and junction areas. All figures
come from the sign-off run `signoff run signoff/lowland_vector.toml` of
2026-12-20. The corners are tt (27 C, 1.8 V), slow (ss, -40 C, 1.62 V,
high R and C) and fast (ff, 85 C, 1.98 V, low R and C). Nothing is drawn
yet, so no figure comes from an extracted layout.

| Row                              | Limit          | Worst          | Where           | Status        |
|----------------------------------|----------------|----------------|-----------------|---------------|
| RMS phase error                  | at most 6 deg  | 2.17 deg       | fast            | met           |
| RMS phase error, 10 MC samples   | at most 6 deg  | 1.99 deg       | tt, sample 3    | met           |
| RMS gain error                   | at most 1.0 dB | 0.37 dB        | fast            | met           |
| Mean gain                        | at least -6 dB | -1.55 dB       | fast            | met           |
| Input P1dB, 45-degree state      | at least -12 dBm | -1.14 dBm    | slow            | met           |
| Wake-up settling                 | at most 1000 ns | 364 ns        | slow            | met           |
| READY after settling             | at least 0 ns  | 241 ns         | slow            | met           |
| Power-down current               | at most 10 uA  | 1.57 uA        | fast            | met           |
| Active power                     | at most 25 mW  | 16.8 mW        | tt              | met           |
| Whole circuit, states in place   | 16             | 16             | tt, slow, fast  | met           |
| Noise figure (stretch)           | at most 10 dB  | 19.2 dB        | fast            | missed        |
| RMS phase error (stretch)        | at most 4 deg  | 2.17 deg       | fast            | met           |

At the typical corner the same run gives 1.51 deg RMS phase error, 0.27 dB
RMS gain error, -1.38 dB mean gain, -0.54 dBm input P1dB and an 18.0 dB
noise figure. The mean step between states is +22.5 degrees, so the
output phase advances with the state number.

The same run also covers two cases beyond the corners. At ff and 85 C with
the supply at 1.62 V the states give 2.20 deg RMS phase error, 0.37 dB RMS
gain error and -2.90 dB mean gain, and the input P1dB is -1.72 dBm. With
WAIT at its largest value of 63 the tail currents settle 364 ns after EN at
the slow corner, as they do with WAIT at 24, and READY follows 1021 ns
later.

The model agreement, the logic bench and reset test and the sequencer's
flow rows have no bench yet. They stand in `signoff/pending` with the
other parts that are not built.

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
`CORNER=slow make states` picks another. `make signoff` runs the whole
sign-off, which is what `.ci/run` does for every configuration in
`signoff/`.

## 4. Tools

The project needs the `signoff` command, which judges every row at every
corner. Only a last line of SIGNOFF PASS is signed off. While rows or
parts stay in `signoff/pending` the run ends in SIGNOFF OPEN.

The benches need ngspice 45 with `d_cosim` and `vlnggen`, Verilator, Yosys
with `read_slang`, and the sky130A kit in `$PDK_ROOT`. The measurement
scripts need Python 3 with NumPy, and the tests need pytest, both from
PyPI.

## 5. Run time

The table below gives the user CPU time of the `signoff sim` command for
each bench at the corner of its row, measured on 2026-12-20 with the
benches running side by side on 8 cores. States and compression also ran
once at 1.62 V for the crossing rows, so their time covers two runs. The spec check of the whole
sign-off run took 490 s.

| Bench       | Corner | CPU time         |
|-------------|--------|------------------|
| states      | tt     | 20 s (two runs)  |
| power       | tt     | 8 s              |
| compression | tt     | 498 s (two runs) |
| noise       | tt     | 4 s              |
| wakeup      | slow   | 175 s            |
| powerdown   | fast   | 237 s            |
| function    | tt     | 417 s            |
