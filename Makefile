# Gwalen: build, simulate and sign off.
#   make sim    the closed bench at typical (gain error and supply current), after all the set-up
#   make test   the unit tests, then the whole sign-off (signoff run signoff/gwalen.toml)
# Longer records (make them by hand; each writes its result under doc/):
#   make trim-sweep     input current at all 16 trim codes, 1.0 V, typical  -> doc/trim_sweep.md
#   make iin-tolerance  the iin bench with its tolerances halved, typical    -> doc/iin_tolerance.md
#   make inn-trace      the inputs' DC current device by device, typical     -> doc/inn_trace.md
#   make blocks         each block's own bench at the three corners          -> doc/blocks.md
#   make iin-mc         the iin_mc bench over 30 mismatch samples, typical   -> doc/iin_mc.md
#   make iin-mechanism  the input core alone: what sets the spread, typical  -> doc/iin_mechanism.md
#   make r9-check       stability and noise with gb forced (must fail)       -> doc/r9_check.txt
SHELL      := /bin/bash
.SHELLFLAGS := -o pipefail -c
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BLOCKS     := chop_in pair fold stage2 clkdrv ampgen bias lshift
DRAWN      := lshift clkdrv bias ampgen
BUILD      := build
NETLISTS   := $(BLOCKS:%=$(BUILD)/xschem/%.spice)
PYTHON     ?= python3
CONFIG     := signoff/gwalen.toml

.PHONY: all netlists rtl schematics sim test unit signoff trim-sweep iin-tolerance inn-trace iin-mc iin-mechanism blocks r9-check clean
.SECONDEXPANSION:

all: netlists rtl

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt/.ends; the levels above include the leaf as a
# real subcircuit, so the comment marks are taken off and the trailing .end dropped.
$(BUILD)/xschem/%.spice: blocks/$$*/$$*.sch blocks/$$*/$$*.sym
	@mkdir -p $(BUILD)/xschem/raw $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(abspath $(BUILD)/xschem/raw) -N $*.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  $(BUILD)/xschem/raw/$*.spice > $@

# The sequencer, compiled for ngspice's d_cosim (Icarus through ivlng).
rtl: $(BUILD)/rtl/seq.vvp

$(BUILD)/rtl/seq.vvp: rtl/seq.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ $<

# The drawn-from-a-list schematics (lshift, clkdrv, bias, ampgen): redraw after editing a list.
schematics:
	for b in $(DRAWN); do $(PYTHON) tools/schgen.py blocks/$$b/$${b}_devices.py blocks/$$b || exit 1; done

sim: all
	signoff sim $(CONFIG) closed --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

test: all unit signoff

# signoff's summary line shortens a long list of figures, so the run's own output is added to the log.
trim-sweep: all
	signoff sim $(CONFIG) trim_sweep --corner tt | tee $(BUILD)/trim_sweep.log
	cat $(BUILD)/signoff/gwalen.sim.trim_sweep/spec/trim_sweep/tt/command.log >> $(BUILD)/trim_sweep.log
	$(PYTHON) tools/record.py trim-sweep $(BUILD)/trim_sweep.log doc/trim_sweep.md

iin-tolerance: all
	signoff sim $(CONFIG) iin iin_halftol --corner tt | tee $(BUILD)/iin_tolerance.log
	$(PYTHON) tools/record.py iin-tolerance $(BUILD)/iin_tolerance.log doc/iin_tolerance.md

# The bench writes the record itself (its tables need the runs' data, not only the printed figures).
inn-trace: all
	signoff sim $(CONFIG) inn_trace --corner tt | tee $(BUILD)/inn_trace.log

# signoff prints only the spread of the samples, so each sample's own lines are added to the log
# from its run folder. The record is written even when a row misses (signoff's lines on the rows
# are in it), and the target then fails with signoff's status.
IIN_MC      := signoff sim $(CONFIG) iin_mc --corner tt --samples 30
IIN_MC_RUNS := $(BUILD)/signoff/gwalen.sim.iin_mc/spec/iin_mc

iin-mc: all
	echo "command: $(IIN_MC)" > $(BUILD)/iin_mc.log
	$(IIN_MC) | tee -a $(BUILD)/iin_mc.log; status=$$?; \
	for run in $(IIN_MC_RUNS)/*/; do sed "s|^|$$(basename $$run): |" $$run/command.log || exit 1; done >> $(BUILD)/iin_mc.log && \
	$(PYTHON) tools/record.py iin-mc $(BUILD)/iin_mc.log doc/iin_mc.md && exit $$status

blocks: all
	signoff sim $(CONFIG) lshift_blk clkdrv_blk bias_blk ampgen_blk --corner tt,slow,fast | tee $(BUILD)/blocks.log
	signoff sim $(CONFIG) lshift_blk --corner slow --at vdd=3.6 --at vddd=1.08 | tee -a $(BUILD)/blocks.log
	for c in tt slow fast; do signoff sim $(CONFIG) seq_cosim --corner $$c | tee -a $(BUILD)/blocks.log || exit 1; done
	$(PYTHON) tools/record.py blocks $(BUILD)/blocks.log doc/blocks.md

# Both benches must fail here (no figure): the make target succeeds only if signoff sim fails.
r9-check: all
	! signoff sim $(CONFIG) stability noise --corner tt --at force_gb=1 | tee $(BUILD)/r9_check.log
	cp $(BUILD)/r9_check.log doc/r9_check.txt

clean:
	rm -rf $(BUILD)

# The input core alone: each mismatch parameter's share of the input current, and its spread.
CORE_MC := signoff sim $(CONFIG) core_mc --corner tt --samples 30

iin-mechanism: all
	signoff sim $(CONFIG) core_mech --corner tt | tee $(BUILD)/iin_mechanism.log
	echo "command: $(CORE_MC)" >> $(BUILD)/iin_mechanism.log
	$(CORE_MC) | tee -a $(BUILD)/iin_mechanism.log
	$(PYTHON) tools/record.py iin-mechanism $(BUILD)/iin_mechanism.log doc/iin_mechanism.md
