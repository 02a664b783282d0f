export DESIGN_NAME = cdc_gray
export PLATFORM = sitesync
export PLATFORM_DIR = $(SITESYNC_BLOCK)/platform

export VERILOG_FILES = $(SITESYNC_BLOCK)/rtl/cdc_gray.v
export SDC_FILE = $(SITESYNC_BLOCK)/constraints.sdc

export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4

# The RTL instantiates the output drivers and one tie cell for both constants,
# so the flow keeps them as written instead of removing, splitting and re-inserting them.
export SKIP_REPAIR_TIE_FANOUT = 1
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
