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

19 Trim range and step size
===========================

The first trimmed reference used 98 fixed strips in each resistor. At the
fast corner's process and rppd models (27 C, 1.2 V) its largest step, at the
highest internal code, was 1.262%, over the 1.25% that the trim rows allow,
because the output goes as about R to the power -1.18 and the step grows as
the resistance falls. With 100 fixed strips and a strip of 3.37 um in place
of 3.42 um the centre stays at 1.000 uA at typical and the largest step is
1.236% (trim bench, schematic). More fixed strips would shorten the range at
the low end, where the highest pairing of the spread (ss with rppd bcs)
trims with only about three codes to spare once three sigma of the mean's
mismatch is added.

An RC of the same strip count as R1 was also simulated. It needs an MCT of
about 50 um by 8 um to flatten the slope, so RC is twice R1, made of the
same strip two to a unit, with MCT at 7.5 um by 8 um.

20 Simulation time of the strip resistors
=========================================

R1 and RC hold 489 rppd strips, each with its own thermal node in the kit's
model. A 60 us start-up transient took 78 s of CPU against 39 s with the
untrimmed reference's seven long segments. Longer fixed strips would halve
the count, but then the share of the strips' heads in the slope would change
with the code, and the layout would no longer be one array of equal strips.
The strips stay equal. The trim bench avoids 64 separate operating points
(5 s each) with one DC sweep of the code, which starts each point from the
last, and the reference's own configuration times its row on a 151 us deck
in place of the macro's 722 us start-up deck.

21 Supply current at wake
=========================

The wake bench's supply current showed 209 uA at typical and 344 uA at fast
within 2 ns of SLEEP's release. The thick-oxide header switched fully on at
once into VSEQ and its 8.5 pF, and REF_ON, rising in under a nanosecond, made
the start-up's three long pull-up channels draw about 100 uA. A Miller-slewed
gate on the thick-oxide header could not meet both SEQ_OK at slow and the
peak at fast, because its gate first falls by about 0.9 V and the pull-down
current spreads almost three times over the corners. The header is now a
thin-oxide PMOS of 0.8 um by 1 um that saturates at 18 to 31 uA, so VSEQ
reaches 0.8 VDD in 0.20 to 0.35 us. REF_ON rises through an always-on long
PMOS. The capacitor on VSEQ has 18 units, because the header's static drop of
about 6 mV at fast adds to the clock-edge droop. Each RUN edge still draws
110 to 223 uA, from the four cells' delay capacitors switching together. A
RUN ramp of up to 2 us lowered it by only 12%, because the cells' inverters
restore a fast edge, so that fix belongs in ab_steer and the drawn core.

22 Bias-good threshold against the drawn core
=============================================

The replica was one W = 4 um, L = 15 um device, while the drawn core makes
each source and the input device from two W = 2 um units. At the line's gate
voltage one 4 um device carries 8 to 15% more than two 2 um units, so BG rose
at 0.667 (typical) and 0.621 (slow) of the line current. The replica is now
two separate 2 um units under its cascode. The IBG copy reads 0.245 to 0.250
of the line, so the three pull-up copies were widened from 1 to 1.04 um, and
the trip is 0.777, 0.763 and 0.785 of the line at typical, slow and fast.
Over 30 mismatch samples at typical it spreads from 0.689 to 0.827 (sigma
0.031), so the 0.75 to 0.8 window holds at the nominal corners only.

23 Reference overshoot at wake
==============================

The start-up's sense device was M1/8 and discharged 150 fF, so ZERO fell 0.4
to 0.6 us after the reference reached 95%. The injection ran on, the
reference peaked at 2.29 to 2.47 times its final current, and BG rose when
ZERO fell at that peak. At 2 MHz the sequencer then raised BGOOD while the
outputs were still 3% high at fast. The sense device is now a copy of M1
(5 um by 2 um). ZERO falls at 0.78 to 1.26 us and the peak is 1.35 to 1.50
times final. func judged BG against 80% of NG's final voltage, which BG
passed trivially on the overshoot. It now compares BG's rise with the time a
source copy (the comparator's replica, valid until N falls) reaches 0.75 of
the outputs' final mean.

24 Model fault that stopped the bench
=====================================

The first fault on a model row drew the start-up's injection device 100 um
long. It stopped the model bench at fast instead of failing the row, because
the 2 ns REF_ON edge couples a spike into IB that passes 10% of the final
current, so the rise fit took the edge and the dead time came out negative.
A fault that closed the dummy header in sleep stopped model_sleep.sp at slow
with a time step too small. The fault now draws the dummy bleed source ten
times too wide, which the model's awake-current figure shows at every
corner. The rise fit's sensitivity to the edge spike is left open.

25 Loop bench operating point at fast
=====================================

After the start-up's sense device became a copy of M1, the loop bench's
operating point at fast failed: gmin and source stepping found no solution
and the transient fallback stopped with a time step too small. The loop is
closed at DC through the break's inductor, so the circuit has both the
running and the stopped state, and the larger sense device moved the
solver's path between them. The deck now sets nodesets near the running
state (PB and PBX 0.85 V, NB 0.3 V, NC 0.42 V), and the operating point
converges at every corner with the same loop gain as before at fast (0.371).

26 Sign-off time
================

A clean CI run at 455af0b took 1773 s on a machine shared with one other
simulation job, at the edge of the 30-minute aim before any leaf is drawn.
ngspice takes the print
step (10 ns) as its largest step when a deck gives none, so the 722 us
start-up deck ran at least 72,000 steps at every corner, and its planted
fault reran that deck at every corner on two cores. The model bench ran its
nine simulations one after another, about 400 s a corner, and its fault
reran it at every corner two at a time. The configurations ran one after
another.

Every transient of CI now states its largest step: 40 ns in the macro's
decks and the reference's, 20 ns in the core's, 5 ns in the gate-level
decks (note 17) and in the model's sequencer run, the print step in the
model's other block runs, and 40 ns in the model's awake run. The start-up
fault is caught by the reference's own 151 us deck (signoff/ref.toml), the
model bench runs its block simulations in four lanes beside the
transistors' wake, and make check runs the configurations side by side. The
model bench at fast took 107 s after the change.

The gate-level sleep deck was then the longest run, about 1,000 s a corner
with three others sharing the machine and 1,320 s in a full CI run, since
the 489 strips of the trimmed reference slow every step. A 5 ns pacer up to
the entry with a 40 ns largest step after it stopped with a time step too
small on CLK at 2.7 us at every corner, so the global 5 ns step stays. The
deck now enters sleep 6 us after RUN instead of 20, and averages the current
20 to 30 us after the entry instead of 50 to 60. Windows of 10 us after the
entry (runs at each corner with the new entry) showed the current still
falling, 2.09, 1.99, 1.93 and 1.87 nA at typical from 20 to 60 us, and at
slow and fast alike, so the earlier window reads 2 to 11% high; the deck
prints the window before it to show the trend. The supply bench's current
held within 0.01% from 15 to 50 us, so it is averaged from 20 to 30 us and
the deck ends at 30 us. Neither change moved the step, so the halving
check below stands. The first CI run with the configurations side by side
failed the flow's three rows, because the parallel make passed its -j down
to the OpenROAD flow's Makefile, which then raced on its own targets;
flow/run.sh now clears the make flags it inherits.

The table below gives the halving check, made once for each bench at
typical with the step as written and halved (step_scale 1 and 0.5, schematic
reference, extracted core). Every figure moved by less than a tenth of its
margin. The core's deck moved by 0.025 us between 40 and 20 ns, a twelfth of
its margin at typical and about a tenth at slow, so it runs at 20 ns. The
run times are from the same runs, with six to ten runs sharing the 8 cores.

.. list-table::
   :header-rows: 1
   :widths: 14 22 12 14 14 12 12

   * - Bench
     - Figure
     - Step
     - At the step
     - At half
     - Margin
     - Run time
   * - func
     - fails, wake_us
     - 40 ns
     - 0, 10.204 us
     - 0, 10.204 us
     - 0 fails
     - 309 s (453 s at 10 ns)
   * - enable
     - t_settle_us
     - 40 ns
     - 0.686 us
     - 0.697 us
     - 0.314 us
     - 225 s (346 s)
   * - startup
     - t_worst_us
     - 40 ns
     - 2.998 us
     - 3.001 us
     - 7.0 us
     - 131 s (472 s)
   * - wake
     - t_wake_us
     - 40 ns
     - 8.641 us
     - 8.646 us
     - 11.4 us
     - 62 s (86 s)
   * - ref
     - t_start_us
     - 40 ns
     - 2.982 us
     - 2.984 us
     - 7.0 us
     - 31 s (100 s)
   * - core
     - t_settle_us
     - 20 ns
     - 0.696 us
     - 0.701 us
     - 0.304 us
     - 49 s (96 s)
   * - supply
     - idd_ua
     - 5 ns
     - 4.9924 uA
     - 4.9923 uA
     - 9.0 uA
     - 753 s
   * - sleep
     - isleep_na
     - 5 ns
     - 1.8737 nA
     - 1.8737 nA
     - 98 nA
     - 995 s
   * - model (awake run)
     - i_macro, at fast
     - 40 ns
     - 5.0151 uA
     - 5.0151 uA
     - 1.8 uA
     - 101 s at half

27 Core headroom at fast
========================

With the input leg biased through its own cascode, NG must exceed the input
source's Vds plus the cascode's saturation voltage. At fast NG is only
0.28 V with the 4 um by 15 um source, whose saturation voltage (PSP's vdss)
is 0.20 V, and the cascode needs another 0.14 V, so no NC served both
(margins -32 / -24 mV at 0.4 V on the extracted core, and still below zero
at 0.7 V). The sources' margin can only come from a lower saturation
voltage, and a lower one at the same area also lowers NG, so resizing alone
cannot close the input leg. A plain diode-connected input avoids the
cascode, but the 10 um long source changes its current by 2 to 4% over the
0.15 V between its gate and the cells' Vds, which is the gain error.

The input cascode's drain (ND) is now a node of its own, and an NMOS
follower in ab_mirror (1.5 um by 10 um, loaded by one source's current)
drives NG from it. NG may then sit below the sources' Vds, as it does at
fast (0.16 V against 0.20 V). The input leg holds a copy of the output
switch, so its cascode's drain follows the cells' drains as the switch
saturates at slow, and the gain error stays under 0.3% (without it 0.5% at
slow, because the 2 um cascode passes 9 mV of its drain's 0.37 V
difference). The sources are two 6 um by 10 um units (vdss 0.15 V at
fast), the cascodes 8 um by 2 um (0.13 V, near 4 kT/q), and the NC
generator's rppd strips were shortened from 128.75 to 110 um. The bias-good
replica and the dummy's bleed took the new sizes.

The follower adds a second pole at NG, whose 5 to 8 pF against the
follower's and its load's transconductance gave a phase margin near zero.
Two 10 um by 12 um gate capacitors on ND (about 3.5 pF) make ND's the
dominant pole. With 2.5 pF and half the load current the margin was 55
degrees, and a wider follower lowered it to 59 because it raised the
crossover more than NG's pole. The load current was doubled instead,
which costs 0.5 uA. The margin is 75.5 to 76.2 degrees on the extracted core
(mirror_loop bench at each corner, commit ccc2d08). The mismatch row at
slow rose from about 0.55 to 0.75% sigma (30 samples, schematic core),
because the wider sources run at a higher gm/I on twice the area.

The wider sources leak more. The bias-good replica's N is clamped to VDD in
sleep, and its stack of an 8 um cascode and two 6 um sources, both gates at
VSS, drew 23 nA at fast against 4.6 nA before, so the sleep bench read
59.8 nA at fast (schematic core). The replica now holds a copy of the
output switch with its gate on REF_ON, which makes it match a cell while
awake and opens it in sleep (0.5 nA), and the sleep current at fast is back
at 37.3 nA. With the new replica the trip moved to 0.786, 0.772 and 0.799
of the line at typical, slow and fast, at the top of its window, so the
three pull-up copies went from 1.04 to 1.03 um (0.780, 0.766, 0.793;
make bias-good, schematic). The model's awake current is 6.30 uA at
typical and 6.91 uA at fast (model bench, extracted core), 1.3 uA more than
before, mostly the follower's load.

28 Reference layout
===================

The first match found no rppd in the drawn reference. Magic writes a strip's
body on PolyRes alone and the gate poly only at its heads, so an EXTBlock
cover grown from the gate poly covered the heads, and the match read 1024
short resistors. The cover now grows from the gate poly together with
PolyRes and keeps the pieces that touch the body. At the 0.9 um strip pitch
Magic also left 0.04 um gaps of pSD between neighbours, so the same KLayout
step covers each row of strips with pSD. DRC then found via3 landings at the
ends of metal3 tracks 0.5 um apart (M3.b), now served by the track end, an
isolated metal3 landing under its minimum area (M3.d), and metal3 stubs too
short for that area, which now take the lowest tracks of their row.

With the layout clean and matched, the reference's deck (151 us, two
releases) did not finish within signoff's 30 minutes at any corner on
Magic's extraction. A 15 us slice at typical ran in 25 s without the
capacitors and did not finish in 900 s with them. Dropping the couplings
under 0.1 fF, or under 0.03 fF, restored the run time (64 and 75 s for the
whole deck at fast, schematic core), while keeping those from 0.01 fF kept
it slow, and KLU only cut the time by about five. The 4,300 couplings of 10
to 1000 aF between the strips and the tracks over them make the circuit
matrix dense. Moving the couplings under 1 fF to VSS at both nets (the
Makefile's reference parasitics) gave 55 s at typical with every net's
capacitance kept. In the first CI run with the drawn reference the macro's
runs still took about twice as long as on the schematic reference (the
wake deck 163 s against 78 s at typical, on a loaded machine), and the rows
alone took 1,836 s. Summing each net's capacitance to VSS into one
capacitor (16,300 capacitors to 1,124) and leaving out the 56 dummy devices,
whose terminals all sit on one net, brought the wake deck to 119 s with
the same figures to 0.02%.

The model bench stopped at typical and fast in that run. The rise fit of
model_ref.sp took its 10% point 1.7 ns after REF_ON, on a 12% spike that the
edge couples into IB through the drawn wiring, so the dead time came out
negative (the sensitivity left open in note 24). The fit now takes the
last crossing of each level. At fast the deck's first operating point
found no pivot, because with REF_ON low the drawn resistor chain floats
between open switches; a shunt of 1e15 ohm on every node gives it one.

On the drawn reference the start-up figure then read 50 us, the whole
first interval, at typical and fast. REF_ON's falling edge at the end of
the interval couples a spike of up to 3 uA into IB through the drawn
wiring, which starts before REF_ON crosses VDD/2, so the last samples of the
interval lay outside the 5% band. The start-up script now judges each
release up to 20 ns ahead of the next edge of REF_ON. The figures are
3.18, 3.06 and 3.26 us at typical, slow and fast (ref deck, extracted
reference).

The first CI run with the drawn reference met every row, but the outputs
at the centre code were 0.954 uA at typical against 0.99 uA on the
schematic. The layout drew MCT, the CTAT branch's follower, as two 3.75 um
halves to fill the cascode row symmetrically, and netgen merges them into
the schematic's 7.5 um device. A narrower device has a higher threshold in
the kit's model, so the CTAT current fell (0.993 against 0.959 uA of
reference current in an operating point of the schematic with MCT split).
MCT is now one 7.5 um device, and the outputs are 0.988 uA at typical
(iout bench, extracted reference and core).

29 Sign-off time with the drawn reference
=========================================

The first CI run with the drawn reference (commit d7b0b50, the extraction
with its small couplings moved to VSS as two capacitors each) failed the
model bench (note 28) and ended about 39 minutes after it started, with the
macro's rows alone at 1,836 s. The longest runs were func (about 850 s a corner), sleep (about
780 s), model (550 to 700 s), enable (about 620 s) and supply (624 s), all
with every core busy. After the capacitors were summed a net and the
dummies left out, the CI runs of ef38789 and d64b378 took 1,643 and 1,741 s
(rows 1,292 and 1,336 s, faults 268 and 321 s), within the 30-minute aim
and above the 20-minute goal.

30 Substrate ties of the reference's pair
=========================================

Rule LU.b of the kit's design rules asks that every part of an N+ active in
the p-well lie within 20 um of a substrate tie. The pair's array of ab_ref
is 44.4 um high between its lower and upper ties, so 22 strips of active in
its two middle rows, 2.5 um by 0.44 um each, lay up to 20.4 um from either
tie. The kit's KLayout deck, which the sign-off runs, flags an active only
when no part of it lies within 20 um of a tie, so it passed the layout. A
third tie now runs in the channel on the array's centre line, between rows
2 and 3, joined to the side straps, and the farthest NMOS active of ab_ref
lies within 14.5 um of a tie (the rule as written, computed with KLayout's
Python module on the GDS of `make layout`, outside CI). The tie is on the
array's axis of symmetry, so the common centroid is kept; the extracted
wiring rose from 1567.5 to 1568.3 fF (signoff run signoff/ref.toml --only
pex).
