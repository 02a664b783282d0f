export PROCESS = 130

SITESYNC_ROOT := $(abspath $(PLATFORM_DIR)/../..)
SITESYNC_BUILD ?= $(SITESYNC_ROOT)/build
KIT_PLATFORM := $(FLOW_HOME)/platforms/sky130hd

export TECH_LEF = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
export SC_LEF = $(SITESYNC_ROOT)/lef/unitsync.lef
export ADDITIONAL_LEFS = $(wildcard $(SITESYNC_ROOT)/lef/SI_*.lef)
export LIB_FILES = $(SITESYNC_ROOT)/lib/sitesync__tt_025C_1v80.lib
export GDS_FILES = $(wildcard $(SITESYNC_BUILD)/gds/SI_*.gds)

export FILL_CELLS = SI_FILL1
export DONT_USE_CELLS = SI_TAP SI_FILL1
export TAP_CELL_NAME = SI_TAP
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl

export TIEHI_CELL_AND_PORT = SI_TIEHL HI
export TIELO_CELL_AND_PORT = SI_TIEHL LO
export MIN_BUF_CELL_AND_PORTS = SI_BUF_X2 A X
export ABC_DRIVER_CELL = SI_BUF_X2
export ABC_LOAD_IN_FF = 5

export PLACE_SITE = unitsync
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export PLACE_DENSITY ?= 0.50

export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5

export RCX_RULES = $(KIT_PLATFORM)/rcx_patterns.rules
export KLAYOUT_TECH_FILE = $(KIT_PLATFORM)/sky130hd.lyt

export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1
