# Gwalen: build, simulate and sign off.  `make sim` runs the closed bench at typical;
# `make test` runs the unit tests and then the whole sign-off.
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BLOCKS     := chop_in pair fold stage2 clkdrv ampgen bias lshift
BUILD      := build
NETLISTS   := $(BLOCKS:%=$(BUILD)/xschem/%.spice)
PYTHON     ?= python3

.PHONY: all netlists rtl clean
.SECONDEXPANSION:

all: netlists rtl

netlists: $(NETLISTS)

# The sequencer, compiled for ngspice's d_cosim (Icarus through ivlng).
rtl: $(BUILD)/rtl/seq.vvp

$(BUILD)/rtl/seq.vvp: rtl/seq.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $<

# xschem comments out the top cell's .subckt/.ends; the levels above include the leaf as a
# real subcircuit, so the comment marks are taken off and the trailing .end dropped.
$(BUILD)/xschem/%.spice: blocks/$$*/$$*.sch blocks/$$*/$$*.sym
	@mkdir -p $(BUILD)/xschem/raw $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(abspath $(BUILD)/xschem/raw) -N $*.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  $(BUILD)/xschem/raw/$*.spice > $@

clean:
	rm -rf $(BUILD)
