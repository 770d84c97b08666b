# ----------------------------------------------------------------------------
# config.mk                        stock flow settings for the trim search
# ----------------------------------------------------------------------------

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
KIT_LIB      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME        = trim_search
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/trim_search.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/trim_search.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock default reads the SDC's period, in ns, as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# ---------------------------------------------------------------- corners
# The slow and fast views bound the product's 1.71 to 1.89 V and 0 to 70 C.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.55

# ---------------------------------------------------------------- repair
export HOLD_SLACK_MARGIN  = 0.15
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100
