# ------------------------------------------------------------------------------
# Makefile  annexbias build, netlists and tests
# ------------------------------------------------------------------------------

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD    := build
LEAVES   := $(basename $(notdir $(wildcard design/*.sch)))
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

.PHONY: all schematics seq test clean

all: schematics seq

# ---- xschem leaves -----------------------------------------------------------

schematics: $(NETLISTS)

$(BUILD)/xschem/%.spice: design/%.sch design/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1' \
	    --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@

# ---- tests -------------------------------------------------------------------

test:
	python3 -m pytest -q tests

clean:
	rm -rf $(BUILD)
