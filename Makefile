TCLSH ?= tclsh
BUILD := build
CELLS := cam_store cam_xnor cam_xor seg_ctrl ml_sense sl_driver wr_driver wl_driver pre_driver
CELL_NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice)
BENCHES := word_cases delay ml_hold pattern search snm
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells netlists benches demo check test signoff pending clean

all: netlists benches

cells: $(CELL_NETLISTS)

$(BUILD)/cells/%.spice: cells/%.sch gen/netlist.tcl
	$(TCLSH) gen/netlist.tcl $< $(BUILD)/cells

# the compare cells carry their store as a child
$(BUILD)/cells/cam_xnor.spice $(BUILD)/cells/cam_xor.spice: cells/cam_store.sch cells/cam_store.sym

netlists: $(BUILD)/hawcam_row.spice $(BUILD)/hawcam_core.spice

$(BUILD)/hawcam_row.spice: $(CELL_NETLISTS) gen/row.tcl gen/floorplan.tcl gen/spicelib.tcl
	$(TCLSH) gen/row.tcl $(BUILD)/cells $@

$(BUILD)/hawcam_core.spice: $(CELL_NETLISTS) gen/core.tcl gen/spicelib.tcl
	$(TCLSH) gen/core.tcl $(BUILD)/cells $(BUILD)

benches: $(BUILD)/benches/.stamp

$(BUILD)/benches/.stamp: gen/benches.tcl gen/bench_snm.tcl gen/stim.tcl gen/spicelib.tcl
	$(TCLSH) gen/benches.tcl $(BUILD)/benches
	$(TCLSH) gen/bench_snm.tcl $(BUILD)/benches
	touch $@

# the whole core at typical writing and searching the checkerboard, with its flag vectors
DEMO_RUN := $(BUILD)/signoff/hawcam.sim.pattern/spec/pattern/tt

demo: all
	signoff sim signoff/hawcam.toml pattern --corner tt
	$(TCLSH) meas/flags.tcl $(DEMO_RUN)/pattern.txt $(BUILD)/benches/pattern.expect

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
