.. ------------------------------------------------------------------------------
.. datasheet.rst  annexbias bias macro datasheet
.. ------------------------------------------------------------------------------

==========================================
annexbias four-channel bias macro on SG13G2
==========================================

1 Description
=============

annexbias sinks four matched 1 uA currents into the readout channels of a
duty-cycled sensor chip. A beta-multiplier reference on rppd sets the
current. A CTAT branch in the reference flattens its temperature slope, and
a six-bit code on the TRIM pins, applied to the reference's two resistors
together, trims the current to 1 uA once at test. The untrimmed centre code
gives 1.00 uA at typical.
A low-voltage cascode mirror distributes the current on one gate line, which
a follower drives from the drain of the mirror input's cascode, so the input
source sits at the same drain voltage as the output sources. Four steering
cells each hold an NMOS source that is always on while the
macro is awake. A differential switch steers each source to its output or to
one shared PMOS dummy diode, so the gate line sees the same load whatever the
enables do. A bias-good comparator watches a replica of the line, and a
sequencer clocked at 1 MHz wakes the macro in order. The sequencer sits on
its own supply, which is switched off in sleep, so the macro sleeps on the
leakage of its analog blocks and a few always-on gates.

2 Pins
======

The macro has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, nominal 1.2 V
   * - SLEEP
     - input
     - high for power-down: the reference stops, the sequencer's supply is
       switched off and its outputs are held low
   * - EN0 to EN3
     - input
     - channel enables, acted on at once while the macro runs
   * - CLK
     - input
     - sequencer clock, 1 MHz nominal, 0.5 to 2 MHz (section 4); it may keep
       running in sleep, where it reaches only a gate input of the unpowered
       sequencer
   * - TRIM0 to TRIM5
     - input
     - trim code in two's complement, TRIM5 the sign; 000000 is the
       untrimmed centre (section 13); held by the host in every state
   * - IOUT0 to IOUT3
     - output
     - 1 uA sinks, 0.4 to 0.9 V compliance
   * - BGOOD
     - output
     - high once the line has settled and the sources are steered; falls
       within 0.2 us of a loss of bias-good and at once on SLEEP

3 Operation
===========

While SLEEP is high every reference branch is open, the gate lines are
clamped to their rails, and a thick-oxide header in ab_power cuts the
sequencer's supply VSEQ while an NMOS clamp holds it at VSS. When SLEEP
falls, the reference is released at once. Its start-up circuit has held its
zero-current flag high through the sleep, so it injects current from the
first moment and keeps the bias-good comparator clamped until the reference
runs. A current-limited header charges VSEQ at 18 to 31 uA, a detector
releases the sequencer's reset 0.23 to 0.35 us after the release, and the sequencer waits for the bias-good flag behind
a two-stage synchroniser. Every source already runs into the dummy diode
from the release, so the gate line settles once with its full load. After the
flag has been high for three clock cycles in a row the enabled sources are
steered to their outputs, and BGOOD rises two cycles later.

A disabled channel's source keeps running into the dummy diode, so enabling
or disabling a channel moves no current on the gate line. The change between
the two switches is make-before-break, with an overlap of 1.4 ns on enable
and 4.2 ns on disable at typical. BGOOD leaves through an always-on gate that
also takes the comparator's flag, so it falls with the flag, and at once
with SLEEP. A loss of the flag in RUN also returns the sources to the dummy
diode two to three cycles later.

4 Integration rules
===================

SLEEP must be high while VDD ramps. The rule covers every ramp rate,
because SLEEP holds the sequencer's supply off and its flip-flops in reset
until it is released with VDD in range. The supply detector compares VSEQ
with VDD and gives no power-on reset.

A ramp with SLEEP low was simulated at 1, 10 and 100 us with CLK running
(`make powerup`, gate-level sequencer, commit a85677e, extracted core, at
typical, slow and fast). In every run the detector held the reset during the
ramp and released it at 0.45 to 1.08 V of VDD, and the macro reached RUN with
BGOOD high and the same outputs as after a normal wake. For ramps of 10 us or
faster BGOOD rose 3.6 to 9.5 us after VDD reached its final value. For a
100 us ramp BGOOD rose while VDD was still 0.57 to 0.87 V, with the outputs
7 to 27% low, and they came within 2% only at 0.93 to 1.09 V. Below about
0.5 V of VDD, BGOOD is undefined and reached 0.29 V. A flip-flop that does
not take the reset at the supply where it is released is not covered by
simulation; from any state the sequencer reaches RUN once BG is high, and
BGOOD may then be high for up to three clock cycles before the bias is good.
A system that cannot hold SLEEP high during power-up should ignore BGOOD
until VDD has been within 1.08 to 1.32 V for 20 us.

Wake-up takes ten CLK periods after the release, so the wake-up limit of
20 us allows CLK from 0.5 MHz, and then only because the comparator flag
rises within the first period (1.52 us at slow). func passed at 0.5 and
2 MHz at every corner (`make clk-range`, commit da2313b, extracted core):
wake-up 19.995 us at 0.5 MHz and 5.20 to 5.50 us at 2 MHz, where the mean
output is within 0.83% of final when BGOOD rises. Each output drives a channel whose input is a
diode-connected PMOS (sg13_lv, W = 2 um, L = 1 um, with 1 pF on the node, in
the benches) from the channel's own supply (1.2 V in the benches).
EN0 to EN3 act at once while the macro runs and are ignored otherwise. An
output enabled while BGOOD is high settles to 1% within the enable time of
section 5 and does not move BGOOD, so a channel should not be sampled until
that time has passed after its enable.
The enable settling of section 5 holds for that load. A diode with a larger
source-gate voltage settles more slowly, because the idle output rests near
the channel supply and its 1 pF slews at the output current. A W = 1 um,
L = 4 um diode misses the 1 us limit.

5 Characteristics
=================

The figures below were simulated by `signoff run` in the CI run of commit
d64b378 (2026-12-21), at the centre trim code 000000. The steering core and
the reference are simulated from their extracted layouts (capacitance only)
and every other block from its schematic, so the supply, wake-up and enable
rows are stated on the drawn core and reference as the specification
requires. The reference loop gain is a bench of the reference's schematic
alone. Typical is tt, 1.2 V, 27 C. Slow is ss, 1.08 V, -20 C with rppd at
its high corner. Fast is ff, 1.32 V, 85 C with rppd at its low corner. The
sleep and supply currents include the synthesised sequencer on its switched
supply.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Typical
     - Slow
     - Fast
     - Limit
   * - Output current at 27 C (uA)
     - 0.988
     - 0.966
     - 1.011
     - 0.6 to 1.6
   * - Output current from -20 to 85 C (uA)
     - 0.985 to 0.988
     - 0.962 to 0.966
     - 1.008 to 1.011
     - 0.6 to 1.6
   * - Mismatch sigma against the mean of four (%)
     - 0.55 to 0.72
     -
     -
     - at most 1
   * - Supply sensitivity, largest deviation from the value at 1.2 V, over
       1.08 to 1.32 V (%)
     - 0.94
     - 1.01
     - 0.89
     - at most 3
   * - Compliance change, 0.4 to 0.9 V (%)
     - 0.303
     - 0.106
     - 0.468
     - at most 3
   * - Supply current, all channels on (uA)
     - 6.30
     -
     -
     - at most 14
   * - Sleep current (nA)
     - 2.25
     - 0.350
     - 38.6
     - at most 100
   * - Wake-up to 2% of final (us)
     - 8.65
     - 8.70
     - 8.58
     - at most 20
   * - Peak supply current during wake-up (uA)
     - 158
     - 105
     - 215
     - 50 (goal)
   * - Enable settling to 1% (us)
     - 0.689
     - 0.733
     - 0.645
     - at most 1
   * - Enable settling to 1%, core alone (us)
     - 0.702
     - 0.754
     - 0.651
     - at most 1
   * - Disturbance on the other channels, EN3 switched alone (%)
     - 0.027
     - 0.027
     - 0.030
     - at most 2
   * - Reference start-up to 95% (us)
     - 3.10
     - 3.00
     - 3.14
     - at most 10
   * - Reference start-up, reference alone (us)
     - 3.08
     - 2.98
     - 3.13
     - at most 10
   * - Reference loop gain
     - 0.305
     - 0.252
     - 0.371
     - at most 0.9
   * - Gate-line follower loop, phase margin (deg)
     - 75.9
     - 76.5
     - 75.8
     - at least 60
   * - Output slope, -20 to 85 C (%/C)
     - -0.0010
     - -0.0020
     - 0.0026
     - within 0.03
   * - Output drift, box method (%/C)
     - 0.0030
     -
     -
     - 0.3 (stretch)

Only EN3 was switched alone. The core's wiring couples the delay nodes of
cells 1 and 2 onto IOUT0 and IOUT3, so switching EN1 or EN2 disturbs those
outputs more than this figure.

The compliance change at typical and fast is from `signoff sim` on the
same commit, because CI runs that row at slow only. The peak supply current
during wake-up is set by the RUN edge, where the four steering cells' delay
capacitors switch together. The core-alone row
is ab_core's own configuration (benches/core.sp) in the same CI run: the
reference, start-up and mirror feed its input as in the macro, and one
channel is enabled with the other three running. The reference-alone row is
signoff/ref.toml, releases of REF_ON after a supply ramp and after 40 us of
sleep. The sleep current is averaged 20 to 30 us after SLEEP rises from RUN.
It still falls slowly there, from 2.38 nA in the 10 us before (typical,
same run), so the figure reads a little high (design note 26). The outputs
at the centre code are 1.2% below 1.00 uA at typical on the drawn reference
(0.99 uA on its schematic), which the trim takes up.

The Verilog-A model of the analog macro agrees with the transistors on
wake-up time within 2.12% (typical), 3.04% (slow) and 0.73% (fast), and its
awake supply current is 6.30, 6.19 and 6.91 uA, about 1.2 uA more than
before the follower on NG was added. The table below gives the saturation
margin (Vds - Vdsat) of every source and cascode with the outputs at 0.4 and
at 0.7 V, the smallest over the four cells and the input leg's own, with the
gain from the input leg to the outputs (compliance bench, extracted core
and reference; slow from the CI run above, typical and fast from
`signoff sim` on the same commit).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Typical
     - Slow
     - Fast
     - Target
   * - Source margin at 0.4 V, cells / input (mV)
     - 74 / 80
     - 93 / 95
     - 54 / 58
     - at least 50
   * - Cascode margin at 0.4 V, cells / input (mV)
     - 77 / 278
     - 73 / 137
     - 57 / 201
     - at least 50
   * - Source margin at 0.7 V, cells / input (mV)
     - 80 / 80
     - 95 / 95
     - 62 / 58
     - at least 50
   * - Cascode margin at 0.7 V, cells / input (mV)
     - 284 / 278
     - 132 / 137
     - 338 / 201
     - at least 50
   * - Gain error, input leg to outputs, at 0.4 / 0.7 V (%)
     - -0.27 / 0.01
     - -0.10 / -0.01
     - -0.20 / 0.16
     - under 0.3 (goal)

6 Block figures
===============

The always-on interface ab_power was measured on its own bench
(benches/power.sp, run by `make power`, outside CI) with the synthesised
sequencer on VSEQ. The figures below are schematic, from that bench's runs
at each corner before the current-limited header. The header that replaced
the thick-oxide switch was run at slow and fast (commit 8f34688, schematic):
SEQ_OK rises 0.348 us (slow) and 0.234 us (fast) after the release, the
droop at a clock edge is 27.0 and 42.4 mV, and ab_power's sleep draw is 0.067
and 5.76 nA. Typical was not rerun.

.. list-table::
   :header-rows: 1
   :widths: 52 12 12 12 12

   * - Figure
     - Typical
     - Slow
     - Fast
     - Target
   * - Sleep draw of ab_power and the unpowered sequencer (nA)
     - 0.21
     - 0.025
     - 4.8
     - at most 15
   * - SEQ_OK high after SLEEP is released (us)
     - 0.056
     - 0.161
     - 0.042
     - at most 0.5
   * - VSEQ droop at a clock edge (mV)
     - 26
     - 23
     - 34
     - under 50
   * - BGOOD low after BG falls (ns)
     - 0.55
     - 0.80
     - 0.46
     - at most 200
   * - DUM_ON, RUN and BGOOD low after SLEEP rises (ns)
     - 0.84
     - 1.37
     - 0.52
     -
   * - Supply capacitance of the sequencer's cells on VSEQ (pF)
     - 0.27
     - 0.26
     - 0.28
     -

The supply capacitance was found on a second copy of the synthesised
sequencer whose supply ramps from 0 V to VDD in 100 ns with its inputs
static: the charge it draws over the ramp, less its leakage over the same
time, divided by VDD. The d_cosim benches hang 0.27 pF on VSEQ in place of
the cells.

The bias-good comparator and the reference's wake were measured by
`make bias-good` (commit da2313b, extracted core). The table below gives the
line current at which BG rises, as a fraction of the running line current,
and the reference's current peak after a release with the start-up's
sense device at a copy of M1. The trip was measured again on commit d64b378
(`signoff sim sweeps/bgood.toml trip`, extracted core and reference), after
the replica took the new source, cascode and switch and its pull-ups 1.03 um
(design note 27); the other rows were not rerun.

.. list-table::
   :header-rows: 1
   :widths: 52 12 12 12 12

   * - Figure
     - Typical
     - Slow
     - Fast
     - Target
   * - Bias-good trip, fraction of the line current
     - 0.780
     - 0.766
     - 0.793
     - 0.75 to 0.8
   * - Reference peak after a release, over its final current
     - 1.50
     - 1.35
     - 1.42
     -
   * - ZERO falls after the release (us)
     - 0.98
     - 1.26
     - 0.78
     -
   * - BG rises after the release (us)
     - 1.34
     - 1.53
     - 1.31
     -

Over 30 fixed-seed mismatch samples at typical the trip spreads from 0.689
to 0.827 of the line (sigma 0.031), so the 0.75 to 0.8 target holds at the
nominal corners only.

7 Crossed corners
=================

Each block's shortest bench was run once at the crossings that the
specification's ranges allow (`signoff sim sweeps/crossed.toml` with the
benches of `make crossed`, outside CI, commit d64b378, extracted core and
reference). The locked corners are unchanged. Every row was met at every
crossing. The crossings are ss at 85 C with 1.08 V and with 1.32 V, ff at
-20 C and at 85 C with 1.08 V, ss with rppd at its low corner (1.08 V,
-20 C) and ff with rppd at its high corner (1.32 V, 85 C). The table below
gives the worst value over the six crossings.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Row
     - Worst
     - Where
     - Limit
   * - Wake-up to 2% (us)
     - 9.73
     - ss, 1.08 V, 85 C
     - at most 20
   * - Enable settling to 1% (us)
     - 0.783
     - ss, 1.08 V, 85 C
     - at most 1
   * - Disturbance on the other channels, EN3 switched alone (%)
     - 0.030
     - ff, rppd high
     - at most 2
   * - Lowest output (uA)
     - 0.803
     - ff, rppd high, 85 C
     - at least 0.6
   * - Highest output (uA)
     - 1.206
     - ss, rppd low, 85 C
     - at most 1.6
   * - Compliance change, 0.4 to 0.9 V (%)
     - 0.50
     - ff, rppd high
     - at most 3
   * - Reference start-up to 95% (us)
     - 3.87
     - ff, rppd high
     - at most 10
   * - Reference loop gain
     - 0.373
     - ff, 1.08 V, 85 C
     - at most 0.9

The saturation margins at 0.4 V fall short of the 50 mV target at the two
hot slow crossings, where the cascodes keep 19 mV (ss, 1.08 V, 85 C) and
31 mV (ss, 1.32 V, 85 C); at 0.7 V every margin is at least 53 mV. At the
other crossings the smallest margin at 0.4 V is 50 mV (ff with rppd high)
to 68 mV. The gain error from the input leg to the outputs is 0.36% at ss,
1.32 V, 85 C, above the 0.3% goal, and 0.09 to 0.22% elsewhere. The
RUN-edge peak supply current spans 90 to 213 uA. ab_power's own bench was
not rerun at the crossings, because it takes 15 to 20 minutes a corner.

8 Mismatch at slow and fast
===========================

The mismatch run was repeated at slow and at fast with the same 30 fixed
seeds (`make mismatch-corners`, outside CI, commit d64b378, extracted core
and reference). The table below gives the sigma of each output against the
mean of the four. At slow, sample 14 stopped in its operating point (gmin
and source stepping failed, then the transient operating point with a time
step too small), so the row was not measured there by signoff, and the
figures are the sample sigma of the other 29; the failed sample was not
investigated. The wider, shorter sources of design note 27 run at a higher
gm/I, so the sigma rose from 0.41 to 0.63% (slow) before the change.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Output 0 (%)
     - Output 1 (%)
     - Output 2 (%)
     - Output 3 (%)
   * - Slow (29 samples)
     - 0.67
     - 0.64
     - 0.79
     - 0.85
   * - Fast
     - 0.48
     - 0.46
     - 0.57
     - 0.61

9 Enable over mismatch samples at slow
======================================

The enable bench was run at slow over fixed-seed mismatch samples, because
the reference's own mismatch moves every output together. On the drawn core
and reference (`signoff sim sweeps/enable_samples.toml enable --samples 8`,
commit d64b378) the first 8 of the 30 samples of `make enable-samples`
settled to 1% in 0.729 to 0.749 us against 0.733 us for the nominal part,
and none missed the 1 us limit; the other 22 were not run for lack of time.

10 Core layout
==============

ab_core, the mirror input with the four steering cells, is drawn by
layout/ab_core.tcl in Magic from the kit's device generators and straight
wires (`make layout`). It measures 73.6 um by 65.3 um (4803 um2). The input
device and the four sources are each two W = 6 um, L = 10 um units, one in
each of two rows, in the orders IN 0 1 2 3 and 3 2 1 0 IN, so that every
device is point-symmetric about the array's centre. A dummy unit on VSS
closes each row end. The sources face a substrate tie between the rows and
their drains face outwards. The cascodes (W = 8 um, L = 2 um) sit in one row
above the array in the same order, and each cell's switch pair sits above
its cascode. The input column holds a copy of the output switch with its
gate on VDD, between the input cascode's drain and ND. A VSS line on Metal2
over a substrate tie separates NC from the switches and their drive lines.
The four cells' drive logic and delay capacitors sit in one row of
identical slices above the switches. NG and NC run on Metal2, and ND,
IOUT0 to IOUT3 and DUM leave on Metal3. A substrate ring surrounds the core,
and every port is labelled on metal in the top cell.

.. figure:: plot_layout.png

   ab_core as drawn (array at the bottom, drive logic at the top).

The layout passes the kit's KLayout DRC deck with no error and matches the
schematic in netgen (`signoff run signoff/core.toml`, 128 devices and 16
ports). The schematic draws the same units as the layout, so the extracted
netlist and the schematic hold the same devices, and a mismatch run draws
each unit apart. Extraction is capacitance only. The table below gives the
extracted capacitance of the core's main nets, from
`signoff extract signoff/core.toml` on commit ccc2d08.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Net
     - Extracted (fF)
     - Former estimate (fF)
   * - NG
     - 92.4
     - 50
   * - NC
     - 22.8
     - 30
   * - ND
     - 2.3
     -
   * - DUM
     - 3.4
     - 30
   * - IOUT0 to IOUT3
     - 2.0 to 2.4
     - 20
   * - All wiring in the core
     - 358
     -

11 Typical curves
=================

The curves below were made by `make plots` (scripts/plots.py) from bench runs
on the extracted core at commit 5d1bcb3, and the layout picture from the
committed layout. The wake-up waveform is at typical. The output falls in
the enable waveform's disable half over about 2 us, because the channel's
diode discharges its 1 pF node through its own falling current.

.. figure:: plot_wake.png

   Wake-up at typical: SLEEP, BGOOD and IOUT0 against the time from release.

.. figure:: plot_enable.png

   EN3 raised and lowered at typical, with the change of IOUT2.

.. figure:: plot_drift.png

   Mean output current against temperature at the three corners.

.. figure:: plot_compliance.png

   Output current against the forced pin voltage at the three corners.

12 Average supply current
=========================

The Verilog-A model draws the macro's awake supply current, which the model
command measures at its own corner from two short block runs (the analog
macro awake with every channel on, and the synthesised sequencer clocked at
1 MHz), and the sleep current of its sleep run. It also draws, while waking,
the current of the sources running into the dummy diode. `make model-duty`
runs twenty sleep and wake cycles on the model at typical and forms the
average at a 100 Hz wake rate from each cycle's charge, stretching the awake
and sleep times to the duty cycle. The table below is from that model run.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Duty cycle (%)
     - Average supply current (uA)
   * - 1
     - 0.062
   * - 2
     - 0.119
   * - 5
     - 0.291
   * - 10
     - 0.576
   * - 20
     - 1.147
   * - 50
     - 2.858
   * - 100
     - 5.707

.. figure:: plot_duty.png

   Average supply current against duty cycle at 100 Hz, from the Verilog-A
   model at typical.

Each wake draws 39 pC above the settled currents in the model (8.41 to
8.45 us to wake-up in the twenty cycles), and the model sleeps at 1.38 nA.
At 1% duty the wake charge adds about 4 nA to the average.

13 Output current trim
======================

The output current is trimmed once, at 27 C and 1.2 V, by the six-bit code
on TRIM0 to TRIM5. The code is a step count in two's complement from -32 to
+31. TRIM5 is inverted inside ab_ref, so the pins' 000000, which a blank
register or unblown fuses give, is the untrimmed centre, and every figure of
section 5 holds there. The trim acts on the reference's two resistors
together, so every copy of the reference moves with it: the line, the
bias-good copy, the NC generator and the dummy's bleed.

R1 and RC are built from one rppd strip, 0.5 um by 3.37 um. R1 holds 100
fixed strips and 63 trim strips in groups of 1, 2, 4, 8, 16 and 32; RC holds
twice as many of the same strip, two to each unit. Bit k of the internal
code closes one NMOS switch (4 um by 0.13 um) across group k of R1 and one
across group k of RC, so a higher code means less resistance and more
current. Each group also holds a series replica of its switch with its gate
at VDD, so every path carries one switch resistance per group in both
states and the step at the middle carry is no larger than its neighbours.
Because both resistors are made of the same strip and move by the same
ratio, the PTAT and CTAT shares stay the same at every code, and the share
of the strips' heads in the temperature slope does not change with the code.
The TRIM pins reach only switch gates and one inverter on VDD, so they draw
no static current, and in sleep the reference's chain is open at its sleep
switches.

The table below gives the pin codes at the ends and at the centre, with the
mean output at typical, 27 C and 1.2 V (trim bench at typical, schematic,
commit b39aee4).

.. list-table::
   :header-rows: 1
   :widths: 25 20 20 35

   * - TRIM5 to TRIM0
     - Step count
     - Internal code
     - Mean output at typical (uA)
   * - 100000
     - -32
     - 0
     - 0.775 (least current)
   * - 111111
     - -1
     - 31
     - 0.991
   * - 000000
     - 0
     - 32
     - 1.000 (centre)
   * - 000001
     - +1
     - 33
     - 1.009
   * - 011111
     - +31
     - 63
     - 1.379 (most current)

The step between neighbouring codes grows with the code, because the output
goes as about R to the power -1.18. Over all 64 codes it lies between 0.711
and 1.236% of the current at every pairing of MOS and rppd corners below.

.. figure:: plot_trim.png

   Mean output current against trim code at 27 C and 1.2 V at the three
   corners.

The trim range must cover the untrimmed spread. The table below gives the
mean output at the centre code at 27 C and 1.2 V for every pairing of the
MOS corners with the rppd corners, the code that the trim bench finds
closest to 1 uA for each, and the fewest codes left to the nearer end of the
range (`make trim-spread`, schematic, commit 2bee37b). Slow MOS raise the
current and high rppd lowers it, and the sign-off corners pair the two, so
they lie within 2% of each other while the pairings span -18.2% to +22.4%.

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 16 24 16

   * - MOS
     - rppd typical (uA)
     - rppd bcs (uA)
     - rppd wcs (uA)
     - Code found, typ / bcs / wcs
     - Codes to spare
   * - tt
     - 1.000
     - 1.122
     - 0.900
     - 0 / -14 / 11
     - 18
   * - ss
     - 1.091
     - 1.224
     - 0.984
     - -10 / -25 / 2
     - 7
   * - ff
     - 0.910
     - 1.022
     - 0.818
     - 10 / -3 / 20
     - 11
   * - sf
     - 1.049
     - 1.176
     - 0.945
     - -5 / -19 / 6
     - 13
   * - fs
     - 0.952
     - 1.069
     - 0.857
     - 5 / -8 / 16
     - 15

The mean of the four outputs also moves with mismatch, because the
reference's own devices and strips are shared by every output. Over the 30
fixed-seed samples of the trim bench at typical in the CI run of commit
43bb7b9 its sigma is 0.89% (0.978 to 1.011 uA, schematic reference). With
3 sigma added, the highest pairing (ss with rppd bcs, +22.4%) still trims
with about three codes to spare, and the lowest (ff with rppd wcs, -18.2%)
with about eight.


The table below gives the trimmed accuracy at the sign-off corners from the
trim bench in the CI run of commit d64b378 (extracted core and reference).
The code is found at 27 C and 1.2 V with the corner's process and rppd
models and then held at the corner's own temperature and supply.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
   * - Code found, step count
     - +1
     - +3
     - 0
     -
   * - Error at 27 C and 1.2 V (%)
     - 0.25
     - 0.27
     - 0.38
     - at most 1
   * - Error at the corner's own temperature and supply (%)
     - 0.25
     - 1.00
     - 1.11
     - at most 3 (goal 2)
   * - Smallest and largest step (%)
     - 0.728 to 1.211
     - 0.717 to 1.191
     - 0.739 to 1.236
     - 0.2 to 1.25
   * - Codes to the nearer end
     - 30
     - 28
     - 31
     - at least 3

In the same run a binary search over the swept points, as a test program
would run it, found a code in each of 30 fixed-seed mismatch samples at
typical with an error of at most 0.44% at 27 C and 1.2 V.

A trimmed part can sit at either end of the code, so func, wake and enable
were run at the pin codes 100000 (least current) and 011111 (most) at every
corner (`make trim-ends`, commit 1b5a1da, schematic reference, extracted
core before its new sizes). The wake and start-up benches were run again
at the same six points on the drawn core and reference (`signoff sim
sweeps/trim_ends.toml wake startup`, commit d64b378); func and enable were
not rerun there for lack of time. The table below gives the figures, the
wake-up and start-up rows from d64b378 and the others from 1b5a1da.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - tt least
     - tt most
     - slow least
     - slow most
     - fast least
     - fast most
   * - func fails
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Wake-up to 2% (us)
     - 8.79
     - 8.49
     - 8.86
     - 8.55
     - 8.70
     - 8.44
   * - Comparator flag after release (us)
     - 1.33
     - 1.34
     - 1.55
     - 1.55
     - 1.30
     - 1.30
   * - Enable settling to 1% (us)
     - 0.854
     - 0.548
     - 0.921
     - 0.590
     - 0.783
     - 0.505
   * - Disturbance on the other channels, EN3 switched alone (%)
     - 0.050
     - 0.053
     - 0.060
     - 0.069
     - 0.058
     - 0.039
   * - Reference start-up to 95% (us)
     - 3.63
     - 2.33
     - 3.44
     - 2.35
     - 3.88
     - 1.77

The least-current code at slow is the slowest enable, 0.921 us against the
1 us limit, because the channel's node slews at the output current. The
least current also starts slowest, 3.88 us at fast against the 10 us limit,
and the reference started at every release of the six runs.

14 Reference layout
===================

ab_ref is drawn by layout/ab_ref.tcl in Magic from the kit's device
generators and straight wires (`make layout`). It measures 152.7 um by
109.0 um (16646 um2). The resistor array fills the bottom of the cell, the
pair M1 and M2 sits above it with the cascodes and the PMOS mirror over it,
and the trim and sleep switches stand in a column at the array's right edge
with their gate lines beside them. Substrate ties run below, through the
centre line of and above the pair's array, and a ring of ties surrounds the
cell, so that no part of an NMOS active lies more than 20 um from a tie
(rule LU.b of the kit's design rules).

.. figure:: plot_ref_layout.png

   ab_ref as drawn (resistor array at the bottom, switches at the right).

The table below gives the matching that each group of devices is drawn for.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Devices
     - Arrangement
   * - M1, M2 (K = 8)
     - 36 units of 2.5 um by 4 um, M1's four at the centre column of a
       4 by 9 block, common-centroid, with a ring of dummy units on VSS; MG
       takes the middle of the upper dummy row
   * - MC1, MC2, MCT, MCG
     - one row of 4 um (MCT 3.75 um) by 8 um units, MCG over MG
   * - MP1, MP2, MP3
     - six 8 um by 16 um units in one row, interdigitated as 1 2 3 3 2 1,
       with a dummy on VDD at each end
   * - R1, RC and their trim groups
     - 489 equal rppd strips (0.5 um by 3.37 um) in four rows of the
       triplet R1 RC RC, with 23 dummy strips on VSS; every piece of a row
       (the fixed parts and each trim group) holds R1 and RC on the same
       triplets, so a gradient moves both by the same ratio at every code

The layout passes the kit's KLayout DRC deck with no error and matches the
schematic in netgen (529 devices and 13 ports, `signoff run
signoff/ref.toml`). Magic writes the rppd bodies without the EXTBlock layer
and leaves slivers of pSD between strips 0.9 um apart, so a KLayout step of
the Makefile covers every row of strips with both layers.

Extraction is capacitance only. Magic finds 1389 fF of wiring, most of it
between the strips, their heads and the tracks over them, spread over some
4,300 couplings of 10 to 1000 aF. With those couplings in place the
reference's 151 us deck ran for over 30 minutes, so the netlist that every
configuration simulates moves each coupling under 1 fF to VSS at both of
its nets and sums each net's capacitance to VSS into one capacitor. Every
net keeps at least its own capacitance (1567 fF in all), and the 91
couplings of 1 fF and more, such as IB to PB (11.5 fF) and IB to IBG
(10.4 fF), stay as drawn. The 56 dummy devices, whose terminals all sit on
one net, are left out of it. signoff matches this netlist with the
schematic and compares it with its own extraction.
