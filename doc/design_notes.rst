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
limits (itl1 = 500, itl6 = 200) and lowering gmin to 1e-14 S fixed it at every
corner. A shunt of 1e13 ohm on every node also fixed the operating point, but
the enable run at slow then stopped with a time step too small on the EN3
pin, so it was dropped.
