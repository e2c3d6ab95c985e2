TCLSH ?= tclsh
BUILD := build
CELLS := cam_store cam_xnor cam_xor seg_ctrl ml_sense sl_driver wr_driver wl_driver pre_driver
CELL_NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice)
BENCHES := word_cases delay ml_hold pattern search snm
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_SCRIPTS := $(wildcard layout/*.tcl)

.PHONY: all cells netlists benches layout extracted plots delay-sweep datasheet-plots demo crossings \
	selftest check test signoff pending clean

all: netlists benches layout extracted

cells: $(CELL_NETLISTS)

$(BUILD)/cells/%.spice: cells/%.sch gen/netlist.tcl
	$(TCLSH) gen/netlist.tcl $< $(BUILD)/cells

# the compare cells carry their store as a child
$(BUILD)/cells/cam_xnor.spice $(BUILD)/cells/cam_xor.spice: cells/cam_store.sch cells/cam_store.sym

netlists: $(BUILD)/hawcam_row.spice $(BUILD)/hawcam_core.spice

$(BUILD)/hawcam_row.spice: $(CELL_NETLISTS) gen/row.tcl gen/spicelib.tcl
	$(TCLSH) gen/row.tcl $(BUILD)/cells $@

$(BUILD)/hawcam_core.spice: $(CELL_NETLISTS) gen/core.tcl gen/floorplan.tcl gen/spicelib.tcl
	$(TCLSH) gen/core.tcl $(BUILD)/cells $(BUILD)

benches: $(BENCHES:%=$(BUILD)/benches/.%)

$(BUILD)/benches/.%: gen/bench_%.tcl gen/deck.tcl gen/stim.tcl gen/spicelib.tcl
	$(TCLSH) $< $(BUILD)/benches
	@touch $@

# Magic stops a batch script at its first error and still exits 0, so the log and the GDS decide
layout: $(BUILD)/layout/hawcam_row.gds

$(BUILD)/layout/hawcam_row.gds: $(LAYOUT_SCRIPTS)
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/hawcam_row.tcl \
		</dev/null >magic.log 2>&1
	@if grep -q "^Error" $(@D)/magic.log || ! test -s $@; then \
		echo "layout: Magic failed, see $(@D)/magic.log" >&2; rm -f $@; exit 1; fi
	@grep "^hawcam_row:" $(@D)/magic.log

# the drawn row as the core benches simulate it, with each device's fingers merged into one
extracted: $(BUILD)/hawcam_row_extracted.spice

$(BUILD)/hawcam_row_extracted.spice: $(BUILD)/layout/hawcam_row.gds $(BUILD)/hawcam_row.spice gen/merge_fingers.tcl
	signoff extract signoff/hawcam_row.toml hawcam_row
	$(TCLSH) gen/merge_fingers.tcl $(BUILD)/extracted/hawcam_row.spice $@

# layout pictures for the documents, committed with this rule as their generator
PYTHON_EXE ?= python3
plots: doc/hawcam_row.png doc/hawcam_row_detail.png

doc/hawcam_row.png: $(BUILD)/layout/hawcam_row.gds doc/plot_layout.py
	$(PYTHON_EXE) doc/plot_layout.py $< $@

doc/hawcam_row_detail.png: $(BUILD)/layout/hawcam_row.gds doc/plot_layout.py
	$(PYTHON_EXE) doc/plot_layout.py $< $@ 15 45

# case 8 delay of the extracted row at every corner and three temperatures, for the datasheet
SWEEP := $(BUILD)/sweep
delay-sweep: all
	@set -e; for corner in tt ss ff sf fs; do \
		signoff sim signoff/hawcam.toml delay --corner $$corner --at temp=-20,27,85 \
			--out $(SWEEP)/delay_$$corner; done

# datasheet pictures from a whole signoff run and the delay sweep, committed with this rule as
# their generator
RUN ?= $(BUILD)/signoff/hawcam
datasheet-plots:
	$(TCLSH) doc/plot_datasheet.tcl $(RUN) $(SWEEP) doc

# the whole core at typical writing and searching the checkerboard, with its flag vectors
DEMO_RUN := $(BUILD)/signoff/hawcam.sim.pattern/spec/pattern/tt

demo: all
	signoff sim signoff/hawcam.toml pattern --corner tt
	cat $(DEMO_RUN)/command.log

# the whole test sequence on the transistor core at typical, outside CI (about 30 minutes)
selftest: netlists extracted
	$(TCLSH) gen/run_selftest.tcl whole

# each block's shortest bench at the crossings of the supply and temperature ranges, outside CI
crossings: all
	$(TCLSH) gen/crossings.tcl

test:
	$(TCLSH) tests/all.tcl

# every configuration whole, then the open items
signoff: all
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

check: all signoff pending test

clean:
	rm -rf $(BUILD)
