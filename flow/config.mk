# pulse_ctrl through the stock ORFS flow for ihp-sg13g2 (flow/run.sh)
export DESIGN_NAME = pulse_ctrl
export DESIGN_NICKNAME = pulse_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/pulse_ctrl.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Keep s_off on a flip-flop's own output, as in circuit/ctrl.sp: the Q-only
# flop would need an inverter after the register.
export DONT_USE_CELLS += sg13g2_dfrbpq_1 sg13g2_dfrbpq_2

# Timing corners on vddl 1.2 V +-10 %
LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan: the platform's TopMetal stripes (13.6 um offset, 40 um of
# straps) need a core of at least 54 um, far more than the six cells take.
export DIE_AREA = 0 0 95.04 94.5
export CORE_AREA = 17.28 17.01 77.76 77.49
export PLACE_DENSITY = 0.6

# Repair margins
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# Ports straight to the flip-flops, as in circuit/ctrl.sp: a port buffer
# costs 0.13 ns of steer's window at the slow corner.
export DONT_BUFFER_PORTS = 1

# Clock tree: built by the flow, then taken out again after placement
# (clock_direct.tcl), so that clk drives the three flip-flops as in
# circuit/ctrl.sp. Timing repair waits until the tree is gone. No
# non-default rule on the root: its wider wire left a Metal3 notch at the
# clock pin that the router could not clear in 64 passes.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -apply_ndr none -root_buf sg13g2_buf_8 -buf_list sg13g2_buf_8
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/clock_direct.tcl

# Routing grid on the cells' own pitch (0.48 x, 0.42 y); the platform's
# tracks miss it and routing takes three times as long.
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# No decap cells in the fill: placed before detailed routing they are
# clean, the fill step's are not.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Worst slack at each corner and the antenna check, from the final database
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_report.tcl
