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
 | sleep sw.  |<------+ beta-mult|      | NC generator,|  NG   |  input diode on NG +--> IOUT0..3
 | level sense|  NB   | PTAT+CTAT|      | sleep clamps |<----->|  4 x ab_steer      |
 +-----+------+       +--+----+--+      +--------------+       +----+---------+-----+
       |ZERO             |IBG |IB (into NG)                          ^         | DUM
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
at each corner. The steering core ab_core is drawn (layout/ab_core.tcl), and
every bench of the macro simulates its extracted netlist (capacitance only)
with the other blocks as schematic transistors. The model row compares the
Verilog-A model with those transistors, and the sequencer rows come from the
RTL and the OpenROAD flow. The figures were made by the CI run (`bash .ci/run`
in a clean clone of commit 1b89491, 2026-12-21). The corners are tt (1.2 V,
27 C), slow (ss, 1.08 V, -20 C, rppd wcs) and fast (ff, 1.32 V, 85 C, rppd
bcs).

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| supply current, all channels on | at most 14 uA | 5.74 uA | | | extracted core, synthesised sequencer |
| sleep current | at most 100 nA | 1.21 nA | 0.12 nA | 34.3 nA | extracted core, synthesised sequencer |
| wake-up to 2% | at most 20 us | 8.57 us | 8.60 us | 8.54 us | extracted core, sequencer |
| enable settling to 1% | at most 1 us | 0.623 us | 0.639 us | 0.612 us | extracted core |
| enable disturbance | at most 2% | 0.050% | 0.069% | 0.047% | extracted core |
| mismatch sigma, outputs 0 to 3 | at most 1% | 0.47, 0.51, 0.52, 0.48% | | | extracted core, 30 fixed-seed samples |
| lowest output, -20 / 27 / 85 C | at least 0.6 uA | 1.221 / 1.164 / 1.086 uA | 1.202 / 1.148 / 1.072 uA | 1.248 / 1.188 / 1.113 uA | extracted core |
| highest output, -20 / 27 / 85 C | at most 1.6 uA | as above | as above | as above | extracted core |
| line sensitivity, -20 / 85 C | at most 3% | 0.92 / 1.07% | 0.95 / 1.06% | 0.91 / 1.11% | extracted core |
| compliance, 0.4 to 0.9 V | at most 3% | | 0.061% | | extracted core |
| function, typical and every corner | 0 fails | 0 | 0 | 0 | extracted core, sequencer |
| reference start-up to 95% | at most 10 us | 3.65 us | 3.66 us | 4.12 us | extracted core |
| reference loop gain | at most 0.9 | 0.359 | 0.293 | 0.441 | schematic |
| model against transistors, wake-up | at most 15% | 1.7% | 2.5% | 0.6% | model and extracted core |
| sequencer bench failures | 0 | 0 | | | RTL in Icarus |
| sequencer unknown outputs after reset | 0 | 0 | | | RTL in Icarus |
| routed sequencer, violations | 0 | 0 | | | OpenROAD flow |
| routed sequencer, setup slack (slow Liberty, 5% derate) | at least 0 ns | 99.6 ns | | | OpenROAD flow |
| routed sequencer, hold slack (fast Liberty, 5% derate) | at least 0 ns | 0.115 ns | | | OpenROAD flow |
| sleep current at typical (stretch) | at most 20 nA | 1.21 nA | | | extracted core, synthesised sequencer |
| output drift (stretch) | at most 0.3 %/C | 0.111 %/C | | | extracted core |

The core's own configuration (signoff/core.toml) holds ab_core alone. In the
same CI run its layout passed the kit's KLayout DRC deck with no error and
matched the schematic in netgen, its area is 5245 um2 with 320 fF of
extracted wiring, and its enable settling to 1% with the reference's own
current was 0.623 / 0.638 / 0.613 us (tt / slow / fast, limit 1 us).
signoff/pending holds no open row. The crossed corners, the mismatch runs at
slow and fast, the enable over mismatch samples and ab_power's own bench are
make targets outside CI, recorded in the datasheet. They were run on the
schematic before the core was drawn.

## Running it

A fresh machine of this kind needs only the repository. The first command
builds everything from source and runs the whole macro's wake-up at typical,
printing its figures. The second installs what CI needs and runs the tests and
the whole sign-off.

    make all && signoff sim signoff/annexbias.toml wake --corner tt
    bash .ci/run

`make check` runs the Python measurement tests under pytest, then
`signoff run` on every configuration in signoff/ (annexbias.toml for the
macro, core.toml for the drawn core, ref.toml for the reference alone).
`make crossed`, `make mismatch-corners`, `make enable-samples`, `make power`,
`make trim-spread` (the trim bench on every pairing of MOS and rppd corners)
and `make trim-ends` (func, wake, enable and startup at both ends of the
trim code) run the longer sweeps outside CI.
`make layout` draws the core into build/layout, `make model-duty` runs the
model's duty-cycle record and `make plots` remakes the datasheet's plots.

The project needs `signoff`, the project's sign-off tool, which is installed
on the machine and is not part of this repository. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list. No package was replaced by another.

The last CI run (`bash .ci/run` in a clean clone of commit 2c8376b beside the
shared lock, empty HOME, 8 cores, machine otherwise idle) took 1460 s, about
24 minutes, and printed every figure of the table above unchanged from the
run of 1b89491. The gate-level sleep bench and the planted faults (482 s)
are the longest parts. Both configurations ended SIGNOFF PASS, with the
locked limits compared.
