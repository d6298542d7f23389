# Wake sequencer flow settings

SEQUENCER_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SEQUENCER_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tavbuf_seq
export PLATFORM = sky130hd

# Design
export VERILOG_FILES = $(SEQUENCER_FLOW)/../rtl/tavbuf_seq.sv
export VERILOG_DEFINES = -D SYNTHESIS
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Leave the counter's adders to ABC
# The platform's half-adder map leaves the SUM outputs of the compare logic
# dangling (RSZ-0104).
export ADDER_MAP_FILE :=

# Keep the SDC's path past the stages that drop SDC_FILE
export SEQUENCER_SDC = $(SDC_FILE)

# Corners
# These are the kit's slow and fast views that sign-off uses for sky130hd.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQUENCER_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# Synthesis gives about 1200 um2 of cells, 49 % of a 50 by 49 um core. The
# core's corners sit on the 0.46 by 2.72 um site grid.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.06 5.44 55.2 54.4

# Keep the hand-placed cells
export PRE_FLOORPLAN_TCL = $(SEQUENCER_FLOW)/keep.tcl
export PRE_PDN_TCL = $(SEQUENCER_FLOW)/release.tcl
export POST_PDN_TCL = $(SEQUENCER_FLOW)/keep.tcl

# Buffer the ports with buf_4
# The stock choice is a delay buffer, clkdlybuf4s15_1, too slow and weak for
# the gate drivers on the outputs. en stays unbuffered (RSZ-0085), because it
# reaches the dont_touch chain. A buffer inserted by hand cost 0.17 ns of the
# chain's bound and left the routed repair short of it.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# Keep hold repair off dlygate4sd3_1
# The kit's slow models let its W 0.42 um, L 0.5 um pfets leak 1.7 uA each at
# 1.98 V and 85 C, in power-down as well.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd3_1

# Repair timing once the tree is built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW)/post_cts.tcl

# Repair hold to 0.1 ns
# The flow extracts one nominal RC corner for both Liberty corners, so the
# margin covers the fast corner's minimum RC.
export HOLD_SLACK_MARGIN = 0.1

# Check the supplies in the final layout
export POST_FINAL_REPORT_TCL = $(SEQUENCER_FLOW)/final_check.tcl

# Run each tool on two threads
export NUM_CORES = 2
