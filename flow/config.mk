export DESIGN_NAME = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM = sky130hd

# flow/run.sh passes the project's root as EMPAL_ROOT.
export VERILOG_FILES = $(EMPAL_ROOT)/rtl/trim_search.sv
export SDC_FILE = $(EMPAL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
# Both lie outside the 1.7 to 1.9 V supply, at -40 C, where the clock-to-output
# delay of sky130_fd_sc_hd__dfrtp_1 is longest (ss) and shortest (ff).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
