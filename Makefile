TCLSH ?= tclsh
BUILD := build
CELLS := cam_store cam_xnor cam_xor seg_ctrl ml_sense sl_driver wr_driver wl_driver pre_driver
CELL_NETLISTS := $(CELLS:%=$(BUILD)/cells/%.spice)
BENCHES := word_cases delay ml_hold pattern search snm core_cases
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_SCRIPTS := $(wildcard layout/*.tcl)

RUNS := $(CONFIGS:signoff/%.toml=signoff-%)

.PHONY: all cells netlists benches layout extracted plots delay-sweep datasheet-plots demo crossings $(RUNS) \
	selftest check test signoff pending clean

all: layout extracted netlists benches

cells: $(CELL_NETLISTS)

$(BUILD)/cells/%.spice: cells/%.sch gen/netlist.tcl
	$(TCLSH) gen/netlist.tcl $< $(BUILD)/cells

# the compare cells carry their store as a child
$(BUILD)/cells/cam_xnor.spice $(BUILD)/cells/cam_xor.spice: cells/cam_store.sch cells/cam_store.sym

netlists: $(BUILD)/hawcam_row.spice $(BUILD)/hawcam_core_schematic.spice $(BUILD)/hawcam_core.spice

$(BUILD)/hawcam_row.spice: $(CELL_NETLISTS) gen/row.tcl gen/spicelib.tcl
	$(TCLSH) gen/row.tcl $(BUILD)/cells $@

# the drivers and the whole core without wires, as the drawn core is compared with it
$(BUILD)/hawcam_core_schematic.spice: $(CELL_NETLISTS) $(BUILD)/hawcam_row.spice gen/core.tcl \
		gen/spicelib.tcl gen/wires.tcl
	$(TCLSH) gen/core.tcl $(BUILD)/cells $(BUILD)

# the core for the benches, with the wires between its blocks measured on the drawn core
$(BUILD)/hawcam_core.spice: $(BUILD)/hawcam_core_schematic.spice $(BUILD)/core_wires.txt
	$(TCLSH) gen/core.tcl $(BUILD)/cells $(BUILD) $(BUILD)/core_wires.txt

benches: $(BENCHES:%=$(BUILD)/benches/.%)

$(BUILD)/benches/.%: gen/bench_%.tcl gen/deck.tcl gen/stim.tcl gen/spicelib.tcl gen/wires.tcl \
		$(BUILD)/core_wires.txt
	$(TCLSH) $< $(BUILD)/benches
	@touch $@

# One Magic run draws the tiles and the row, and one the tiles, the row, the drivers and the
# core, which also writes the core's abstract and each driver alone. Magic stops a batch script
# at its first error and still exits 0, so the log and the GDS decide.
LAYOUT := $(BUILD)/layout
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
layout: $(LAYOUT)/hawcam_row.gds $(LAYOUT)/hawcam_core.gds

$(LAYOUT)/hawcam_row.gds: $(LAYOUT_SCRIPTS)
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && $(MAGIC) $(CURDIR)/layout/hawcam_row.tcl </dev/null >magic.log 2>&1
	@if grep -q "^Error" $(@D)/magic.log || ! test -s $@; then \
		echo "layout: Magic failed, see $(@D)/magic.log" >&2; rm -f $@; exit 1; fi
	@grep "^hawcam_row:" $(@D)/magic.log

$(LAYOUT)/hawcam_core.gds: $(LAYOUT_SCRIPTS)
	@mkdir -p $(@D)
	rm -f $@ $(@D)/hawcam_core.lef
	cd $(@D) && $(MAGIC) $(CURDIR)/layout/hawcam_core.tcl </dev/null >core.log 2>&1
	@if grep -q "^Error" $(@D)/core.log || ! test -s $@ || ! test -s $(@D)/hawcam_core.lef; then \
		echo "layout: Magic failed, see $(@D)/core.log" >&2; rm -f $@; exit 1; fi
	@grep "^hawcam_core:" $(@D)/core.log

$(LAYOUT)/sl_driver.gds $(LAYOUT)/pre_driver.gds: $(LAYOUT)/hawcam_core.gds

# the drawn blocks as the benches simulate them, with each device's fingers merged into one
extracted: $(BUILD)/hawcam_row_extracted.spice $(BUILD)/sl_driver_extracted.spice \
	$(BUILD)/pre_driver_extracted.spice $(BUILD)/hawcam_core_extracted.spice

$(BUILD)/extracted/hawcam_row.spice: $(LAYOUT)/hawcam_row.gds $(BUILD)/hawcam_row.spice
	signoff extract signoff/hawcam_row.toml hawcam_row

$(BUILD)/extracted/sl_driver.spice $(BUILD)/extracted/pre_driver.spice &: $(LAYOUT)/hawcam_core.gds \
		$(CELL_NETLISTS)
	signoff extract signoff/hawcam_core.toml sl_driver pre_driver -D core_netlist=

$(BUILD)/extracted/hawcam_core.spice: $(LAYOUT)/hawcam_core.gds $(BUILD)/hawcam_core_schematic.spice
	signoff extract signoff/hawcam_core.toml hawcam_core -D core_netlist=

$(BUILD)/%_extracted.spice: $(BUILD)/extracted/%.spice gen/merge_fingers.tcl
	$(TCLSH) gen/merge_fingers.tcl $< $@

# wiring between the blocks: the extracted core less what the drawn leaves of the benches carry
$(BUILD)/core_wires.txt: $(BUILD)/extracted/hawcam_core.spice $(BUILD)/extracted/hawcam_row.spice \
		$(BUILD)/extracted/sl_driver.spice $(BUILD)/extracted/pre_driver.spice meas/core_wires.tcl
	$(TCLSH) meas/core_wires.tcl $(BUILD)/hawcam_core_schematic.spice $(BUILD)/extracted/hawcam_core.spice \
		$(BUILD)/extracted/hawcam_row.spice $(BUILD)/extracted/sl_driver.spice \
		$(BUILD)/extracted/pre_driver.spice > $@.tmp
	mv $@.tmp $@

# layout pictures for the documents, committed with this rule as their generator
PYTHON_EXE ?= python3
plots: doc/hawcam_row.png doc/hawcam_row_detail.png doc/hawcam_core.png

doc/hawcam_row.png: $(BUILD)/layout/hawcam_row.gds doc/plot_layout.py
	$(PYTHON_EXE) doc/plot_layout.py $< $@

doc/hawcam_row_detail.png: $(BUILD)/layout/hawcam_row.gds doc/plot_layout.py
	$(PYTHON_EXE) doc/plot_layout.py $< $@ 15 45

doc/hawcam_core.png: $(BUILD)/layout/hawcam_core.gds doc/plot_layout.py
	$(PYTHON_EXE) doc/plot_layout.py $< $@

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

# every configuration whole, side by side so that the short ones fill the cores that the main
# one leaves idle at its end; each log is printed whole once its run ends. The runs leave make's
# job server behind, because the flow and the faults' builds call make themselves and the flow
# breaks when its steps run side by side.
signoff: all
	@$(MAKE) --no-print-directory -j $(words $(RUNS)) $(RUNS)

$(RUNS): signoff-%:
	@mkdir -p $(BUILD); status=0; \
		env -u MAKEFLAGS -u MFLAGS signoff run signoff/$*.toml > $(BUILD)/signoff-$*.log 2>&1 || status=$$?; \
		cat $(BUILD)/signoff-$*.log; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

check: all signoff pending test

clean:
	rm -rf $(BUILD)
