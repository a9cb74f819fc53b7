# lepsa_logic through the kit's stock flow: make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=...
LEPSA_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LEPSA_RTL := $(abspath $(LEPSA_FLOW)/../rtl)

export PLATFORM = asap7
export DESIGN_NAME = lepsa_logic
export VERILOG_FILES = $(addprefix $(LEPSA_RTL)/,$(shell cat $(LEPSA_RTL)/files.f))
export SDC_FILE = $(LEPSA_FLOW)/constraints.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_CANONICALIZE_TCL = $(LEPSA_FLOW)/keep_modules.tcl
# The kit's full-adder cells ripple the adders' carries (400 ps too slow), so ABC maps them.
export ADDER_MAP_FILE =

# Synthesis at slow, repair at both corners
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 10

export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.60

# One empty site each side of every cell. Abutting cells cost the router's pin access about
# 5 CPU-minutes at global and again at detailed routing (doc/failures/flow-route-cost.rst).
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Route guides mostly off M2, which the pin access needs
export PRE_GLOBAL_ROUTE_TCL = $(LEPSA_FLOW)/grt_layers.tcl

# Repair after the tree with the real latencies (flow/post_cts.tcl)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LEPSA_FLOW)/post_cts.tcl
export LEPSA_SDC = $(SDC_FILE)

# Nothing reads the IR drop, the metrics or the GDS
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
export SKIP_REPORT_METRICS = 1

include $(LEPSA_FLOW)/route.mk
