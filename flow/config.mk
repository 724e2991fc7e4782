export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/ctrl.sv
export SDC_FILE = $(DESIGN_DIR)/ctrl.sdc

# CORNERS
# The slow library is below the specification's 1.71 V, and the fast one at 1.95 V
# and 100 C stands for its fast corner at 105 C.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_100C_1v95.lib
# The hold margin covers the few tens of ps that the routed parasitics take off the
# estimate that repair works from. At 0.1 ns no delay went onto the clear's release,
# and its removal check ended at 0.07 ns at slow.
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.2

# FLOORPLAN
export DIE_AREA = 0 0 60 60
export CORE_AREA = 6 6 54 54
export PLACE_DENSITY = 0.5

# A few dozen cells gain nothing from the timing- and routability-driven passes of
# global placement, nor from threads, which slowed its placement down fivefold.
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export NUM_CORES = 1

# The ports meet the analog top inside the macro, so they get no port buffers, which
# would add 17 cells for the transistor-level benches to simulate.
export DONT_BUFFER_PORTS = 1

# CELL CHOICE
# Every transistor of ctrl is simulated in the off bench, so the strong cells, the
# clock tree's dummy load and its wide buffers are left out. A tree of clkbuf_2 meets
# the 20 ns clock with 5.8 ns of setup slack.
export DONT_USE_CELLS += sky130_fd_sc_hd__*_8 sky130_fd_sc_hd__*_12 sky130_fd_sc_hd__*_16 \
	sky130_fd_sc_hd__nor4_2 sky130_fd_sc_hd__nor4_4 sky130_fd_sc_hd__o221ai_4 sky130_fd_sc_hd__or3b_4
# nor2b is left out too. Placed on the mask of HELD by PUMP_EN, both of its series PMOS
# turned off at the release, and gate coupling lifted the node between them to 2.26 V
# at typical in the off bench. The and2 that takes its place stays below the disable's
# worst pair.
export DONT_USE_CELLS += sky130_fd_sc_hd__nor2b_*
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_2 -dont_use_dummy_load
