# Maistep control logic on ASAP7
export PLATFORM = asap7
export DESIGN_NAME = maistep_ctrl
export DESIGN_NICKNAME = maistep_ctrl

# Sources
# MAISTEP_ROOT is set by benches/flow.py to the project's root, so that a copy of the project runs its own files.
export VERILOG_FILES = $(MAISTEP_ROOT)/rtl/maistep_ctrl.sv
export SDC_FILE = $(MAISTEP_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesise at the slow corner, since the platform would map at the fast one
export CORNER = WC

# Repair at both corners, margins in ps
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN = 20

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 1
export PLACE_DENSITY = 0.60

# Pin access
# One site of padding keeps cells from abutting, so pin access solves each cell on its own instead of
# whole rows of neighbours, which took over half of every call.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Routing layers
# M6 and M7 carried almost nothing (9 of about 8000 global routing units), so the routers stop at M5.
# The power grid keeps its M6 straps.
export MAX_ROUTING_LAYER = M5

# Detailed route
# The router reuses the access points that the global route stage stored rather than computing them
# a second time. These arguments replace the flow's own, so the pass limit is given here too.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1

# Clock trees
# Trees are built for clk_ref and fb only. q2 also drives the count compare as data, and CTS takes
# every gate behind a clock root for a clock gate, so it would buffer the compare's nets as clock
# trees. q2 drives its seven registers directly.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets {clk_ref fb}
