# gain_register on sky130hd

# Take the project root from flow/run.tcl, or two folders up for a run by hand
ifeq ($(origin GAINSTEP_ROOT),undefined)
  GAINSTEP_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../..)
endif
export GAINSTEP_ROOT

export DESIGN_NAME = gain_register
export PLATFORM    = sky130hd

# The register alone: the co-simulation wrapper is for ngspice, not for the chip
export VERILOG_FILES = $(GAINSTEP_ROOT)/logic/gain_register.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = $(GAINSTEP_ROOT)/flow/gain_register/constraint.sdc

# The SDC again once the clock tree is built, so that the port budgets count
# from the clock's arrival at the registers. The flow unsets SDC_FILE by then.
export GAINSTEP_SDC = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(GAINSTEP_ROOT)/flow/gain_register/post_cts.tcl

# Both library corners in every repair: slow for setup, fast for hold. Slow is
# ss at 100 C and 1.60 V and fast is ff at -40 C and 1.95 V, the kit's nearest
# to the supply range of 1.62 to 1.98 V and -40 to 125 C.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# About forty cells besides taps and fill, a fifth of a 50 um core; the 60 um
# die leaves room for the power grid's straps and the fifteen pins
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55

# Fixed seed and two threads, so that a run repeats
export OR_SEED = 1
export NUM_CORES = 2
