# ustro_logic on the stock ORFS flow, ASAP7 LVT cells
export PLATFORM = asap7
export ASAP7_USE_VT = LVT
export DESIGN_NAME = ustro_logic
export DESIGN_NICKNAME = ustro_logic

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(USTRO_ROOT)/rtl/*.sv))
export SDC_FILE = $(USTRO_ROOT)/flow/constraints.sdc

# Adders go through ABC rather than the kit's ripple full-adder map. The trim decision runs
# through a counter and a compare in one word clock, and repair_timing stopped with ODB-1200 on
# the half-adder cells' second output.
export ADDER_MAP_FILE :=

# synthesis maps at the slow corner, and timing repair sees both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 10
export SETUP_SLACK_MARGIN = 10

# Eight threads: on otherwise free cores global and detailed routing took 5.7 minutes of wall
# time against 8.0 with four (the four-thread run beside one other flow), with the same
# violations after each iteration and the same slacks. Placement is not timing driven, because
# it cost 7 CPU minutes for a block with 60 ps of setup slack or more.
export NUM_CORES = 8
export GPL_TIMING_DRIVEN = 0

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# slack per corner and power for the flow bench
export POST_FINAL_REPORT_TCL = $(USTRO_ROOT)/flow/corner_report.tcl
