export DESIGN_NAME     = gavit_sar
export DESIGN_NICKNAME = gavit_sar
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(GAVIT_ROOT)/rtl/gavit_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(GAVIT_ROOT)/flow/gavit_sar.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# CORNERS
# The kit has no 1.62 V view, so the slow corner (ss, 1.62 V, -40 C) is timed with the 1.60 V one.
# Fast uses the cold ff view at 1.95 V. At high supply the cold cells are the quickest over -40 to
# 125 C, so hold is judged there rather than at the converter's hot fast corner.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# REPAIR
# Repair to a margin, so that the final extraction leaves the slack positive.
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
# The flow's own port buffer was clkdlybuf4s15_1, a delay cell.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
# The tree switches ten times a conversion. With the default clkbuf_16 the routed logic drew 18.1 uA
# in the dc_routed run at tt, and 12.6 uA with clkbuf_4.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4

# HOOKS
# The port budgets count from the built clock tree, so the CTS step's timing repair runs in
# flow/post_cts.tcl after the SDC is read again. SDC_FILE is unset in that step, hence GAVIT_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(GAVIT_ROOT)/flow/post_cts.tcl
export GAVIT_SDC              = $(SDC_FILE)
# the delay cell at the root of ready's tree (about 0.46 ns rising at ss)
export GAVIT_READY_DELAY      = sky130_fd_sc_hd__clkdlybuf4s25_1
export POST_FINAL_REPORT_TCL  = $(GAVIT_ROOT)/flow/final_report.tcl
