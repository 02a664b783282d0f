SHELL := /bin/bash
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT must name the folder of the process kits)
endif
ifeq ($(FLOW_HOME),)
$(error FLOW_HOME must name the flow folder of OpenROAD-flow-scripts)
endif
PDK ?= sky130A
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
KIT_LIBERTY := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib
BUILD ?= $(CURDIR)/build
CELLS := SI_TAP SI_FILL1 SI_INV_X1 SI_INV_X2 SI_INV_X4 SI_BUF_X2 SI_TIEHL SI_SYNC2_X1 SI_SYNC2R_X1
DEVICE_CELLS := SI_INV_X1 SI_INV_X2 SI_INV_X4 SI_BUF_X2 SI_TIEHL SI_SYNC2_X1 SI_SYNC2R_X1
CONFIG := signoff/sitesync.toml
DEBIAN_PACKAGES := tcl8.6 tcllib make patch diffutils rsync git time python3-numpy python3-pytest
TOOLS := tclsh magic netgen ngspice klayout openroad yosys signoff
PYTHON ?= /usr/bin/python3
export PYTHON
DEPS := $(BUILD)/deps.stamp
BLOCK_RESULTS := $(BUILD)/block/results/sitesync/cdc_gray/base
STAGE = TIMEFORMAT="stage $@: wall %R s, user %U s, system %S s"; time

.PHONY: all deps layout kit site lef block block-check extract metastability liberty lib shift-check corners specify verilog constraints constraints-check leakage leakage-check clock-phases clock-phases-check sizing sizing-check tau-estimate tau-estimate-check clock-energy clock-energy-check kit-window window-table window-check drive drive-check own-tests signoff test clean

all: deps layout lef lib verilog block

# Debian packages, tools, kit, flow and interpreter, checked once per build folder
deps: $(DEPS)

$(DEPS): setup/deps.sh Makefile
	@setup/deps.sh $@ $(PDK) "$(DEBIAN_PACKAGES)" "$(TOOLS)"

kit:
	@test -r $(MAGICRC) || { echo "kit $(PDK): no Magic set-up at $(MAGICRC)"; exit 1; }

layout: deps kit $(CELLS:%=$(BUILD)/gds/%.gds) site

$(BUILD)/gds/%.gds: layout/%.tcl layout/procs.tcl layout/run.tcl tech/rules.tcl
	@mkdir -p $(BUILD)/layout/$*
	@cd $(BUILD)/layout/$* && SITESYNC_BUILD=$(BUILD) SITESYNC_CELL=$* \
		magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/run.tcl \
		</dev/null >magic.log 2>&1 || { grep -h "^error" magic.log; exit 1; }
	@echo "layout $*: $@"

site: $(BUILD)/lef/unitsync.lef

$(BUILD)/lef/unitsync.lef: tech/site.tcl tech/rules.tcl
	@mkdir -p $(dir $@)
	tclsh tech/site.tcl $@

# committed LEF views, which signoff's rebuilt check compares with build/lef
lef: layout
	cp $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/unitsync.lef lef/

# cdc_gray placed and routed by the flow on the project's platform, from
# the committed LEF and tt Liberty and the GDS just drawn
block: $(BLOCK_RESULTS)/6_final.gds

$(BLOCK_RESULTS)/6_final.gds: $(CELLS:%=$(BUILD)/gds/%.gds) block/config.mk block/constraints.sdc $(wildcard block/rtl/*.v block/platform/*) \
		$(CELLS:%=lef/%.lef) lef/unitsync.lef lib/sitesync__tt_025C_1v80.lib tech/rules.tcl
	@rm -rf $(BUILD)/block
	@mkdir -p $(BUILD)/block
	@TIMEFORMAT="stage block: wall %R s, user %U s, system %S s"; time $(MAKE) --no-print-directory -C $(BUILD)/block -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/block/config.mk SITESYNC_BLOCK=$(CURDIR)/block SITESYNC_BUILD=$(BUILD) \
		WORK_HOME=$(BUILD)/block NUM_CORES=$$(nproc) >$(BUILD)/block/flow.txt 2>&1 \
		|| { tail -n 30 $(BUILD)/block/flow.txt; exit 1; }
	@echo "block cdc_gray: $@"

# taps and timing of the routed block at both CI corners
block-check: block
	@rm -f $(BUILD)/block/check.txt
	@BLOCK_RESULTS=$(BLOCK_RESULTS) BLOCK_LIBRARIES=lib BLOCK_REPORT=$(BUILD)/block/check.txt \
		openroad -exit -no_init block/check.tcl >$(BUILD)/block/check_openroad.txt 2>&1 \
		|| { cat $(BUILD)/block/check_openroad.txt; exit 1; }
	@cat $(BUILD)/block/check.txt

# the netlists that the characteriser and the benches simulate
extract: layout
	@signoff extract $(CONFIG) $(DEVICE_CELLS) --to $(BUILD)/extracted >/dev/null

# tau and window of every synchroniser latch at both CI corners
metastability: extract
	@rm -f $(BUILD)/metastability/metastability.tcl
	@$(STAGE) tclsh char/metastability.tcl $(BUILD)/extracted $(BUILD)/metastability

# Liberty at both CI corners
liberty: extract metastability
	@rm -f $(BUILD)/lib/shared_constraints.tcl
	@$(STAGE) tclsh char/char.tcl $(BUILD)/extracted $(BUILD)/lef $(BUILD)/metastability/metastability.tcl $(BUILD)/lib

# each synchroniser's constraint tables against its first-stage variant's
# shifted by the cell's clock insertion
shift-check: liberty
	@tclsh char/shift_check.tcl $(BUILD)/lib/shared_constraints.tcl $(BUILD)/lib

# committed Liberty, which signoff's rebuilt check compares with build/lib
lib: liberty
	cp $(BUILD)/lib/sitesync__*.lib lib/

# Verilog models with the specify numbers of the committed tt Liberty
specify:
	@tclsh char/specify.tcl lib/sitesync__tt_025C_1v80.lib verilog $(BUILD)/verilog

verilog: specify
	cp $(BUILD)/verilog/SI_*.v verilog/

# second simulation of the synchroniser's constraints from the committed Liberty
constraints: extract
	@$(STAGE) tclsh char/second.tcl $(BUILD)/extracted lib $(BUILD)/constraints

constraints-check: constraints
	diff -u doc/constraint_table.rst $(BUILD)/constraints/constraint_table.rst

leakage: extract
	@$(STAGE) tclsh benches/leakage.tcl $(BUILD)/extracted $(BUILD)/leakage

leakage-check: leakage
	diff -u doc/leakage_table.rst $(BUILD)/leakage/leakage_table.rst

# SI_SYNC2R_X1's clkn and clkp at both CI corners
clock-phases: extract
	@rm -f $(BUILD)/clock_phases/clock_phase_table.rst
	@$(STAGE) tclsh benches/clock_phases.tcl $(BUILD)/extracted $(BUILD)/clock_phases

clock-phases-check: clock-phases
	diff -u doc/clock_phase_table.rst $(BUILD)/clock_phases/clock_phase_table.rst

sizing:
	@$(STAGE) tclsh benches/sizing.tcl $(BUILD)/sizing

sizing-check: sizing
	diff -u doc/sizing_table.rst $(BUILD)/sizing/sizing_table.rst

tau-estimate:
	@$(STAGE) tclsh benches/tau_estimate.tcl $(BUILD)/tau_estimate

tau-estimate-check: tau-estimate
	diff -u doc/tau_estimate_table.rst $(BUILD)/tau_estimate/tau_estimate_table.rst

# CLK's internal energy per cycle from the committed Liberty and the kit's
clock-energy:
	@rm -f $(BUILD)/clock_energy/clock_energy_table.rst
	@tclsh benches/clock_energy.tcl lib $(KIT_LIBERTY) $(BUILD)/clock_energy
	cp $(BUILD)/clock_energy/clock_energy_table.rst doc/

clock-energy-check:
	@rm -f $(BUILD)/clock_energy/clock_energy_table.rst
	@tclsh benches/clock_energy.tcl lib $(KIT_LIBERTY) $(BUILD)/clock_energy >/dev/null
	diff -u doc/clock_energy_table.rst $(BUILD)/clock_energy/clock_energy_table.rst

# metastability of the synchronisers and the kit flop at the three other corners
corners: extract
	@$(STAGE) tclsh char/corners.tcl $(BUILD)/extracted $(BUILD)/corners
	cp $(BUILD)/corners/metastability_corners.rst doc/

# the kit flop's first master per data edge and side at both CI corners,
# committed with its generator
kit-window:
	@mkdir -p $(BUILD)/kit_window
	@signoff extract $(CONFIG) sky130_fd_sc_hd__dfrtp_1 --to $(BUILD)/kit_window/extracted \
		--out $(BUILD)/kit_window/extract >/dev/null
	@rm -f $(BUILD)/kit_window/kit_window_table.rst
	@$(STAGE) tclsh char/kit_window.tcl $(BUILD)/kit_window/extracted $(BUILD)/kit_window
	cp $(BUILD)/kit_window/kit_window_table.rst doc/

# each synchroniser's windows beside the kit flop's at one time, from this
# run's metastability figures, with the committed Liberty's window and delay
# checked against the sides
WINDOW_TABLE = tclsh char/window_check.tcl doc/kit_window_table.rst $(BUILD)/metastability/metastability.tcl lib $(BUILD)/window

window-table: metastability
	@rm -f $(BUILD)/window/window_table.rst
	@$(WINDOW_TABLE)
	cp $(BUILD)/window/window_table.rst doc/

window-check: metastability
	@rm -f $(BUILD)/window/window_table.rst
	@$(WINDOW_TABLE) >/dev/null
	diff -u doc/window_table.rst $(BUILD)/window/window_table.rst

drive: layout
	@mkdir -p $(BUILD)/drive
	@signoff extract $(CONFIG) SI_INV_X1 SI_INV_X2 SI_INV_X4 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2 \
		sky130_fd_sc_hd__inv_4 --to $(BUILD)/drive/extracted >/dev/null
	@rm -f $(BUILD)/drive/drive_table.rst
	@$(STAGE) tclsh benches/drive.tcl $(BUILD)/drive/extracted $(BUILD)/lef $(BUILD)/drive

drive-check: drive
	diff -u doc/drive_table.rst $(BUILD)/drive/drive_table.rst

own-tests: extract
	@$(STAGE) tclsh tests/run.tcl

signoff: layout
	@rm -rf $(BUILD)/bench_costs
	@$(STAGE) signoff run $(CONFIG) | tee $(BUILD)/signoff.txt
	@if tail -n 1 $(BUILD)/signoff.txt | grep -qE 'SIGNOFF (FAIL|ERROR)'; then exit 1; fi
	@tail -n 1 $(BUILD)/signoff.txt | grep -qE 'SIGNOFF (PASS|OPEN)'

test: deps layout own-tests window-check clock-energy-check drive-check liberty shift-check specify constraints-check leakage-check clock-phases-check block-check signoff
	@echo "open items in signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
