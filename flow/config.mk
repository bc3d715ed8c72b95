export DESIGN_NAME = dilstim_seq
export PLATFORM    = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(PROJECT_DIR)/rtl/dilstim_seq.sv $(PROJECT_DIR)/rtl/dilstim_clock_gate.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# At 1.6 V these cells are slower at -40 C than at 100 C, so the slow corner is the cold
# one. The kit has no library above 1.95 V, which stands in for the 1.98 V top of vddl.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The kit's ss model of the hvt PMOS of 0.42/0.5 in dlygate4sd3_1 fails ngspice's own
# parameter check (Dsub negative, Pclm not positive), and at ss, 85 C and 1.62 V two of
# these hold cells drew 0.78 uA in the standby bench; no other cell has that device
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd3_1

# en gates the clock, and report_checks from en never returns
export SKIP_REPORT_METRICS = 1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export OR_SEED = 1
