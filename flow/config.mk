export DESIGN_NAME = ishex_seq
export DESIGN_NICKNAME = ishex_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(ISHEX_ROOT)/rtl/ishex_seq.sv
export SDC_FILE = $(ISHEX_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the kit has no views at the channel's own corners, so both extremes of sky130hd are timed:
# ss at 1.60 V and 100 C, ff at 1.95 V and -40 C
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40

# worst slack of each corner, from the final timing session
export POST_FINAL_REPORT_TCL = $(ISHEX_ROOT)/flow/corner_slack.tcl
