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
current. A CTAT branch in the reference flattens its temperature slope, so
the output stays between 1.07 and 1.25 uA over every corner and temperature.
A low-voltage cascode mirror distributes the current on one gate line, and
four steering cells each hold an NMOS source that is always on while the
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
     - 1 MHz sequencer clock; it may keep running in sleep, where it reaches
       only a gate input of the unpowered sequencer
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
runs. The header charges VSEQ in 0.04 to 0.16 us, a detector then releases
the sequencer's reset, and the sequencer waits for the bias-good flag behind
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

SLEEP must be high while VDD ramps. The supply detector compares VSEQ with
VDD and gives no power-on reset, so a ramp with SLEEP low may start the
sequencer in any state. Each output drives a channel whose input is a
diode-connected PMOS from the channel's own supply (1.2 V in the benches).
EN0 to EN3 act at once while the macro runs and are ignored otherwise. An
output enabled while BGOOD is high settles to 1% within the enable time of
section 5 and does not move BGOOD, so a channel should not be sampled until
that time has passed after its enable.

5 Characteristics
=================

The figures below come from the schematic netlists with estimated wire loads
(simulated by `signoff run` in the CI run of commit 7f6bc2b, 2026-12-20,
except the analog-only sleep current, which comes from the same bench with
the cosimulated sequencer in an earlier run of commit 1338596).
The core is not drawn yet, so no figure is extracted. Typical is tt, 1.2 V,
27 C. Slow is ss, 1.08 V, -20 C with rppd at its high corner. Fast is ff,
1.32 V, 85 C with rppd at its low corner.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Typical
     - Slow
     - Fast
     - Limit
   * - Output current at 27 C (uA)
     - 1.011
     - 0.900
     - 1.144
     - 0.6 to 1.6
   * - Output current from -20 to 85 C (uA)
     - 0.854 to 1.216
     - 0.759 to 1.081
     - 0.966 to 1.381
     - 0.6 to 1.6
   * - Mismatch sigma against the mean of four (%)
     - 0.49 to 0.58
     -
     -
     - at most 1
   * - Supply sensitivity, 1.08 to 1.32 V (%)
     - 0.47
     - 0.54
     - 0.42
     - at most 3
   * - Compliance change, 0.4 to 0.9 V (%)
     -
     - 0.095
     -
     - at most 3
   * - Supply current, all channels on (uA)
     - 4.81
     -
     -
     - at most 14
   * - Sleep current, analog macro alone (nA)
     - 1.08
     - 0.11
     - 35.1
     -
   * - Sleep current with the synthesised sequencer (nA)
     - 24.2
     - 10.2
     - 351 (missed)
     - at most 100
   * - Wake-up to 2% of final (us)
     - 9.65
     - 9.87
     - 9.47
     - at most 20
   * - Enable settling to 1% (us)
     - 0.70
     - 0.93
     - 0.53
     - at most 1
   * - Disturbance on the other channels (%)
     - 0.005
     - 0.010
     - 0.006
     - at most 2
   * - Reference start-up to 95% (us)
     - 3.3
     - 4.8
     - 4.8
     - at most 10
   * - Reference loop gain
     - 0.40
     - 0.39
     - 0.41
     - at most 0.9
   * - Output drift, box method (%/C)
     - 0.34
     -
     -
     - 0.3 (stretch, missed)

The sleep current with the sequencer comes from its synthesised netlist of
kit cells. Its flip-flops leak about 316 nA at fast with the clock gated, so
the sleep limit is missed there until the sequencer's supply is switched off
in sleep. The analog macro alone comes from the same bench with the
cosimulated sequencer, which draws no current. The Verilog-A model of the
analog macro agrees with the transistors on wake-up time within 1.8%
(typical), 3.3% (slow) and 0.5% (fast).
