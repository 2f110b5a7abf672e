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
only then steers the enabled sources to their outputs.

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
hand-written SPICE in spice/ (ab_core.spice, annexbias.spice), the sequencer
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
at each corner. Every figure comes from the schematic netlists (transistors,
with the estimated wire loads of the top level), since the core is not drawn
yet, except the model row, which compares the Verilog-A model with the
schematic, and the sequencer rows. The figures were made by the CI run
(`bash .ci/run` in a clean clone of commit 9d1c44e, 2026-12-20). The corners
are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, rppd wcs) and fast (ff,
1.32 V, 85 C, rppd bcs).

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| supply current, all channels on | at most 14 uA | 5.71 uA | | | schematic with the synthesised sequencer |
| sleep current | at most 100 nA | 1.27 nA | 0.16 nA | 34.5 nA | schematic with the synthesised sequencer |
| wake-up to 2% | at most 20 us | 8.58 us | 8.60 us | 8.55 us | schematic with the sequencer |
| enable settling to 1% | at most 1 us | 0.632 us | 0.643 us | 0.620 us | schematic |
| enable disturbance | at most 2% | 0.009% | 0.013% | 0.026% | schematic |
| mismatch sigma, outputs 0 to 3 | at most 1% | 0.51, 0.55, 0.45, 0.36% | | | schematic, 30 fixed-seed samples |
| lowest output, -20 / 27 / 85 C | at least 0.6 uA | 1.222 / 1.164 / 1.087 uA | 1.202 / 1.148 / 1.072 uA | 1.248 / 1.188 / 1.114 uA | schematic |
| highest output, -20 / 27 / 85 C | at most 1.6 uA | as above | as above | as above | schematic |
| line sensitivity, -20 / 85 C | at most 3% | 0.92 / 1.07% | 0.95 / 1.05% | 0.91 / 1.11% | schematic |
| compliance, 0.4 to 0.9 V | at most 3% | | 0.062% | | schematic |
| function, typical and every corner | 0 fails | 0 | 0 | 0 | schematic with the sequencer |
| reference start-up to 95% | at most 10 us | 3.65 us | 3.66 us | 4.12 us | schematic |
| reference loop gain | at most 0.9 | 0.359 | 0.293 | 0.441 | schematic |
| model against transistors, wake-up | at most 15% | 1.8% | 2.6% | 0.7% | model and schematic |
| sequencer bench failures | 0 | 0 | | | RTL in Icarus |
| sequencer unknown outputs after reset | 0 | 0 | | | RTL in Icarus |
| routed sequencer, violations | 0 | 0 | | | OpenROAD flow |
| routed sequencer, setup slack (slow Liberty, 5% derate) | at least 0 ns | 99.6 ns | | | OpenROAD flow |
| routed sequencer, hold slack (fast Liberty, 5% derate) | at least 0 ns | 0.115 ns | | | OpenROAD flow |
| sleep current at typical (stretch) | at most 20 nA | 1.27 nA | | | schematic with the synthesised sequencer |
| output drift (stretch) | at most 0.3 %/C | 0.110 %/C | | | schematic |

The open items (the drawn core with its extracted figures, the core's own
row and the layout fault) are listed in signoff/pending, which CI prints.
The crossed corners, the mismatch runs at slow and fast and ab_power's own
bench are make targets outside CI, recorded in the datasheet.

## Running it

A fresh machine of this kind needs only the repository. The first command
builds everything from source and runs the whole macro's wake-up at typical,
printing its figures. The second installs what CI needs and runs the tests and
the whole sign-off.

    make all && signoff sim signoff/annexbias.toml wake --corner tt
    bash .ci/run

`make check` runs the Python measurement tests under pytest, then
`signoff run` on every configuration in signoff/ (annexbias.toml for the
macro, core.toml for the drawn core). `make crossed`, `make mismatch-corners`,
`make enable-samples` and `make power` run the longer sweeps outside CI.

The project needs `signoff`, the project's sign-off tool, which is installed
on the machine and is not part of this repository. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list. No package was replaced by another.

The whole CI run (`bash .ci/run` in a clean clone of commit 9d1c44e, 8 cores)
took 1595 s, about 26.6 minutes, while two sweeps outside CI ran on two more
cores, so the machine was not idle. The gate-level sleep bench (about 14
minutes a corner) and the planted faults (480 s) are the longest parts. The
macro's configuration ended SIGNOFF PASS and the core's SIGNOFF OPEN, with
the core's row on the pending list.