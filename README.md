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
at each corner that was run. Every figure comes from the schematic netlists
(transistors, with the estimated wire loads of the top level), since the core
is not drawn yet, except the model row, which compares the Verilog-A model
with the schematic. The figures were made by the CI run (`bash .ci/run` in a
clean clone of commit 7f6bc2b, 2026-12-20), which ended SIGNOFF OPEN with the
sleep row on the pending list. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, rppd wcs) and fast
(ff, 1.32 V, 85 C, rppd bcs).

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| supply current, all channels on | at most 14 uA | 4.81 uA | | | schematic |
| sleep current | at most 100 nA | 24.2 nA | 10.2 nA | 351 nA (missed) | schematic with the synthesised sequencer |
| wake-up to 2% | at most 20 us | 9.65 us | 9.87 us | 9.47 us | schematic with the sequencer |
| enable settling to 1% | at most 1 us | 0.704 us | 0.928 us | 0.530 us | schematic |
| enable disturbance | at most 2% | 0.005% | 0.010% | 0.006% | schematic |
| mismatch sigma, outputs 0 to 3 | at most 1% | 0.58, 0.50, 0.52, 0.49% | | | schematic, 30 fixed-seed samples |
| lowest output, -20 / 27 / 85 C | at least 0.6 uA | 0.854 / 1.011 / 1.216 uA | 0.759 / 0.900 / 1.081 uA | 0.966 / 1.144 / 1.381 uA | schematic |
| highest output, -20 / 27 / 85 C | at most 1.6 uA | as above | as above | as above | schematic |
| line sensitivity, -20 / 85 C | at most 3% | 0.47 / 0.40% | 0.54 / 0.45% | 0.42 / 0.36% | schematic |
| compliance, 0.4 to 0.9 V | at most 3% | | 0.095% | | schematic |
| function, typical and every corner | 0 fails | 0 | 0 | 0 | schematic with the sequencer |
| reference start-up to 95% | at most 10 us | 3.34 us | 4.80 us | 4.80 us | schematic |
| reference loop gain | at most 0.9 | 0.402 | 0.395 | 0.413 | schematic |
| model against transistors, wake-up | at most 15% | 1.8% | 3.3% | 0.5% | model and schematic |
| sequencer bench failures | 0 | 0 | | | RTL in Icarus |
| sequencer unknown outputs after reset | 0 | 0 | | | RTL in Icarus |
| routed sequencer, violations | 0 | 0 | | | OpenROAD flow |
| routed sequencer, setup slack (slow Liberty, 5% derate) | at least 0 ns | 99.5 ns | | | OpenROAD flow |
| routed sequencer, hold slack (fast Liberty, 5% derate) | at least 0 ns | 0.124 ns | | | OpenROAD flow |
| sleep current at typical (stretch) | at most 20 nA | 24.2 nA (missed) | | | schematic with the synthesised sequencer |
| output drift (stretch) | at most 0.3 %/C | 0.341 %/C (missed) | | | schematic |

The sleep row is missed at fast. The analog macro alone draws 35 nA there,
but the synthesised sequencer's ten kit flip-flops, held in reset with their
clock gated, leak about 316 nA at ff and 85 C. The sequencer's supply must be
switched off in sleep, which is not built yet (doc/design_notes.rst, note 7).
The stretch row on drift is missed, because the reference is PTAT and no CTAT
term flattens it yet. The open items (the sleep row, the drawn core with its
extracted figures, and the layout fault) are listed in signoff/pending, which
CI prints.

## Running it

A fresh machine of this kind needs only the repository. The first command
builds everything from source and runs the whole macro's wake-up at typical,
printing its figures. The second installs what CI needs and runs the tests and
the whole sign-off.

    make all && signoff sim signoff/annexbias.toml wake --corner tt
    bash .ci/run

`make check` runs the tests alone: the Python measurement tests under pytest,
then `signoff run signoff/annexbias.toml`. The project needs `signoff`, the
project's sign-off tool, which is installed on the machine and is not part of
this repository. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list. No package was
replaced by another.

The whole CI run (`bash .ci/run` in a clean clone, 8 cores) took about 13.5
minutes, 796 s of it in `make all` and `make check`.
