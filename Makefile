SHELL      := /bin/bash
.SHELLFLAGS := -o pipefail -c
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BLOCKS     := chop_in pair fold stage2 clkdrv ampgen bias lshift
BUILD      := build
NETLISTS   := $(BLOCKS:%=$(BUILD)/xschem/%.spice)
PYTHON     ?= python3
CONFIG     := signoff/gwalen.toml

.PHONY: all netlists rtl layout layout-png plots schematic-png redraw-equiv sim test unit signoff trim-sweep iin-tolerance inn-trace iin-mc iin-mechanism blocks r9-check least-gain clean
.SECONDEXPANSION:

all: netlists rtl layout

netlists: $(NETLISTS) $(BUILD)/xschem/front.spice

# The drawn core's schematic: its two leaves and the hand-written level above them, in one file.
$(BUILD)/xschem/front.spice: $(BUILD)/xschem/chop_in.spice $(BUILD)/xschem/pair.spice netlist/front.spice
	cat $^ > $@

# xschem comments out the top cell's .subckt/.ends; the levels above include the leaf as a
# real subcircuit, so the comment marks are taken off and the trailing .end dropped.
$(BUILD)/xschem/%.spice: blocks/$$*/$$*.sch blocks/$$*/$$*.sym
	@mkdir -p $(BUILD)/xschem/raw $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(abspath $(BUILD)/xschem/raw) -N $*.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  $(BUILD)/xschem/raw/$*.spice > $@

# The drawn core: its resistors from the kit's KLayout PCells, then the cell in Magic (layout/front.tcl
# writes build/layout/front.gds last, so a run that stops early leaves no GDS and make fails).
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: $(BUILD)/layout/front.gds

$(BUILD)/layout/res_cells.gds: layout/res_cells.py
	@mkdir -p $(BUILD)/layout
	klayout -b -r $<
	test -s $@

$(BUILD)/layout/front.gds: layout/front.tcl $(BUILD)/layout/res_cells.gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(BUILD)/layout/front.log 2>&1
	test -s $@ || { tail -20 $(BUILD)/layout/front.log; exit 1; }

# The layout's picture in the README (drawn from the GDS by KLayout; committed).
layout-png: $(BUILD)/layout/front.gds
	klayout -b -r tools/layout_png.py -rd gds=$< -rd png=doc/img/front_layout.png

# The sequencer, compiled for ngspice's d_cosim (Icarus through ivlng).
rtl: $(BUILD)/rtl/seq.vvp

$(BUILD)/rtl/seq.vvp: rtl/seq.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ $<

# The sequencer through the stock flow, as the seq_flow bench runs it, with its record and picture.
.PHONY: seq-flow
seq-flow:
	$(PYTHON) benches/seq_flow.py --out $(BUILD)/seq_flow --record doc/seq_flow.md --png doc/img/seq_layout.png

# The datasheet's curves from a finished run of the whole IP's configuration (RUN: its folder; NAME:
# the run's letter in the README's results). The noise curve reruns that run's noise decks, swept.
RUN ?= $(BUILD)/signoff/gwalen
plots:
	test -n "$(NAME)" || { echo "usage: make plots NAME=<run> [RUN=<folder>]"; exit 1; }
	$(PYTHON) tools/plots.py $(RUN) $(NAME)
	$(PYTHON) tools/noise_density.py $(RUN) $(NAME) doc/img/noise_density.png

# Each leaf's schematic as a PNG for the datasheet (xschem's own SVG export).
schematic-png:
	$(PYTHON) tools/sch_png.py doc/img $(BLOCKS)

# The redrawn schematics against the label grids of commit REF, compared by netgen -> doc/redraw_equiv.md
REF ?= 1a11bcb
redraw-equiv:
	$(PYTHON) tools/redraw_equiv.py $(REF) doc/redraw_equiv.md $(BLOCKS)

sim: all
	signoff sim $(CONFIG) closed --corner tt

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/: the drawn core (front) first, then the whole IP; each prints its
# own verdict, and the target fails if either does.
signoff: all
	status=0; \
	signoff run signoff/front.toml || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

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
	signoff sim $(CONFIG) inn_trace --corner tt --schematic | tee $(BUILD)/inn_trace.log

# signoff prints only the samples' spread, so each sample's own lines are added from its run folder.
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
	for c in tt slow fast; do signoff sim $(CONFIG) seq_cosim seq_duty40 seq_duty60 --corner $$c | tee -a $(BUILD)/blocks.log || exit 1; done
	$(PYTHON) tools/record.py blocks $(BUILD)/blocks.log doc/blocks.md

# Corner crossings (benches/crossings.toml). startup, stability and noise stand for chop_in, pair,
# fold and stage2, which have no bench of their own. Each run's own lines go into the log, since
# signoff shortens them, and the record is written even when a bench fails.
.PHONY: crossings
CROSS      := signoff sim benches/crossings.toml -j 3
CROSS_B    := lshift_blk clkdrv_blk bias_blk ampgen_blk swron_blk
CROSS_A    := startup stability noise
CROSS_LOG  := $(BUILD)/crossings.log
CROSS_OUT  := $(BUILD)/signoff/crossings

crossings: all
	rm -rf $(CROSS_OUT) && mkdir -p $(CROSS_OUT) && : > $(CROSS_LOG); status=0; \
	cross() { out=$(CROSS_OUT)/$$1; shift; echo "command: $(CROSS) $$*" >> $(CROSS_LOG); \
	  $(CROSS) "$$@" --out $$out | tee -a $(CROSS_LOG) || status=1; \
	  for dir in $$out/spec/*/*/; do run=$${dir#$$out/spec/}; run=$${run%/}; \
	    cat $$dir/run.log $$(ls $$dir/post.log 2>/dev/null) | grep -E '^[A-Za-z_][A-Za-z0-9_]* = |^Error' | sed "s|^|$$run: |"; done >> $(CROSS_LOG); }; \
	cross ss_cold_3v6 $(CROSS_B) --corner ss_cold_3v6; \
	cross ss_cold_3v6_vddd lshift_blk --corner ss_cold_3v6 --at vddd=1.32; \
	cross ff_hot_3v0 $(CROSS_B) --corner ff_hot_3v0; \
	cross ff_rescap_wcs $(filter-out swron_blk,$(CROSS_B)) --corner ff_rescap_wcs --at vdd=3.6,3.0; \
	cross ff_rescap_wcs_sw swron_blk --corner ff_rescap_wcs; \
	cross ss_rescap_bcs $(CROSS_B) --corner ss_rescap_bcs; \
	for c in ss_cold_3v6 ff_hot_3v0 ff_rescap_wcs ss_rescap_bcs; do cross analog_$$c $(CROSS_A) --corner $$c; done; \
	$(PYTHON) tools/record.py crossings $(CROSS_LOG) doc/crossings.md && exit $$status

# Both benches must fail here (no figure): the make target succeeds only if signoff sim fails.
r9-check: all
	! signoff sim $(CONFIG) stability noise --corner tt --at force_gb=1 | tee $(BUILD)/r9_check.log
	cp $(BUILD)/r9_check.log doc/r9_check.txt

clean:
	rm -rf $(BUILD)

# The input core alone: each mismatch parameter's share of the input current, and its spread.
CORE_MC := signoff sim $(CONFIG) core_mc --corner tt --samples 30 --schematic

iin-mechanism: all
	signoff sim $(CONFIG) core_mech --corner tt --schematic | tee $(BUILD)/iin_mechanism.log
	echo "command: $(CORE_MC)" >> $(BUILD)/iin_mechanism.log
	$(CORE_MC) | tee -a $(BUILD)/iin_mechanism.log
	$(PYTHON) tools/record.py iin-mechanism $(BUILD)/iin_mechanism.log doc/iin_mechanism.md

# Design review R1: 1 mV on one gate of the fold, then the folding-node dips at slow and fast.
.PHONY: r1-check trim-ends
R1_LOG     := $(BUILD)/r1_check.log
R1_OUT     := $(BUILD)/signoff/r1_check

r1-check: all
	rm -rf $(R1_OUT) && mkdir -p $(R1_OUT) && : > $(R1_LOG); status=0; \
	r1() { out=$(R1_OUT)/$$1; shift; echo "command: signoff sim $(CONFIG) $$*" >> $(R1_LOG); \
	  signoff sim $(CONFIG) "$$@" --out $$out | tee -a $(R1_LOG) || status=1; \
	  for log in $$out/spec/*/*/command.log; do run=$${log#$$out/spec/}; run=$${run%/command.log}; \
	    sed "s|^|$$run: |" $$log || status=1; done >> $(R1_LOG); }; \
	r1 fold r1_fold --corner tt; \
	r1 dip r1_dip --corner slow,fast; \
	$(PYTHON) tools/record.py r1-check $(R1_LOG) doc/r1_check.md && exit $$status

# Design review R2: codes 0, the held code and 15 at slow and fast.
TE_LOG     := $(BUILD)/trim_ends.log
TE_OUT     := $(BUILD)/signoff/trim_ends

trim-ends: all
	rm -rf $(TE_OUT) && mkdir -p $(TE_OUT) && : > $(TE_LOG); status=0; \
	for c in slow fast; do out=$(TE_OUT)/$$c; echo "command: signoff sim $(CONFIG) trim_ends --corner $$c" >> $(TE_LOG); \
	  signoff sim $(CONFIG) trim_ends --corner $$c --out $$out | tee -a $(TE_LOG) || status=1; \
	  sed "s|^|trim_ends/$$c: |" $$out/spec/trim_ends/$$c/command.log >> $(TE_LOG) || status=1; done; \
	$(PYTHON) tools/record.py trim-ends $(TE_LOG) doc/trim_ends.md && exit $$status

# Design review R29: the iin and offset benches' windows, read from longer runs.
.PHONY: iin-window offset-window
WIN_LOG := $(BUILD)/iin_window.log
WIN_OUT := $(BUILD)/signoff/iin_window
OFFW_LOG := $(BUILD)/offset_window.log
OFFW_CMD := signoff sim $(CONFIG) offset_window --corner tt --samples 6 -j 4
OFFW_OUT := $(BUILD)/signoff/offset_window

iin-window: all
	rm -rf $(WIN_OUT) && : > $(WIN_LOG); status=0; \
	for c in tt slow fast; do out=$(WIN_OUT)/$$c; echo "command: signoff sim $(CONFIG) iin_window --corner $$c" >> $(WIN_LOG); \
	  signoff sim $(CONFIG) iin_window --corner $$c --out $$out | tee -a $(WIN_LOG) || status=1; \
	  sed "s|^|iin_window/$$c: |" $$out/spec/iin_window/$$c/command.log >> $(WIN_LOG) || status=1; done; \
	$(PYTHON) tools/record.py iin-window $(WIN_LOG) doc/iin_window.md && exit $$status

offset-window: all
	rm -rf $(OFFW_OUT) && echo "command: $(OFFW_CMD)" > $(OFFW_LOG); \
	$(OFFW_CMD) --out $(OFFW_OUT) | tee -a $(OFFW_LOG); status=$$?; \
	for run in $(OFFW_OUT)/spec/offset_window/*/; do sed "s|^|offset_window/$$(basename $$run): |" $$run/command.log || exit 1; done >> $(OFFW_LOG) && \
	$(PYTHON) tools/record.py offset-window $(OFFW_LOG) doc/offset_window.md && exit $$status

# Offset and ripple over ten samples; the model's error budget reads the record (design review R41, R47).
.PHONY: offset-mc
OMC_OUT := $(BUILD)/signoff/offset_mc

offset-mc: all
	signoff sim $(CONFIG) offset --corner tt --samples 10 -j 3 --out $(OMC_OUT) | tee $(BUILD)/offset_mc.log; \
	status=$$?; $(PYTHON) tools/offset_mc.py $(OMC_OUT) doc/offset_mc.md && exit $$status

# Design review R51: the model bench with its tolerances halved. The record is the agreement row's
# floor, which benches/model.py reads.
.PHONY: model-resolution
MRES_OUT := $(BUILD)/signoff/model_resolution

model-resolution: all
	rm -rf $(MRES_OUT) && mkdir -p $(MRES_OUT); export CORE_JOBS=2; \
	for c in tt slow fast; do \
	  signoff sim $(CONFIG) model_nominal --corner $$c --out $(MRES_OUT)/nominal_$$c > $(MRES_OUT)/nominal_$$c.log 2>&1 & \
	  signoff sim $(CONFIG) model_halftol --corner $$c --out $(MRES_OUT)/halftol_$$c > $(MRES_OUT)/halftol_$$c.log 2>&1 & \
	  wait; done; \
	cat $(MRES_OUT)/*.log; $(PYTHON) tools/model_resolution.py $(MRES_OUT)

# The model's records. Its fits at the three corners are make model-resolution's CI-tolerance runs.
# The wake-up runs with 20 and 35 pF from the pad go to 430 us: the bench's 340 us holds only its own
# electrode's settling. A crossing where the fit fails is recorded and does not fail the target.
.PHONY: model-records
MR_OUT  := $(BUILD)/signoff/model_records
MR_WAKE := tt:20 slow:5 slow:20 slow:35

model-records: all
	for c in tt slow fast; do test -s $(MRES_OUT)/nominal_$$c/spec/model_nominal/$$c/model_fit.json || \
	  { echo "model-records: no fit at $$c under $(MRES_OUT): run make model-resolution first"; exit 1; }; done
	rm -rf $(MR_OUT) && mkdir -p $(MR_OUT); status=0; export CORE_JOBS=2; \
	for x in ss_cold_3v6 ff_hot_3v0; do signoff sim benches/crossings.toml model_fit --corner $$x --out $(MR_OUT)/cross_$$x > $(MR_OUT)/cross_$$x.log 2>&1 & done; \
	wait; for x in ff_rescap_wcs ss_rescap_bcs; do signoff sim benches/crossings.toml model_fit --corner $$x --out $(MR_OUT)/cross_$$x > $(MR_OUT)/cross_$$x.log 2>&1 & done; \
	wait; grep -h "model_fit" $(MR_OUT)/cross_*.log; \
	signoff sim $(CONFIG) iin --corner tt,slow,fast -j 3 --out $(MR_OUT)/iin > $(MR_OUT)/iin.log 2>&1 & \
	signoff sim $(CONFIG) vdrop --corner tt --out $(MR_OUT)/vdrop > $(MR_OUT)/vdrop.log 2>&1 & \
	for w in $(MR_WAKE); do c=$${w%:*}; cp=$${w#*:}; \
	  signoff sim $(CONFIG) wakeup --corner $$c --at src_cp=$${cp}e-12 --at t_stop=430e-6 --out $(MR_OUT)/wake_$${c}_cp$$cp > $(MR_OUT)/wake_$${c}_cp$$cp.log 2>&1 & done; \
	wait; cat $(MR_OUT)/iin.log $(MR_OUT)/vdrop.log; grep -q "vdrop_pa" $(MR_OUT)/vdrop/spec/vdrop/tt/command.log || status=1; \
	$(PYTHON) tools/model_records.py $(MR_OUT) $(MRES_OUT) && exit $$status

# Design review R17, R27: the stability loop at gains 1 to 100.
LG_CMD := signoff sim $(CONFIG) stability_gain --corner tt,slow,fast -j 3
LG_LOG := $(BUILD)/least_gain.log
LG_OUT := $(BUILD)/signoff/least_gain

least-gain: all
	rm -rf $(LG_OUT) && echo "command: $(LG_CMD)" > $(LG_LOG); \
	$(LG_CMD) --out $(LG_OUT) | tee -a $(LG_LOG); status=$$?; \
	for c in tt slow fast; do sed "s|^|stability_gain/$$c: |" $(LG_OUT)/spec/stability_gain/$$c/command.log || exit 1; done >> $(LG_LOG) && \
	$(PYTHON) tools/record.py least-gain $(LG_LOG) doc/least_gain.md && \
	$(PYTHON) tools/plot_least_gain.py $(LG_OUT) $(LG_LOG) doc/img/loop_least_gain.png && exit $$status

# Design review R29, R34: the records behind the cuts of CI's time.
.PHONY: closed-window wakeup-window iin-window-point
CW_LOG := $(BUILD)/closed_window.log
CW_OUT := $(BUILD)/signoff/closed_window
WW_LOG := $(BUILD)/wakeup_window.log
WW_OUT := $(BUILD)/signoff/wakeup_window
WW_RUNS := wakeup_window:tt wakeup_window:slow wakeup_window:fast wakeup_early_window:slow
IWP_LOG := $(BUILD)/iin_window_point.log
IWP_NOM := signoff sim $(CONFIG) iin_window_point --corner tt
IWP_MC  := signoff sim $(CONFIG) iin_window_point --corner tt --samples 6 -j 3
IWP_OUT := $(BUILD)/signoff/iin_window_point

closed-window: all
	rm -rf $(CW_OUT) && : > $(CW_LOG); status=0; \
	for c in tt; do out=$(CW_OUT)/$$c; echo "command: signoff sim $(CONFIG) closed_window --corner $$c" >> $(CW_LOG); \
	  signoff sim $(CONFIG) closed_window --corner $$c --out $$out | tee -a $(CW_LOG) || status=1; \
	  sed "s|^|closed_window/$$c: |" $$out/spec/closed_window/$$c/command.log >> $(CW_LOG) || status=1; done; \
	$(PYTHON) tools/record.py closed-window $(CW_LOG) doc/closed_window.md && exit $$status

wakeup-window: all
	rm -rf $(WW_OUT) && : > $(WW_LOG); status=0; \
	for r in $(WW_RUNS); do b=$${r%:*}; c=$${r#*:}; out=$(WW_OUT)/$${b}_$$c; \
	  echo "command: signoff sim $(CONFIG) $$b --corner $$c" >> $(WW_LOG); \
	  signoff sim $(CONFIG) $$b --corner $$c --out $$out | tee -a $(WW_LOG) || status=1; \
	  sed "s|^|$$b/$$c: |" $$out/spec/$$b/$$c/command.log >> $(WW_LOG) || status=1; done; \
	$(PYTHON) tools/record.py wakeup-window $(WW_LOG) doc/wakeup_window.md && exit $$status

iin-window-point: all
	rm -rf $(IWP_OUT) && : > $(IWP_LOG); status=0; \
	echo "command: $(IWP_NOM)" >> $(IWP_LOG); $(IWP_NOM) --out $(IWP_OUT)/nominal | tee -a $(IWP_LOG) || status=1; \
	echo "command: $(IWP_MC)" >> $(IWP_LOG); $(IWP_MC) --out $(IWP_OUT)/mc | tee -a $(IWP_LOG) || status=1; \
	for run in $(IWP_OUT)/*/spec/iin_window_point/*/; do sed "s|^|iin_window_point/$$(basename $$run): |" $$run/command.log || exit 1; done >> $(IWP_LOG) && \
	$(PYTHON) tools/record.py iin-window-point $(IWP_LOG) doc/iin_window_point.md && exit $$status

# Wake-up over the pin's common-mode and output ranges at the three corners, the bottom case at the
# corner crossings, and on mismatch samples at typical (outside CI; CI runs the bottom case alone).
.PHONY: wakeup-range
WR_LOG := $(BUILD)/wakeup_range.log
WR_OUT := $(BUILD)/signoff/wakeup_range

wakeup-range: all
	rm -rf $(WR_OUT) && mkdir -p $(WR_OUT) && : > $(WR_LOG); status=0; \
	wr() { tag=$$1; shift; echo "command: signoff sim $$*" >> $(WR_LOG); \
	  signoff sim "$$@" --out $(WR_OUT)/$$tag | tee -a $(WR_LOG) || status=1; \
	  for dir in $(WR_OUT)/$$tag/spec/*/*/; do run=$${dir#$(WR_OUT)/$$tag/spec/}; run=$${run%/}; \
	    cat $$dir/post.log 2>/dev/null | grep -E '^[A-Za-z_][A-Za-z0-9_]* = |no figure' | sed "s|^|$$tag/$$run: |"; done >> $(WR_LOG); }; \
	wr range $(CONFIG) wakeup_low --corner tt,slow,fast --at vcm=0.5,1.6 --at vout=0.3,2.7 -j 6; \
	wr early $(CONFIG) wakeup_low_early --corner tt,slow,fast -j 3; \
	wr crossings benches/crossings.toml wakeup_low --corner ss_cold_3v6,ff_hot_3v0,ff_rescap_wcs,ss_rescap_bcs -j 4; \
	wr mismatch $(CONFIG) wakeup_low --corner tt --samples 5 -j 5; \
	$(PYTHON) tools/record.py wakeup-range $(WR_LOG) doc/wakeup_range.md && exit $$status
