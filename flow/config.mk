# ---------------------------------------------------------------------------
# config.mk    self-test controller on sky130hd, stock flow
# ---------------------------------------------------------------------------

BHAVI_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
BHAVI_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
export DESIGN_NAME            = selftest
export PLATFORM               = sky130hd
export VERILOG_FILES          = $(BHAVI_ROOT)/rtl/selftest.sv $(BHAVI_ROOT)/rtl/dither_lfsr.sv
export SDC_FILE               = $(BHAVI_ROOT)/flow/constraint.sdc

# Yosys's own reader stops at the SystemVerilog of the LFSR's leap-forward
# function, so the flow reads the sources with read_slang.
export SYNTH_HDL_FRONTEND     = slang

# The flow reads the SDC's period in ns as ABC's target in ps, which asks
# ABC for a thousandfold speed, so the target is given here.
export ABC_CLOCK_PERIOD_IN_PS = 58800

# The flow unsets SDC_FILE before global routing, so the hook that reads
# the constraints again takes the path under a name of its own.
export BHAVI_SDC_FILE         = $(BHAVI_ROOT)/flow/constraint.sdc
export POST_GLOBAL_ROUTE_TCL  = $(BHAVI_ROOT)/flow/global_route_clocks.tcl

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
# The platform defines neither list, and without them the flow stops at
# read_liberty. Synthesis still maps on the typical library.
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(BHAVI_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES         = $(BHAVI_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------
# Core edges on the unithd site grid (0.46 um by 2.72 um)
export DIE_AREA               = 0 0 120 120
export CORE_AREA              = 10.12 10.88 109.94 108.80
export PLACE_DENSITY          = 0.55

# ---------------------------------------------------------------------------
# Repair and routing
# ---------------------------------------------------------------------------
export SETUP_SLACK_MARGIN     = 0.0
export HOLD_SLACK_MARGIN      = 0.1
export OR_SEED                = 1
export NUM_CORES              = 2
