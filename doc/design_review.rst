.. ------------------------------------------------------------------------------
.. design_review.rst  findings of the plan review and their tests
.. ------------------------------------------------------------------------------

====================================
annexbias design review
====================================

1 Scope
=======

The plan was reviewed against the specification before any circuit was drawn.
The reviews worked concrete cases through it (headroom, range, stability and
start-up at the worst corner, the sequencer's sequences, the CPU time of the
longest run) and reported only faults that could be shown. Severity is high
where the fault would fail a locked row or stop the macro working, medium
where it would leave a row without margin, and low otherwise. A second reading
of the plan added case R2.1. The switched sequencer supply and the core layout
were reviewed in a second round (DR11 to DR16), and the first cut's netlists
and waveforms in a third (C1 to C6). The trimmed output current and the
reference layout were reviewed in a fourth round (DR17 to DR21), and a second
reading of the netlists and waveforms of the drawn core added R4.1 to R4.5.
The plan for the remaining leaves and the simulation budget was reviewed in
a fifth round (DR22 to DR26). No limit was eased for any finding.

2 Findings
==========

The table below lists each finding with the test or run that covers it. A test
marked pending is named in signoff/pending until it exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Comparator node pulled up by the reference copy and down by the
       replica, then two inverters. BG rose while NG was low and fell once NG
       settled. With both currents at zero, leakage decided the flag.
     - high
     - Node N low means good, three inversions to BG. N is clamped high while
       REF_ON is low or ZERO is high.
     - func prints flags_asleep and bg_early (BG low in sleep and while NG is
       under 80% of its level). startup prints bg_while_zero. The planted
       fault no_startup_injection must fail the startup row.
   * - DR2
     - Enable bench judged against the final value of the whole run, which
       is 0 after the channel is disabled again.
     - high
     - Final value per interval (mean of its last 5 us), settling judged to
       the end of that interval, each state held 40 us.
     - tests/test_waves.py and tests/test_post_enable.py (synthetic on-then-off
       waveform with known settling times).
   * - DR3
     - Enable at slow: the load's node slews at 0.75 uA into 1.05 pF and then
       settles with the load's own gm, about 1.1 us against 1 us.
     - high
     - Budget from the load's gm at slow. Margin from a flatter reference
       slope first, then a slew assist, then a parked output.
     - enable at every corner, from a channel disabled 60 us. It prints
       gm_load_us, v_idle3 and vsg_on3.
   * - DR4
     - The cascode bias generator had no current, so every cascode was off.
     - high
     - ab_mirror takes PB. Its NC branch is a PMOS copy on PB, turned off by
       the sleep clamp of PB.
     - iout prints v_nc at every corner. compliance at slow prints v_nc and
       each source's drain voltage (vds0 to vds3).
   * - DR5
     - Eight flip-flops clocked in reset at fast and 85 C draw 150 to 200 nA
       in sleep.
     - high
     - First a clock gate. It was not enough, because the flip-flops leak
       about 316 nA in reset at fast with the clock stopped. The sequencer's
       supply is now switched off in sleep by ab_power, and the clock gate
       was removed, since the unpowered domain needs none and it was always
       open while awake.
     - sleep at every corner, entered from RUN with CLK running and the
       synthesised sequencer on VSEQ behind the header.
   * - DR6
     - VDD ramp with SLEEP low leaves the flip-flops in any state, RUN
       included.
     - high
     - SLEEP must be high while VDD ramps. Unused state codes go to SLEEP and
       outputs come from registers.
     - seqbench starts from eight random states and shows SLEEP recovers each.
       startup ramps VDD fast and slow with SLEEP high and then releases it.
   * - DR7
     - Wake budget missed the comparator's flip and the slow slew of NG.
     - medium
     - REF_ON follows SLEEP at once, threshold at 75%, small first stage.
     - wake prints t_bg_us beside t_wake_us at every corner.
   * - DR8
     - A loss of BG in RUN toggled RUN and BGOOD every few microseconds, and
       BGOOD rose while outputs still slewed.
     - high
     - DUMMY is left only after BG is high for three cycles in a row. BGOOD
       rises two cycles after RUN and falls at once.
     - seqbench drops BG for 1, 2, 5 and 20 cycles in RUN and for 1 and 6
       cycles in DUMMY and checks every output cycle by cycle.
   * - DR9
     - At slow and -20 C the source, cascode and switch need 0.37 V of the
       0.4 V compliance, and more source area slows NG.
     - medium
     - Sources fixed at 4 um by 15 um (60 um2). The NC generator is a
       self-cascode whose lower device tracks the source's saturation voltage.
     - compliance at slow with v_nc and vds0 to vds3. mismatch at typical.
       wake at slow.
   * - DR10
     - Ninety mismatch runs and four long transients took 25 to 40 minutes.
     - low
     - Mismatch samples are operating points. Long transients only in func,
       wake and enable.
     - The README records the wall time of the whole CI run.
   * - R2.1
     - A shared slew assist of one source split four ways when EN0 to EN3 rise
       together, giving about 1.03 us at slow.
     - medium
     - No shared assist is built. An assist, if added, gets a source and a
       timer in each cell.
     - enable raises all four enables together after 40 us off and reports
       the worst settling of that event and of EN3 alone in t_settle_us.
   * - DR11
     - VDD ramps in 1 us with SLEEP low. VSEQ trails VDD by 15 to 30 mV, so
       the ratio detector gives no power-on reset. It holds the reset only
       until VDD reaches 0.37 to 1.08 V, depending on the ramp, and the
       flip-flops may start in RUN.
     - high
     - No power-on reset is claimed. SLEEP must be high while VDD ramps.
     - Every transient bench ramps VDD with SLEEP high. The datasheet's
       integration rules state it.
   * - DR12
     - VSEQ decays slowly through the cells' leakage after SLEEP and sits
       near mid-supply, where a CMOS detector conducts about 0.2 uA.
     - high
     - An NMOS clamp holds VSEQ at VSS in sleep, and SLEEP cuts the
       detector's path to VSS.
     - sleep at every corner, entered from RUN, averaged 50 to 60 us after
       the entry. It prints vseq_sleep_mv.
   * - DR13
     - A gate-level func of 240 us would take about 45 minutes a corner.
     - high
     - func, wake and enable keep the d_cosim sequencer behind the
       transistor-level ab_power. The sleep bench reaches RUN through the
       gate-level sequencer's own power-up.
     - sleep's post script fails the run unless BGOOD rose, RUN preceded
       every output and the four outputs agree within 2% before the entry.
       The README gives the CI wall time.
   * - DR14
     - About a dozen always-on kit cells would leak some 30 nA at fast.
     - low
     - ab_power's gates are drawn by hand with small, long-enough devices.
     - sleep at fast, and the block bench power at every corner.
   * - DR15
     - A shared slew assist splits when several channels are enabled
       together.
     - low
     - Any assist has its own source and timer in each cell.
     - enable raises all four channels together.
   * - DR16
     - A core bench fed with a fixed 1 uA reads about 0.70 us at slow where
       the macro reads 0.93 us.
     - medium
     - The core bench feeds the input device with the corner's own
       reference current.
     - core (benches/core.sp) at every corner on the extracted core, with
       the reference and start-up of the macro feeding NG. After C1 the
       reference gives 1.20 uA at slow and -20 C, not 0.76 uA, so the
       corner's own current is now the larger one.
   * - C1
     - Enable at slow settles in 0.928 us. The reference's own mismatch
       spreads the current by 2.8% sigma at -20 C, and a 3-sigma part misses
       1 us before any extracted wiring.
     - high
     - A CTAT branch in the reference (a follower on the cascode node into
       rppd) flattens the slope, so the cold current rises to about 1.2 uA.
       Longer reference devices cut its own spread to 0.9% sigma at slow.
     - enable at slow, and make enable-samples (30 fixed-seed samples of
       enable at slow, outside CI).
   * - C2
     - SENSE is held low in sleep, so ZERO rises 2.1 to 3.0 us after REF_ON.
       Meanwhile the clamp on N is off with both comparator currents at
       zero, and N falls to 0.74 V at ss, 1.08 V and 85 C.
     - high
     - SENSE is preset high in sleep, held by a MIM capacitor at release,
       and the injection is enabled by the released REF_ON, so ZERO is high
       and the clamp on at every release.
     - startup prints t_zero_us (ZERO's last rise after each release) and
       n_min_v (N's lowest level before ZERO falls) at every corner, and
       make crossed runs it at ss, 1.08 V and 85 C.
   * - C3
     - BGOOD falls 2 to 3 clock cycles after BG is lost and stays high while
       a newly enabled output settles.
     - medium
     - BGOOD leaves through a three-input isolation gate in ab_power that
       takes BG, so it falls with BG. The pin table states that an output
       enabled while BGOOD is high settles within the enable time.
     - func checks that BGOOD falls within 0.2 us of SLEEP, on the long sleep
       and on a 300 ns SLEEP pulse in RUN. The block bench power forces BG
       low in RUN and prints t_bgood_fall_ns. seqbench covers the reset from
       SLEEP_INT.
   * - C4
     - While DUM_ON is low both switches are open, the source drains
       collapse, and at DUM_ON NG jumps by 10.5 to 19.7% and VDD sees 76 to
       216 uA.
     - medium
     - The dummy switch of each cell is closed whenever the cell does not
       steer to its output, so every source has a drain from the first
       microampere. DUM_ON only permits the output. A header on the dummy
       diode opens in sleep.
     - func prints ng_step_pct, NG's largest move in the 0.5 us after each
       DUM_ON and RUN edge while awake.
   * - C5
     - NC does not track the source's saturation voltage. The input cascode
       sits at the triode edge at typical and in triode at fast, and at fast
       the input leg cannot saturate at all: NG (0.297 V) is below the
       input source's and cascode's saturation voltages together (0.351 V).
     - medium
     - The input leg no longer biases itself through NG. ab_mirror's
       follower drives NG from ND, the input cascode's drain, so NG may sit
       below the sources' Vds. The sources are two 6 um by 10 um units
       (Vdsat 0.15 V at fast), the cascodes 8 um by 2 um (near 4 kT/q), the
       input leg holds a copy of the output switch, and the NC generator's
       rppd drop was retuned. The follower loop is compensated by 3.5 pF of
       gate capacitance on ND (design note 27).
     - compliance prints every source and cascode margin, the input leg's
       too, at 0.4 and 0.7 V, and the input-to-output gain error. On the
       extracted core and reference (CI run of commit d64b378 at slow,
       signoff sim at typical and fast) the smallest margin is 74 mV at
       typical, 73 mV at slow and 54 mV at fast, and the gain error at most
       0.27%. The project row mirror_loop_phase holds the loop's phase
       margin at 60 degrees or more (75.8 to 76.5 in that CI run).
   * - C6
     - func's NB threshold sat 26 mV under a healthy NB at fast, this table
       named the bias-good check at 90% where the code uses 80%, and the
       README and datasheet quoted two commits.
     - low
     - The NB threshold is set from the dead and healthy levels of the
       design (design note 15). The table says 80%. Every figure in the
       README and datasheet comes from one CI run.
     - func at every corner. The README names the run behind its figures.
   * - DR17
     - A search that stepped the code with alterparam and a reset could draw
       a new mismatch sample at each reset, a 0.85% sigma of noise on a
       0.8% step.
     - low
     - The trim bench sets the code by one DC sweep of a code source and by
       alter, with no reset inside a sample.
     - trim prints repeat_pct, the first code measured again after the
       search, held under 0.01% by the project row trim_repeat (largest
       0.00008% over the 15 process and rppd pairings of make trim-spread,
       schematic).
   * - DR18
     - A bypassed group keeps its switch's Ron, so internal code 31 holds
       four more Ron than code 32, and the step at that carry, where a
       typical part trims, reaches 1.4 to 1.6%.
     - high
     - Each group holds a replica of its bypass switch in series, gate at
       VDD, so every path holds one Ron per group in both states. The
       switches are 4 um by 0.13 um, about 200 ohm at slow against a 2 kOhm
       strip.
     - trim prints step_min_pct and step_max_pct over all 64 codes at every
       corner, held between 0.2 and 1.25% by project rows (0.711 to 1.236%
       over the 15 pairings of make trim-spread, schematic).
   * - DR19
     - A blank register reads 000000, which in plain binary is the least
       current, and flattening the slope lowers the cold current, so enable
       at slow loses margin.
     - high
     - The code is two's complement with TRIM5 inverted inside ab_ref, so
       000000 is the centre. The centre code gives 1.00 uA at typical.
     - enable at slow at the centre code in CI (0.729 us, 43bb7b9). make trim-ends
       runs func, wake, enable and startup at codes 100000 and 011111 at
       every corner; func, wake and enable are recorded in datasheet
       section 13 (enable at slow and the least code 0.921 us, start-up
       at fast and the least code 3.75 us).
   * - DR20
     - Sixty-four states of 40 us in a transient would take over an hour a
       run.
     - high
     - Operating points only: one DC sweep of all 64 codes at 27 C and
       1.2 V, the binary search over the swept points as a test program
       probes them, then the found code at the corner's own temperature and
       supply. Points with the reference stopped are counted.
     - trim at every corner and in 30 fixed-seed samples at typical, about
       about 20 s a run in CI; stopped_points held at 0 by the project row trim_running.
   * - DR21
     - The reference's start-up row timed from a supply ramp fails by the
       ramp itself, and the pins forbid a ramp while awake.
     - high
     - The row times releases of REF_ON only, after a ramp with REF_ON low
       and after 40 us of sleep.
     - signoff/ref.toml runs benches/ref.sp (releases after a 1 us ramp
       with REF_ON low and after 40 us of sleep, 151 us) on ab_ref alone at
       every corner, extracted from its layout since commit f85e36b.
   * - R4.1
     - VDD peaks at 209 uA (typical) and 344 uA (fast) within 2 ns of
       SLEEP's release, from the header charging VSEQ with no limit and the
       start-up's pull-ups, and each RUN edge adds 110 to 223 uA from the four
       cells' delay capacitors.
     - medium
     - A current-limited thin-oxide header (18 to 31 uA), REF_ON slewed by an
       always-on long PMOS, and 18 units on VSEQ. The RUN edge stays open: a
       slower RUN does not spread it, so the fix belongs in ab_steer and the
       drawn core (signoff/pending, run_edge_current).
     - wake prints idd_peak_ua and q_wake_pc at every corner, against the
       stretch row wake_peak_current (50 uA goal, unmet). The power bench
       prints t_seqok_us and droop_mv (make power).
   * - R4.2
     - ab_bgood's replica is one W = 4 um device, while a drawn source is two
       W = 2 um units, so bias-good trips at 0.62 to 0.67 of the line instead
       of 0.75 to 0.8.
     - medium
     - The replica is two 2 um units under its cascode, and the pull-up
       copies are 1.04 um wide, so the trip is 0.763 to 0.785 of the line.
     - make bias-good runs the trip deck at every corner against the row
       bgood_threshold (0.75 to 0.8). Mismatch spreads the trip to 0.689 to
       0.827 over 30 samples at typical, recorded in the datasheet.
   * - R4.3
     - BG rises when ZERO falls, at the peak of a reference overshoot of 2.25
       to 2.47 times its final current, and func judged BG against NG's
       voltage. At 2 MHz BGOOD rose with the outputs 3% high at fast.
     - medium
     - The start-up's sense device is a copy of M1, so ZERO falls before the
       overshoot grows (peak 1.35 to 1.50 times final). func compares BG's
       rise with the time a source copy reaches 0.75 of the line's final
       current. The datasheet states the CLK range.
     - func prints bg_lead_us at every corner. make bias-good runs ref_wake
       (overshoot, ZERO and BG after a release); make clk-range runs func at
       0.5 and 2 MHz at every corner.
   * - R4.4
     - A VDD ramp with SLEEP low, which the pins forbid, releases the
       sequencer's reset at 0.37 to 1.08 V of VDD depending on the ramp.
     - high
     - The rule stays. The datasheet states what a ramp with SLEEP low does
       and when BGOOD can be trusted.
     - make powerup (benches/powerup.sp, gate-level sequencer) at 1, 10 and
       100 us ramps at every corner: every run reached RUN with BGOOD high.
   * - R4.5
     - Claims found false: the datasheet's output range over every corner,
       the sign of the width effect, ample margin at 0.7 V at fast, DR11's
       detector that never holds the reset, the gate-level decks'
       tolerances, and wake.sp's worst phase.
     - low
     - Each text was corrected: the description, datasheet section 10, notes
       14, 17 and 18, DR11 and the wake deck's comment.
     - Read against the runs named in each text.
   * - DR22
     - The start-up, reference and dummy faults patch only the schematic and
       remake its netlist. Once those blocks are drawn, every bench simulates
       the unpatched extraction and the faults are no longer caught.
     - high
     - A fault on a drawn block patches the schematic and the layout script
       together, and its build remakes both.
     - Open until the leaves are drawn (signoff/pending: startup, mirror,
       bgood, dummy and power). The reference's fault (half_reference_resistor)
       patches the schematic and layout/ab_ref.tcl together, and its build
       remakes the extracted netlist. The start-up and dummy faults patch
       schematics that are still simulated as schematics.
   * - DR23
     - func reads the bias-good replica as a device parameter of a schematic
       instance, which extraction renames, and compliance senses a
       flattened net of the extracted core.
     - high
     - Benches read only ports and nets named alike in both views, and
       device currents through replicas or 0 V sources in the bench.
     - Open until the leaves are drawn. Today ab_bgood is a schematic and
       ab_core is simulated extracted in every configuration that holds it.
   * - DR24
     - A wake-up row on ab_bgood cannot see a replica drawn as one 4 um
       device, and a core kept as a schematic of merged 4 um devices moves
       the trip to 0.85 to 0.93 of the line.
     - medium
     - bgood.limits.toml holds the comparator's function from the trip deck,
       and ab_core's schematic draws every 4 um device as two 2 um units.
     - Open until ab_bgood is drawn (signoff/pending: bgood).
   * - DR25
     - The measured corner runs need more than the 30-minute budget: sleep,
       supply, func, startup and enable at ngspice's default largest step
       (the print step), the trim's 33 runs, and a start-up fault that
       reruns the 722 us deck at every corner on two cores.
     - medium
     - Every transient of CI states its largest step (40 ns for the
       macro's decks, 20 ns for the core's, 5 ns for the gate-level decks),
       with the halving check of design note 26. The start-up fault is
       caught by the reference's 151 us deck in signoff/ref.toml. The
       model bench runs its block simulations side by side, and make check
       runs the configurations side by side.
     - The CI wall time in the README, from a clean clone. make step-check
       reruns each transient bench at typical with its step halved.
   * - DR26
     - One cell's share of the RUN edges is 40 to 55 uA rising and 68 to
       92 uA falling, so staggering the four cells cannot reach the 50 uA
       goal, and the falling edge (a loss of BG in RUN) is in no bench.
     - low
     - Each cell's drive current is limited, and a short deck that starts
       awake drops RUN with DUM_ON high against its own goal row.
     - Open (signoff/pending: run_edge_current). The wake bench prints the
       rising edge's peak at every corner against wake_peak_current.
   * - DR27
     - Documents: the disturbance rows hold for EN3 alone, the line rows are
       the largest deviation from 1.2 V, and the channel diode was unnamed.
     - low
     - README and datasheet sections 4, 5, 7 and 13 say so.
     - Closed; documents only.
   * - DR28
     - The two middle rows of ab_ref's pair array lay up to 20.4 um from a
       substrate tie, against the 20 um of rule LU.b; the kit's deck judges
       each active as a whole and passed them.
     - medium
     - A third substrate tie on the array's centre line (design note 30).
     - The rule as written (N+ active in the p-well less the substrate ties
       grown by 20 um, with KLayout's Python module, outside CI): no part
       left in ab_ref or ab_core, 22 before. signoff's drc and lvs pass.
