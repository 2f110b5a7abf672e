# ------------------------------------------------------------------------------
# Makefile  annexbias build, netlists and tests
# ------------------------------------------------------------------------------

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD    := build
LEAVES   := $(basename $(notdir $(wildcard design/*.sch)))
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

.PHONY: all schematics seq test check clean

all: schematics seq model

# ---- xschem leaves -----------------------------------------------------------

schematics: $(NETLISTS)

# The kit's rc file reads PDK, which may name another kit in the environment.
$(BUILD)/xschem/%.spice: design/%.sch design/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(@D) -N $(@F) $<
	@test -s $@

# ---- steering core -----------------------------------------------------------

# The core's schematic for the match and for its own configuration: ab_core
# with the ab_steer leaf it instantiates.
all: $(BUILD)/core/ab_core.spice

$(BUILD)/core/ab_core.spice: spice/ab_core.spice $(BUILD)/xschem/ab_steer.spice
	@mkdir -p $(@D)
	cat $^ > $@

# ---- core layout -------------------------------------------------------------

.PHONY: layout

all: layout
layout: $(BUILD)/layout/ab_core.gds

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

$(BUILD)/layout/ab_core.gds: layout/ab_core.tcl
	@mkdir -p $(@D)
	rm -f $(@D)/*.mag $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	@test -s $@ || { tail -20 $(@D)/magic.log; exit 1; }

# ---- reference layout --------------------------------------------------------

# Magic runs in a folder of its own, because the core's rule clears the .mag
# files of build/layout. It writes the rppd strips without EXTBlock and with
# slivers of pSD between neighbours, so a KLayout step covers every row of
# strips with both layers, 0.18 um around the poly and the body (PolyRes).
layout: $(BUILD)/layout/ab_ref.gds

REF_MAGIC := $(BUILD)/layout/ab_ref

define RPPD_COVER
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
margin = round(0.18 / layout.dbu)
gap = round(0.16 / layout.dbu)
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0))) + body
cover = poly.merged().interacting(body).sized(margin).sized(gap).sized(-gap)
for layer in (111, 14):
    top.shapes(layout.layer(layer, 0)).insert(cover)
layout.write(sys.argv[2])
endef
export RPPD_COVER

$(BUILD)/layout/ab_ref.gds: layout/ab_ref.tcl
	@mkdir -p $(REF_MAGIC)
	rm -f $(REF_MAGIC)/*.mag $(REF_MAGIC)/ab_ref.gds $@
	cd $(REF_MAGIC) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	@test -s $(REF_MAGIC)/ab_ref.gds || { tail -20 $(REF_MAGIC)/magic.log; exit 1; }
	$(PYTHON_EXE) -c "$$RPPD_COVER" $(REF_MAGIC)/ab_ref.gds $@

# ---- reference parasitics ----------------------------------------------------

# The netlist that every configuration simulates for ab_ref, made from the
# extraction of signoff extract. The strips of the resistor array couple to
# their neighbours and to the tracks over them through some 4,300 capacitors
# of 10 to 1000 aF, and with them the reference's 151 us deck ran over 30
# minutes. Each coupling under 1 fF between two signal nets is therefore
# moved to VSS at both nets, each net's capacitance to VSS is summed into
# one capacitor, and the dummy devices, whose terminals all sit on one net,
# are left out. Every net keeps at least its own capacitance, and the
# couplings of 1 fF and more stay as drawn.
all: $(BUILD)/pex/ab_ref.spice

$(BUILD)/pex/ab_ref.spice: $(BUILD)/layout/ab_ref.gds $(BUILD)/xschem/ab_ref.spice signoff/ref.toml
	@mkdir -p $(@D)
	signoff extract -D ref_extracted= signoff/ref.toml ab_ref
	awk 'function farads(v) { \
	        if (v ~ /f$$/) return substr(v, 1, length(v) - 1) * 1e-15; \
	        if (v ~ /a$$/) return substr(v, 1, length(v) - 1) * 1e-18; \
	        if (v ~ /p$$/) return substr(v, 1, length(v) - 1) * 1e-12; \
	        return v + 0 } \
	    function ground(net, c) { if (!(net in total)) order[++nets] = net; total[net] += c } \
	    toupper(substr($$1, 1, 1)) == "X" { shorted = 1; \
	        for (i = 3; i <= NF && $$i !~ /^(sg13_|rppd)/; i++) if ($$i != $$2) shorted = 0; \
	        if (shorted) { dummies++; next } } \
	    toupper(substr($$1, 1, 1)) == "C" && NF == 4 { capacitors++; c = farads($$4); \
	        if ($$2 == "VSS") { ground($$3, c); next } \
	        if ($$3 == "VSS") { ground($$2, c); next } \
	        if (c < 1e-15) { ground($$2, c); ground($$3, c); moved++; next } } \
	    toupper($$1) == ".ENDS" { for (k = 1; k <= nets; k++) \
	        printf "Cg%d %s VSS %.6g\n", k, order[k], total[order[k]] } \
	    { print } \
	    END { if (capacitors == 0 || moved == 0 || dummies == 0) { \
	        print "ab_ref parasitics: " capacitors + 0 " capacitors, " moved + 0 " moved, " \
	            dummies + 0 " dummies" > "/dev/stderr"; exit 1 } }' \
	    $(BUILD)/extracted/ab_ref.spice > $@.tmp || { rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

# ---- open mirror loop --------------------------------------------------------

# The mirror loop bench breaks the follower loop at the gate of MF, brought out
# of a copy of ab_mirror as the extra port FG. The rule fails unless exactly
# one terminal is renamed.
all: $(BUILD)/loop/ab_mirror_open.spice

$(BUILD)/loop/ab_mirror_open.spice: $(BUILD)/xschem/ab_mirror.spice
	@mkdir -p $(@D)
	awk 'toupper($$1) == ".SUBCKT" && $$2 == "ab_mirror" { $$2 = "ab_mirror_open"; $$0 = $$0 " FG"; headers++ } \
	    toupper($$1) == "XMF" && $$3 == "ND" { $$3 = "FG"; changes++ } \
	    { print } \
	    END { if (headers != 1 || changes != 1) { \
	        print "ab_mirror_open: " changes + 0 " gate changes, " headers + 0 " headers" > "/dev/stderr"; exit 1 } }' \
	    $< > $@.tmp || { rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

# ---- open reference loop -----------------------------------------------------

# The loop bench breaks the reference at the gate of MP2, brought out of a copy
# of ab_ref as the extra port PBX. The rule fails unless exactly one terminal
# is renamed.
all: $(BUILD)/loop/ab_ref_open.spice

$(BUILD)/loop/ab_ref_open.spice: $(BUILD)/xschem/ab_ref.spice
	@mkdir -p $(@D)
	awk 'toupper($$1) == ".SUBCKT" && $$2 == "ab_ref" { $$2 = "ab_ref_open"; $$0 = $$0 " PBX"; headers++ } \
	    toupper($$1) == "XMP2" && $$3 == "PB" { $$3 = "PBX"; changes++ } \
	    { print } \
	    END { if (headers != 1 || changes != 1) { \
	        print "ab_ref_open: " changes + 0 " gate changes, " headers + 0 " headers" > "/dev/stderr"; exit 1 } }' \
	    $< > $@.tmp || { rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

# ---- sequencer ---------------------------------------------------------------

SEQ_BUILD := $(BUILD)/seq
SEQ_RTL   := rtl/annexbias_seq.sv
STDCELL_V := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
KIT_CELLS := $(STDCELL_V)/sg13g2_udp.v $(STDCELL_V)/sg13g2_stdcell.v

.PHONY: seqbench seqreset

seq: $(SEQ_BUILD)/annexbias_seq_cosim.so

# vlnggen names the library after its first argument ending in .v and writes it
# into the current folder, so the wrapper is copied there under that name.
$(SEQ_BUILD)/annexbias_seq_cosim.so: rtl/annexbias_seq_cosim.sv $(SEQ_RTL)
	@mkdir -p $(@D)
	rm -rf $@ $(@D)/annexbias_seq_cosim_obj_dir
	cp rtl/annexbias_seq_cosim.sv $(@D)/annexbias_seq_cosim.v
	cd $(@D) && ngspice vlnggen -- --top-module annexbias_seq_cosim -Wno-SPECIFYIGN \
	    annexbias_seq_cosim.v $(CURDIR)/$(SEQ_RTL) $(KIT_CELLS:%=-v %)
	@test -s $@

# The kit's specify blocks give Icarus one 'sorry' line for each ifnone path.
$(SEQ_BUILD)/%.vvp: tb/%.sv $(SEQ_RTL)
	@mkdir -p $(@D)
	@iverilog -g2012 -s $* -o $@ $< $(SEQ_RTL) $(KIT_CELLS:%=-l %) 2> $@.log; \
	    status=$$?; grep -v 'sorry: ifnone' $@.log >&2; exit $$status

seqbench: $(SEQ_BUILD)/annexbias_seq_tb.vvp
	cd $(SEQ_BUILD) && vvp -n $(<F)

seqreset: $(SEQ_BUILD)/annexbias_seq_reset.vvp
	cd $(SEQ_BUILD) && vvp -n $(<F)

# ---- gate-level sequencer ----------------------------------------------------

GATES_BUILD   := $(BUILD)/gates
STDCELL_REF   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIB   := $(STDCELL_REF)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(STDCELL_REF)/spice/sg13g2_stdcell.spice

.PHONY: gates

all: gates

gates: $(GATES_BUILD)/annexbias_seq_gates.spice

# Yosys's abc hangs when TMPDIR is long.
$(GATES_BUILD)/annexbias_seq_gates.spice: flow/synth_spice.tcl $(SEQ_RTL)
	@mkdir -p $(@D)
	rm -f $@
	TMPDIR=/tmp LIBERTY=$(STDCELL_LIB) CELL_SPICE=$(STDCELL_SPICE) GATES_DIR=$(@D) \
	    yosys -q -l $(@D)/yosys.log -c flow/synth_spice.tcl
	@test -s $@

# ---- flow --------------------------------------------------------------------

.PHONY: flow

flow:
	flow/run.sh

# ---- model -------------------------------------------------------------------

MODEL_BUILD := $(BUILD)/model

.PHONY: model model-duty

model: $(MODEL_BUILD)/annexbias_model.osdi

$(MODEL_BUILD)/annexbias_model.osdi: model/annexbias_model.va
	@mkdir -p $(@D)
	openvaf -o $@ $<
	@test -s $@

# Twenty sleep and wake cycles on the model, too long for CI, and the average
# supply current against duty cycle in duty.csv. DUTY_CORNER is one of the
# corners of the locked limits (tt, slow, fast).
DUTY_CORNER ?= tt

model-duty: model seq gates $(NETLISTS)
	@mkdir -p $(MODEL_BUILD)/duty
	cat $(NETLISTS) > $(MODEL_BUILD)/duty/cells.spice
	python3 scripts/model_bench.py --duty --corner $(DUTY_CORNER) \
	    --folder $(MODEL_BUILD)/duty --netlist $(MODEL_BUILD)/duty/cells.spice

# ---- sweeps outside CI -------------------------------------------------------

# Each writes its table to build/sweeps/NAME/spec/table.md. A run that misses
# a row still ends with its table, so the misses can be recorded.
SWEEP_JOBS ?= 6
comma := ,
empty :=
space := $(empty) $(empty)

.PHONY: crossed mismatch-corners enable-samples power powerup trim-spread trim-ends \
        bias-good clk-range step-check

crossed: all
	signoff sim sweeps/crossed.toml loop startup compliance iout enable wake -j $(SWEEP_JOBS) \
	    --corner ss_hot_low,ss_hot_high,ff_cold_low,ff_hot_low,ss_rppd_low,ff_rppd_high \
	    --out $(BUILD)/sweeps/crossed

power: all
	signoff sim sweeps/crossed.toml power -j 3 --corner tt,slow,fast --out $(BUILD)/sweeps/power

# A supply ramp with SLEEP low, which the pins forbid, at three ramp times on
# the gate-level sequencer. A corner takes about 8 minutes for each of the
# 1 and 10 us ramps and 20 minutes for the 100 us ramp, two runs at a time.
# POWERUP_CORNERS=tt,slow,fast runs all three corners.
POWERUP_CORNERS ?= tt

powerup: all
	signoff sim sweeps/powerup.toml powerup -j 2 --corner $(POWERUP_CORNERS) \
	    --at t_ramp=1u,10u,100u --out $(BUILD)/sweeps/powerup

mismatch-corners: all
	signoff sim signoff/annexbias.toml mismatch -j $(SWEEP_JOBS) --corner slow,fast --samples 30 \
	    --out $(BUILD)/sweeps/mismatch

enable-samples: all
	signoff sim sweeps/enable_samples.toml enable -j $(SWEEP_JOBS) --corner slow --samples 30 \
	    --out $(BUILD)/sweeps/enable

SPREAD_CORNERS := $(foreach p,tt ss ff sf fs,$(foreach r,typ bcs wcs,$(p)_rppd_$(r)))
TRIM_ENDS      := $(foreach c,tt slow fast,$(c)_least $(c)_most)

trim-spread: all
	signoff sim sweeps/trim_spread.toml trim -j $(SWEEP_JOBS) --samples 0 \
	    --corner $(subst $(space),$(comma),$(SPREAD_CORNERS)) --out $(BUILD)/sweeps/trim_spread

trim-ends: all
	signoff sim sweeps/trim_ends.toml func wake enable startup -j $(SWEEP_JOBS) \
	    --corner $(subst $(space),$(comma),$(TRIM_ENDS)) --out $(BUILD)/sweeps/trim_ends

bias-good: all
	signoff sim sweeps/bgood.toml trip ref_wake -j 2 --corner tt,slow,fast --out $(BUILD)/sweeps/bgood

clk-range: all
	signoff sim sweeps/clk_range.toml func -j 2 \
	    --corner tt_2mhz,slow_2mhz,fast_2mhz,tt_0p5mhz,slow_0p5mhz,fast_0p5mhz \
	    --out $(BUILD)/sweeps/clk_range

# Every transient bench of CI at typical, with its largest step as written
# and halved. A figure must move by less than a tenth of its margin.
STEP_BENCHES := func supply sleep wake enable startup

step-check: all
	signoff sim signoff/annexbias.toml $(STEP_BENCHES) -j $(SWEEP_JOBS) --corner tt \
	    --at step_scale=1,0.5 --out $(BUILD)/sweeps/step/annexbias
	signoff sim signoff/core.toml core -j 2 --corner tt --at step_scale=1,0.5 \
	    --out $(BUILD)/sweeps/step/core
	signoff sim signoff/ref.toml ref -j 2 --corner tt --at step_scale=1,0.5 \
	    --out $(BUILD)/sweeps/step/ref

# ---- plots -------------------------------------------------------------------

# The datasheet's plots, made outside CI. The benches run one at a time, each at
# one corner, and scripts/plots.py then writes doc/plot_*.png from their data.
# The layout plots need build/layout/ab_core.gds and ab_ref.gds and the duty
# plot the CSV of make model-duty; a missing input fails that plot after the
# others are made.
PLOT_BUILD := $(BUILD)/plots
PLOT_RUNS  := wake_tt enable_tt drift_tt drift_slow drift_fast \
              compliance_tt compliance_slow compliance_fast trim_tt trim_slow trim_fast
PLOT_GDS   := $(BUILD)/layout/ab_core.gds
PLOT_REF   := $(BUILD)/layout/ab_ref.gds
PLOT_DUTY  := $(MODEL_BUILD)/duty/duty.csv

.PHONY: plots

plots: all model-duty
	for run in $(PLOT_RUNS); do \
	    signoff sim signoff/annexbias.toml $${run%_*} --corner $${run##*_} --samples 0 \
	        --out $(PLOT_BUILD)/$$run || exit 1; \
	done
	python3 scripts/plots.py --doc doc --layout $(PLOT_GDS) --ref-layout $(PLOT_REF) --duty $(PLOT_DUTY) \
	    $(PLOT_RUNS:%=$(PLOT_BUILD)/%)

# ---- tests -------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test:
	python3 -m pytest -q tests

# The configurations run side by side, because DRC, LVS and extraction are
# single-threaded while the benches use every core. The macro's takes the
# longest, so the others run at a lower priority on the cores it leaves idle.
# Each run's output is printed whole when it ends, and the target fails if
# any of them failed.
SIGNOFF_NICE := 10

check: test
	+@$(MAKE) --no-print-directory --output-sync=target -k -j$(words $(CONFIGS)) \
	    $(CONFIGS:signoff/%.toml=signoff-%)

signoff-annexbias: SIGNOFF_NICE := 0

signoff-%:
	nice -n $(SIGNOFF_NICE) signoff run signoff/$*.toml

clean:
	rm -rf $(BUILD)
