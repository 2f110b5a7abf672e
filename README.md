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
own rows on the trim. The steering core ab_core is drawn (layout/ab_core.tcl),
and every bench of the macro simulates its extracted netlist (capacitance
only) with the other blocks, the reference among them, as schematic
transistors. The model rows come from the Verilog-A model and the block
simulations behind it, and the sequencer rows from the RTL and the OpenROAD
flow. The figures were made by the CI run (`bash .ci/run` in a clean clone of commit 43bb7b9, 2026-12-21). The corners are tt (1.2 V,
27 C), slow (ss, 1.08 V, -20 C, rppd wcs) and fast (ff, 1.32 V, 85 C, rppd
bcs).

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| supply current, all channels on | at most 14 uA | 4.99 uA | | | extracted core, synthesised sequencer |
| sleep current | at most 100 nA | 2.09 nA | 0.256 nA | 37.2 nA | extracted core, synthesised sequencer |
| wake-up to 2% | at most 20 us | 8.64 us | 8.69 us | 8.57 us | extracted core, sequencer |
| enable settling to 1% | at most 1 us | 0.686 us | 0.729 us | 0.634 us | extracted core |
| enable disturbance | at most 2% | 0.046% | 0.066% | 0.050% | extracted core |
| mismatch sigma, outputs 0 to 3 | at most 1% | 0.49, 0.55, 0.40, 0.46% | | | extracted core, 30 fixed-seed samples |
| lowest output, -20 / 27 / 85 C | at least 0.6 uA | 0.997 / 1.000 / 1.000 uA | 0.974 / 0.975 / 0.971 uA | 1.023 / 1.029 / 1.037 uA | extracted core |
| highest output, -20 / 27 / 85 C | at most 1.6 uA | as above | as above | as above | extracted core |
| line sensitivity, -20 / 85 C | at most 3% | 0.86 / 1.01% | 0.90 / 1.03% | 0.81 / 0.97% | extracted core |
| compliance, 0.4 to 0.9 V | at most 3% | | 0.073% | | extracted core |
| function, typical and every corner | 0 fails | 0 | 0 | 0 | extracted core, sequencer |
| reference start-up to 95% | at most 10 us | 3.00 us | 2.90 us | 2.95 us | extracted core |
| reference loop gain | at most 0.9 | 0.305 | 0.252 | 0.371 | schematic |
| model against transistors, wake-up | at most 15% | 2.11% | 3.04% | 0.76% | model and extracted core |
| sequencer bench failures | 0 | 0 | | | RTL in Icarus |
| sequencer unknown outputs after reset | 0 | 0 | | | RTL in Icarus |
| routed sequencer, violations | 0 | 0 | | | OpenROAD flow |
| routed sequencer, setup slack (slow Liberty, 5% derate) | at least 0 ns | 99.6 ns | | | OpenROAD flow |
| routed sequencer, hold slack (fast Liberty, 5% derate) | at least 0 ns | 0.115 ns | | | OpenROAD flow |
| sleep current at typical (stretch) | at most 20 nA | 2.09 nA | | | extracted core, synthesised sequencer |
| output drift (stretch) | at most 0.3 %/C | 0.0032 %/C | | | extracted core |
| model's awake supply current (project) | at most 7.5 uA | 4.99 uA | 4.79 uA | 5.69 uA | model |
| wake peak supply current (goal) | at most 50 uA | 165 uA | 108 uA | 223 uA | extracted core, sequencer; unmet |

The trim rows are the project's own. The trim bench sweeps all 64 codes at
27 C and 1.2 V with each corner's process and rppd models, takes the code
closest to 1 uA, and holds that code at the corner's own temperature and
supply. In 30 fixed-seed mismatch samples at typical a binary search over
the same points finds the code.

| trim row | limit | tt | slow | fast |
|---|---|---|---|---|
| error at 27 C and 1.2 V | at most 1% | 0.03% | 0.18% | 0.39% |
| error at the corner's temperature and supply | at most 3% (goal 2%) | 0.03% | 0.91% | 1.07% |
| slope from -20 to 85 C, centre code | within 0.03 %/C | 0.0029 %/C | -0.0027 %/C | 0.0121 %/C |
| smallest step | at least 0.2% | 0.715% | 0.711% | 0.721% |
| largest step | at most 1.25% | 1.211% | 1.193% | 1.236% |
| codes to the nearer end | at least 3 | 31 | 29 | 29 |
| first code measured again | at most 0.01% | 0.00006% | 0.00003% | 0.00004% |
| points with the reference stopped | 0 | 0 | 0 | 0 |
| search error, 30 samples | at most 1% | 0.44% worst | | |

The core's own configuration (signoff/core.toml) holds ab_core alone, and
the reference's (signoff/ref.toml) holds ab_ref alone. In the same CI run
the core's enable
settling to 1% with the reference's own current was 0.696 / 0.749 /
0.642 us (tt / slow / fast, extracted, limit 1 us), and the reference's
start-up after a release was 2.98 / 2.89 / 2.95 us (schematic, limit 10 us).
The reference is not drawn yet, so its row stands on signoff/pending until
layout/ab_ref.tcl exists. signoff/pending also holds the RUN edge's supply
current, a goal that needs the steering cells changed. The crossed corners,
the mismatch runs at slow and fast and the enable over mismatch samples in
the datasheet were run before the trim and before the core was drawn, and
were not repeated.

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
`make layout` draws the core into build/layout, `make model-duty` runs the
model's duty-cycle record and `make plots` remakes the datasheet's plots.

The project needs `signoff`, the project's sign-off tool, which is installed
on the machine and is not part of this repository. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list. No package was replaced by another.

The CI run of commit 43bb7b9 (`bash .ci/run` in a clean clone beside the
shared lock, empty HOME, 8 cores, no other job on the machine) started at
15:31 on 2026-12-21 and exited 0 after 1,533 s, within the 30-minute aim.
The packages were already installed on that machine, so the install step
took a few seconds. The Python tests passed (310, 75 s). The three
configurations ran side by side: annexbias.toml ended SIGNOFF PASS (its 34
rows in 1,199 s, then its three planted faults caught in 240 s), core.toml
SIGNOFF PASS and ref.toml SIGNOFF OPEN with only the reference's undrawn
layout pending (its start-up fault caught). The longest single runs were
func (about 600 s a corner), sleep (about 650 s) and supply (527 s), all
with every core busy; design note 26 gives the time steps and windows that
brought the run within the aim. A second clean run on commit 473dfe2, after
changes to comments and documents only, exited 0 after 1,616 s with the
same verdicts and figures.
