export DESIGN_NAME = harvester_logic
export PLATFORM = sky130hd

HARVESTER_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
CELL_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(addprefix $(HARVESTER_ROOT)/rtl/, \
  sequencer.sv packet_counter.sv serial_port.sv harvester_logic.sv)
export SDC_FILE = $(HARVESTER_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# floorplan
export CORE_UTILIZATION = 55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.75

# detailed router seed
export OR_SEED = 7

# clock trees
# Only the serial clocks and the packet counter's clock get a tree. Each level of a tree on
# an event would cost the 2 ns budget about 0.25 ns at the slow corner, and the few
# flip-flops of each event need no balancing. The resizer stops with ODB-0445 after
# the tree is built when clock nets get a non-default rule, so the tree is built without one.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -apply_ndr none \
  -clk_nets "sclk cs_n counter.drain_live"

# The ports are not buffered, because a buffer costs each switch command about 0.2 ns and
# the loads are a few femtofarads.
export DONT_BUFFER_PORTS = 1
