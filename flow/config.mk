VINSCO_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM        = asap7
export DESIGN_NAME     = vinsco_logic
export DESIGN_NICKNAME = vinsco_logic

export VERILOG_FILES      = $(sort $(wildcard $(VINSCO_FLOW)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(VINSCO_FLOW)/vinsco_logic.sdc

# the sdc is read again after the clock tree, when SDC_FILE is no longer set
export VINSCO_SDC    = $(VINSCO_FLOW)/vinsco_logic.sdc
export POST_CTS_TCL  = $(VINSCO_FLOW)/post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# synthesis at the slow corner; the platform's default is the fast one
export CORNER  = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

export SETUP_SLACK_MARGIN = 10
export HOLD_SLACK_MARGIN  = 15

# the floorplan's sizing-only repair grinds on the unbuffered synthesis netlist: remove the abc
# buffers there instead, and leave repair to the placed design
export REMOVE_ABC_BUFFERS = 1
export SKIP_LAST_GASP     = 1

# inputs are left unbuffered, so the tdc word reaches its capture flops directly: a port buffer only
# adds delay to the race between q and done, and each q bit drives that one flop. outputs keep theirs
export BUFFER_PORTS_ARGS = -outputs

# yosys's generic abc pass (synth's own, before the technology mapping) is left out: on the wake's
# multipliers it took 18 of the synth step's 19 minutes, left the search's step 1.02 ns over at the
# slow corner where extract_fa and the platform's adders alone leave 0.04 ns, and saved 5% of area.
# the mapping abc with the speed script still runs (the failure notes, synthesis time of the wake)
export SYNTH_ARGS = -noabc

export OR_SEED   ?= 7
export NUM_CORES ?= 4
