QUEFOLD_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(QUEFOLD_ROOT)/rtl/encoder.sv
export SDC_FILE = $(QUEFOLD_ROOT)/flow/encoder.sdc
export SYNTH_HDL_FRONTEND = slang

# the ss library at 1.60 V is slower than the converter's slow_cold corner, and the ff one at 1.95 V
# and -40 C faster than its fast_hot corner. The typical corner is there for the power report, and the
# slack rows read the slow and fast corners alone.
export CORNERS = slow fast typical
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export TYPICAL_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Only the gated clock gets a tree. The free-running clock reaches the PD synchroniser and the clock
# gate alone, and the tree that CTS builds for those three sinks, with the delay buffers that match
# its latency to the gated tree's, drew about 26 uW in power-down against the logic's budget of 10 uW.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets gate.gclk \
	-buf_list {sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4}

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# reports
export POST_FINAL_REPORT_TCL = $(QUEFOLD_ROOT)/flow/corner_report.tcl
