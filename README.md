# annexbias

annexbias is a bias macro for a duty-cycled multi-channel sensor chip on IHP
SG13G2. It sinks four matched 1 uA currents into the chip's readout channels,
draws a few microamperes while awake and under 100 nA asleep, and wakes from
power-down within 20 us. It works from 1.08 to 1.32 V and from -20 to 85 C.

Each output current comes from an NMOS source that is always on while the
macro is awake. A differential switch steers the source either to its output
or to one shared, pre-charged dummy diode (the division path), so the large
matched gate line sees the same load whatever the channel enables do. This is
the current re-direction into a pre-charged dummy diode of "A Wideband
Digital-Intensive Current-Mode Transmitter Line-Up" (Y. Shen et al., IEEE
Journal of Solid-State Circuits, vol. 58, no. 9, 2023), sections III-A and
III-D. On wake, a sequencer releases the reference, waits for the bias-good
flag, runs every source into the dummy diode until the line has settled, and
only then steers the enabled sources to their outputs. A six-bit code on the
TRIM pins, in two's complement with 000000 as the untrimmed centre, trims
the output current once at test by bypassing binary groups of equal rppd
strips in both of the reference's resistors.

```
 +------------+ PB,NB +----------+  PB  +--------------+  NC   +--------------------+
 | ab_startup +------>| ab_ref   +----->| ab_mirror    +------>| ab_core            |
 | sleep sw.  |<------+ beta-mult|      | NC generator,| NG,ND |  input leg at ND   +--> IOUT0..3
 | level sense|  NB   | PTAT+CTAT|      | NG follower  |<----->|  4 x ab_steer      |
 +-----+------+       +--+----+--+      +--------------+       +----+---------+-----+
       |ZERO             |IBG |IB (into ND)                          ^         | DUM
       |                 |    +---------------------------------------+         v
 +-----v-----------------v---+                                        +--------------+
 | ab_bgood                  +--BG---------------+                    | ab_dummy     |
 | replica on NG, NC vs IBG  |                   |                    | PMOS diode   |
 +---------------------------+                   v                    +--------------+
 SLEEP -------------------------------------> ab_power --> REF_ON, DUM_ON, RUN, BGOOD
 CLK ---> annexbias_seq on VSEQ <-- VSEQ, SLEEP_INT --+      (isolated, always on)
              +--> SEQ_DUM_ON, SEQ_RUN, SEQ_BGOOD ----+
 EN0..EN3 ------------------------------------> ab_steer (acts at once while RUN is high)
```

The leaves are xschem schematics in design/. The levels above them are
hand-written SPICE in spice/ (ab_core.spice, annexbias.spice), the steering
core's layout is drawn by a Magic script in layout/, the sequencer
is SystemVerilog in rtl/ and runs in ngspice through d_cosim and Verilator,
and the Verilog-A model of the analog macro is in model/. The sequencer sits
on VSEQ, a supply that ab_power switches off in sleep, and its outputs reach
the analog blocks through always-on isolation gates. The sleep and supply
benches use the sequencer synthesised onto kit cells
(spice/annexbias_gates.spice, built by `make gates`), so that its leakage,
its current and its own power-up are real. Benches are plain ngspice decks
in benches/, and the measurement scripts are Python in scripts/, with their
tests in tests/.

## Results

The table below holds every locked row of the specification with its figure
at each corner, at the centre trim code 000000, followed by the project's
own rows. The steering core ab_core and the reference ab_ref are drawn
(layout/ab_core.tcl, layout/ab_ref.tcl), and every bench of the macro
simulates their extracted netlists (capacitance only) with the other blocks
as schematic transistors. The model rows come from the Verilog-A model and
the block simulations behind it, and the sequencer rows from the RTL and the
OpenROAD flow. The figures were made by the CI run of commit d64b378
(`bash .ci/run` in a clean clone, 2026-12-21). The corners are tt (1.2 V,
27 C), slow (ss, 1.08 V, -20 C, rppd wcs) and fast (ff, 1.32 V, 85 C, rppd
bcs).

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| supply current, all channels on | at most 14 uA | 6.30 uA | | | extracted core and reference, synthesised sequencer |
| sleep current | at most 100 nA | 2.25 nA | 0.350 nA | 38.6 nA | extracted, synthesised sequencer |
| wake-up to 2% | at most 20 us | 8.65 us | 8.70 us | 8.58 us | extracted, sequencer |
| enable settling to 1% | at most 1 us | 0.689 us | 0.733 us | 0.645 us | extracted |
| enable disturbance, EN3 switched alone | at most 2% | 0.027% | 0.027% | 0.030% | extracted |
| mismatch sigma, outputs 0 to 3 | at most 1% | 0.57, 0.55, 0.68, 0.72% | | | extracted, 30 fixed-seed samples |
| lowest output, -20 / 27 / 85 C | at least 0.6 uA | 0.986 / 0.988 / 0.985 uA | 0.964 / 0.966 / 0.962 uA | 1.008 / 1.011 / 1.011 uA | extracted |
| highest output, -20 / 27 / 85 C | at most 1.6 uA | as above | as above | as above | extracted |
| line sensitivity, largest deviation from the value at 1.2 V, over 1.08 to 1.32 V, -20 / 85 C | at most 3% | 0.90 / 0.94% | 1.01 / 0.98% | 0.84 / 0.89% | extracted |
| compliance, 0.4 to 0.9 V | at most 3% | | 0.106% | | extracted |
| function, typical and every corner | 0 fails | 0 | 0 | 0 | extracted, sequencer |
| reference start-up to 95% | at most 10 us | 3.10 us | 3.00 us | 3.14 us | extracted |
| reference loop gain | at most 0.9 | 0.305 | 0.252 | 0.371 | schematic reference |
| model against transistors, wake-up | at most 15% | 2.12% | 3.04% | 0.73% | model and extracted blocks |
| sequencer bench failures | 0 | 0 | | | RTL in Icarus |
| sequencer unknown outputs after reset | 0 | 0 | | | RTL in Icarus |
| routed sequencer, violations | 0 | 0 | | | OpenROAD flow |
| routed sequencer, setup slack (slow Liberty, 5% derate) | at least 0 ns | 99.6 ns | | | OpenROAD flow |
| routed sequencer, hold slack (fast Liberty, 5% derate) | at least 0 ns | 0.115 ns | | | OpenROAD flow |
| sleep current at typical (stretch) | at most 20 nA | 2.25 nA | | | extracted, synthesised sequencer |
| output drift (stretch) | at most 0.3 %/C | 0.0030 %/C | | | extracted |
| gate-line follower loop, phase margin (project) | at least 60 deg | 75.9 deg | 76.5 deg | 75.8 deg | extracted |
| model's awake supply current (project) | at most 7.5 uA | 6.30 uA | 6.19 uA | 6.91 uA | model |
| wake peak supply current (goal) | at most 50 uA | 158 uA | 105 uA | 215 uA | extracted, sequencer; unmet |

The trim rows are the project's own. The trim bench sweeps all 64 codes at
27 C and 1.2 V with each corner's process and rppd models, takes the code
closest to 1 uA, and holds that code at the corner's own temperature and
supply. In 30 fixed-seed mismatch samples at typical a binary search over
the same points finds the code.

| trim row | limit | tt | slow | fast |
|---|---|---|---|---|
| error at 27 C and 1.2 V | at most 1% | 0.25% | 0.27% | 0.38% |
| error at the corner's temperature and supply | at most 3% (goal 2%) | 0.25% | 1.00% | 1.11% |
| slope from -20 to 85 C, centre code | within 0.03 %/C | -0.0010 %/C | -0.0020 %/C | 0.0026 %/C |
| smallest step | at least 0.2% | 0.728% | 0.717% | 0.739% |
| largest step | at most 1.25% | 1.211% | 1.191% | 1.236% |
| codes to the nearer end | at least 3 | 30 | 28 | 31 |
| first code measured again | at most 0.01% | 0.00004% | 0.00003% | 0.00006% |
| points with the reference stopped | 0 | 0 | 0 | 0 |
| search error, 30 samples | at most 1% | 0.44% worst | | |

The core's own configuration (signoff/core.toml) holds ab_core alone, and
the reference's (signoff/ref.toml) holds ab_ref alone, each extracted. In
the same CI run the core's enable settling to 1% with the reference's own
current was 0.702 / 0.754 / 0.651 us (tt / slow / fast, limit 1 us), and the
reference's start-up after a release was 3.08 / 2.98 / 3.13 us (limit
10 us). The compliance bench prints every source and cascode margin at 0.4
and 0.7 V and the gain from the input leg to the outputs; at slow, where CI
runs it, the smallest margin is 73 mV and the gain error 0.10% (the other
corners are in datasheet section 5). signoff/pending holds the five leaves
that are not drawn yet and the RUN edge's supply current, a goal that needs
the steering cells changed. The crossed corners, the mismatch runs at slow
and fast, the comparator's trip and the wake and start-up at both ends of
the trim code were run again on the drawn blocks (datasheet sections 6, 7,
8 and 13), and the enable over 8 of its 30 mismatch samples (section 9);
the other 22 samples, func and enable at the trim ends and ab_power's bench
at the crossings were not.

## Running it

A fresh machine of this kind needs only the repository. The first command
builds everything from source and runs the whole macro's wake-up at typical,
printing its figures. The second installs what CI needs and runs the tests and
the whole sign-off.

    make all && signoff sim signoff/annexbias.toml wake --corner tt
    bash .ci/run

`make check` runs the Python measurement tests under pytest, then
`signoff run` on every configuration in signoff/ side by side
(annexbias.toml for the macro, core.toml for the drawn core, ref.toml for
the reference alone), and prints each run's output when it ends. The locked
files of the five other leaves (startup, mirror, bgood, dummy and power) are
in signoff/ too, and their configurations stand on signoff/pending until
those blocks are drawn.
`make crossed`, `make mismatch-corners`, `make enable-samples`, `make power`,
`make trim-spread` (the trim bench on every pairing of MOS and rppd corners),
`make trim-ends` (func, wake, enable and startup at both ends of the trim
code), `make bias-good` (the comparator's trip and the reference's wake),
`make clk-range` (func at 0.5 and 2 MHz), `make powerup` (a supply ramp
with SLEEP low) and `make step-check` (every transient bench at typical
with its largest step halved) run the longer sweeps outside CI.
`make layout` draws the core and the reference into build/layout, `make model-duty` runs the
model's duty-cycle record and `make plots` remakes the datasheet's plots.

The project needs `signoff`, the project's sign-off tool, which is installed
on the machine and is not part of this repository. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list. No package was replaced by another.

The latest CI run, of commit 703bf40 (`bash .ci/run` in a clean clone beside
the shared lock, empty HOME, 8 cores, no other job on the machine), started
at 04:44 on 2026-12-24 and exited 0 after 818 s, within the 30-minute aim.
The packages were already installed on that machine, so the install step
took a few seconds. The Python tests passed (314, 42 s). The three
configurations ran side by side and each ended SIGNOFF PASS: annexbias.toml
(35 rows in 642 s, then its three planted faults caught in 125 s),
core.toml (its row and its layout fault) and ref.toml (its row, the
start-up fault and the trim-group layout fault). Against commit d64b378,
whose CI run made the figures above and exited 0 after 1,741 s, its sources
differ in ab_ref's third substrate tie (design note 30), one row of
signoff/pending and the documents.
