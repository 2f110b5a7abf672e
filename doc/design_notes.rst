.. ------------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ------------------------------------------------------------------------------

=========================
annexbias design notes
=========================

Each note gives a failure met while the first cut was designed, its cause
and its fix. Figures are from schematic simulations unless a note says
otherwise.

1 Bias-good never held at slow
==============================

At ss, 1.08 V and -20 C the comparator node N fell when the gate line came
up and then crept back high, so BG dropped and the sequencer never left
DUMMY. The replica was a 1 um by 15 um quarter of the 4 um by 15 um source.
In weak inversion it carried 0.185 of the source current at slow, 0.213 at
typical and 0.236 at fast, against a pull-up of 0.1875. Narrower and longer
devices were measured at the line's real gate voltage and none scaled to
within 10% (4 um by 30 um gave 0.62, 0.56 and 0.53 of the source). The
replica is now an exact copy of a source with its cascode, and the pull-up is
three copies of the IBG diode, so the threshold is 0.75 of the line current
by device count alone. N now rests at 0.07 V (slow), 0.09 V (typical) and
0.11 V (fast) with ideal reference currents.

2 Sleep leakage of the steering logic
=====================================

The first steering cell drew about 10 nA each in sleep at ff, 1.32 V and
85 C. NMOS leakage in this kit peaks near L = 0.5 um (13 nA per um of width
at ff and 85 C) and is lowest at L = 0.13 um (1.9 nA per um), because of the
halo implant. Logic NMOS now use L = 0.13 um and W = 0.15 um, the switches
0.3 um by 0.13 um, and PMOS L = 0.25 um.

The make-before-break overlap was then set by 2 um by 2 um thin-oxide MOS
capacitors. Their gate current at 1.32 V and 85 C added 43 nA in sleep, and
while awake it moved the VDD current by 20 nA for each enabled channel, which
failed the function check of constant total current at fast. The capacitors
are now thick-oxide devices (sg13_hv_nmos), whose gate current is negligible.
A first try with a PMOS capacitor from VDD gave no overlap, because its
channel forms only once the falling node is already past the logic
threshold. Both capacitors are NMOS to VSS, inverted while their node is
high. The overlap at typical is 1.3 ns on enable and 4 ns on disable.

3 Operating point at slow
=========================

With SLEEP high at ss and -20 C many internal nodes sit between two off
devices, and the transient operating point failed. Raising the iteration
limits (itl1 = 500, itl6 = 200) and lowering gmin to 1e-14 S fixed it for the
first stand-in reference. A shunt of 1e13 ohm on every node also fixed the
operating point, but the enable run at slow then stopped with a time step too
small on the EN3 pin, so it was dropped. With the final reference the
operating point failed again at slow. The transient benches now ramp VDD from
0 V in 1 us with SLEEP high, which is the power-up the macro requires anyway,
so no operating point of the sleeping macro is needed. VCH is up from the
start, so an idle output rests near VCH as it does in the system.

4 Reference line sensitivity and IBG ratio
==========================================

Without cascodes on its NMOS side the reference moved IB by 6.2% from 1.08 to
1.32 V at typical, and the IBG copy came out 40% above its quarter ratio
because its drain sits near VDD while the diode's sits at NB. A diode-biased
cascode now sits on M2 and on the IBG sink. IB moves by 0.6 to 0.9% over the
supply range.

5 Start-up missed ZERO at fast
==============================

The first start-up drove its injection device from the sense node directly,
and at ff and 85 C the sense node never crossed the flag inverter's threshold,
so ZERO stayed low while the reference started. The injection device is now
driven by ZERO itself, so injection and flag can not disagree.

6 Bias-good flag against the final gate-line voltage
====================================================

At fast and 85 C the function check found BG high while NG was still 10%
under its final voltage. The first suspect was the PMOS diode that copies
IBG into the pull-up, whose 2 um by 4 um units were slow to settle. They were
cut to 1 um by 2 um, and the flag moved by less than 10 ns, so that was not
the cause. The threshold follows the present reference, and at fast the
reference's NMOS gate is still 5 mV under its final value when the line
passes 75% of it. The flag therefore rises as designed. The check was first
set at 90% of the final NG voltage and failed by one sample. It is set at
80%, where the line carries about a fifth of its current and where an
inverted or missing threshold (the case of review finding DR1) shows.

7 Sequencer leakage in sleep
============================

With the synthesised sequencer (23 kit cells, ten of them sg13g2_dfrbpq_1)
in the sleep bench, the sleep current at ff, 1.32 V and 85 C is 351 nA
against the 100 nA limit, and 24 nA at typical against the 20 nA stretch
row. The analog macro alone draws 35 nA at fast. Scratch runs with the
sequencer on its own supply probe gave 316 nA with CLK running and 265 nA
with CLK stopped, so the clock gate saves about 50 nA and the rest is
leakage. One flip-flop held in reset leaks 19.8 nA at fast, and the clock
gate itself 17 to 22 nA. The plan had budgeted 30 nA for a clock-gated
sequencer, which holds only if the flip-flops barely leak. No fix is built
yet. The sequencer's supply must be switched off in sleep, with its reset
held until the supply is back and its outputs clamped low meanwhile. That
changes the architecture and needs its own review, so the sleep row stays
open.

At slow the bench with kit cells first stopped at 0.46 us with a time step
too small on the clock pin, while the flip-flops settle on the VDD ramp. A
maximum step of 5 ns fixed it (10.25 nA, and 10.24 nA with 2 ns). The
benches also print time with 12 digits now, because 8 digits repeated a time
stamp at slow and the measurement scripts reject such a file.

8 Model wake-up with one time constant
======================================

The first model let the reference rise with one time constant fitted at 63%
of its final current. At slow it missed the transistors' wake-up by 13.6%,
because the real start-up holds the reference off for about 2.4 us and then
rises in about 0.2 us, and the fitted tail was still settling when RUN rose.
The model now has a dead time and a time constant, both fitted at the 10% and
63% points.

9 Gate-line capacitance for the model
=====================================

The small-signal capacitance of NG at its working point is about 2.9 pF at
typical, twice the 1.48 pF that the line takes from 0 V to its level, so an
AC measurement would make the model's line twice too slow on a wake-up. The
model takes the large-signal value from a charge measurement (NG ramped up
and down) made in the same run.

10 Flattening the reference
===========================

The enable settled in 0.93 us at slow because the PTAT reference gave only
0.76 uA there. A CTAT current was first planned as a resistor from NB to
VSS in the diode branch. Worked through the loop, that resistor takes current
from M1 and not from M2, and as NB falls with temperature the loop makes the
current more PTAT, not less. The CTAT branch is now a follower (MCT) matched
to the diode-side cascode MC1, whose gate is the cascode node and whose
source drives an rppd resistor of 1120 squares. It carries about NB / RC and
draws it from the PMOS diode, so PB, IB and IBG carry the sum of about
0.4 uA PTAT and 0.7 uA CTAT at typical. R1 grew to 840 squares. The output
now spans 1.07 to 1.25 uA over every corner and temperature, and the drift
at typical is 0.11 %/C. The first sizing left the reference's own spread at
1.5% sigma at slow, set by the offset between MCT and MC1. Doubling the
lengths of the reference's core at the same W/L brought it to 0.9%.

11 NC generator tracking
========================

NC must rise at slow and fall at fast to follow the source's and cascode's
saturation voltages. The old self-cascode moved NC the wrong way (0.48 V at
slow and 0.50 V at fast). A replica diode on an rppd drop alone swung NC by
0.21 V between slow and fast, more than the 0.18 V needed, so slow sat high
and fast low. The generator is now a cascode replica, a device in triode and
an rppd drop of 1030 squares in series, which gives 0.561, 0.473 and 0.375 V
at slow, typical and fast.

12 SENSE dip at wake
====================

With SENSE preset high in sleep, the pull-up chain of 225 um of thin-oxide
channel drew its own charge through MPS when it turned on at release. SENSE
fell to 0 V at fast and ZERO dropped for about 2 us, the case the preset was
meant to remove. A 150 fF MIM capacitor from SENSE to VDD now holds it above
0.83 V at every corner with no reference. Leaving the chain on in sleep also
removed the dip, but its gate current added about 9.5 nA at fast.

13 Leakage of the preset and of the closed dummy switch
=======================================================

With SENSE held at VDD in sleep, the sense device MSN leaked 5.6 nA at fast
through its full drain voltage. A series enable (MSE) now cuts it. Closing
the dummy switch whenever a cell is not steering to its output let the dummy
diode feed the off-state leakage of the four sources in sleep, and the
analog macro drew 51 nA at fast. A PMOS header on the dummy diode, opened by
REF_ON, cuts that path, and the analog macro now draws 32.7 nA at fast with
the cosimulated sequencer.

14 Saturation margin at 0.4 V
=============================

The review asked for 50 mV of Vds - Vdsat on every source and cascode with
the outputs at 0.4 V, at every corner. Re-biasing NC can only share the
voltage left under 0.4 V between the source and its cascode. With the
4 um by 15 um source and the 4 um by 2 um cascode, the best balanced margins
are about +54 mV at slow, +18 mV at typical and -31 mV at fast, because the
two saturation voltages add up to about 0.29, 0.36 and 0.45 V there (the
output current and the temperature are highest at fast). The present NC
gives +55 / +47 mV (source / cascode) at slow, +18 / +19 mV at typical and
-28 / -34 mV at fast (compliance bench). More margin needs a lower source
saturation voltage, which at the same area means a wider, shorter source
and a higher gm/I, and the mismatch row (0.5 to 0.6% sigma now, 1% limit)
would lose most of its margin. The compliance row itself holds at every
corner (0.06% at slow, 0.23% at typical, 0.96% at fast, limit 3%). At
fast the sources stay below saturation even at the channel's own working
level (about -14 mV at 0.7 V on the extracted core), so the input-to-output
gain there is about 1% high. The sizes stay until the drawn core is
simulated after extraction.

15 Threshold of the live-reference check
========================================

func judges the reference alive while NB stays above a threshold from 10 us
after each wake. The first cut used 0.15 V, 26 mV under a healthy NB at
fast. With the flattened reference the healthy NB at fast and 85 C is
0.150 V, and the check failed on a working macro. A run with the start-up's
injection removed held the reference at zero at fast, where NB sat at
14 mV. The threshold is now 0.08 V, about halfway between the two.

16 Switched sequencer supply
============================

The header, the clamp and the capacitor on VSEQ are thick-oxide devices. A
thin-oxide header leaks 0.3 to 4 nA per um of width at ff and 85 C against
about 0.014 nA for the thick-oxide one, and a thin-oxide MOS capacitor leaks
3.8 nA per um2 through its gate there. The first detector lifted its NMOS
stack by two diodes. At ss and -20 C the stack then carried almost nothing
with VSEQ at the full supply, SEQ_OK rose about 16 us after VSEQ, and the
wake-up at slow took 24.6 us against the 20 us limit. The stack now has one
diode, a 0.3 um wide input device and a wide, short pull-up, and the wake-up
at slow takes 8.6 us.

17 Gate-level transients that stop
==================================

The sleep and supply benches run the sequencer as kit cells. Their
transients stopped with a time step too small, always reported on an input
net driven through the bench's 1 kOhm (CLK, and once EN). The net itself sat
still at the time, so the report names the symptom. Ten flip-flop clock pins
on the bare CLK net were the first suspect, and the netlist now has one
clock buffer in place of the routed clock tree. Single rppd devices of 420
to 560 um in the reference and the NC generator were the second: an
identical run with those resistors split into segments of at most 140 um
passed where the long devices stopped, and every rppd is now drawn that way,
which the layout needs anyway. The clock net carries a 100 fF wire estimate.
Absolute tolerances of 10 pA and 10 uV were tried in the two gate-level
decks and left the sleep figure at fast unchanged to four digits
(34.15 nA), but neither deck sets them now, so the configuration's own
options apply.

18 Drawing the core
===================

The kit's generator places the gate contact of a narrow device 0.16 um from
its diffusion contacts in metal1, under the 0.18 um spacing, and its default
vias put metal2 of the gate and of the diffusion 0.12 um apart. The small
devices of the drive logic and the switches are therefore generated with one
gate contact, moved to 0.4 um from the channel, and without vias, and each
terminal gets its own via where a strap lands on it.

The first drawing failed the match in two ways. The four slices' drive lines
ran down to the lowest drive track, so the strap of GDUM1 overlapped the
strap of GDUM0, which shares its column, and the two nets were joined. Each
strap now ends at its own track, and GDUM0 takes the lower one. The delay
inverters' PMOS devices were drawn 0.3 um wide like the others, where the
schematic has 0.15 um, and they now have a generator cell of their own. The
kit's DRC then found the landing pads under the metal1 and metal2 minimum
areas, and a metal3 turn 0.12 um from an output's via. The pads were
enlarged along the straps, and the turn was moved down.

The extracted core keeps each W = 2 um unit as its own device. One W = 4 um
device carries 8 to 15% more than two such units at the same gate voltage,
because the kit's model gives a narrow device less current per micrometre of
width (the narrow-width effect). The mirror's input and its sources are split alike, so they move
together and the ratio holds. The saturation margins of the compliance
bench were at first read from W = 4 um replicas and came out 4 to 5 mV low.
They are now read from replicas of one unit, which agree with the drawn
devices to 0.01 mV.
