# ------------------------------------------------------------------------------
# config.mk    ORFS design configuration of chukar_cal
# ------------------------------------------------------------------------------

ifeq ($(strip $(CHUKAR_ROOT)),)
  $(error CHUKAR_ROOT must name the project's root, as flow/run.sh sets it)
endif

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME    = chukar_cal
export PLATFORM       = sky130hd

export VERILOG_FILES  = $(CHUKAR_ROOT)/rtl/chukar_cal.sv
export SDC_FILE       = $(CHUKAR_ROOT)/flow/chukar_cal.sdc

# The flow unsets SDC_FILE before CTS, so post_cts.tcl reads this one.
export CHUKAR_SDC     = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

CHUKAR_LIBS           = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CHUKAR_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CHUKAR_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.15
export SETUP_SLACK_MARGIN = 0.10

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Two met4 and two met5 straps of the stock grid need about 55 um of core.
export DIE_AREA       = 0 0 80 80
export CORE_AREA      = 10.12 10.88 69.92 68.00
export PLACE_DENSITY  = 0.50

# Port buffers are named, because buffer_ports alone picks clkdlybuf4s15_1,
# a delay cell with slow edges.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# ------------------------------------------------------------------------------
# Timing repair after the tree
# ------------------------------------------------------------------------------

# The stock repair after CTS runs before the SDC sees the built tree. It is
# skipped, and post_cts.tcl reads the SDC again and repairs in its place.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CHUKAR_ROOT)/flow/post_cts.tcl

# conb_1 beside some cells breaks npc.2, so every legalisation pads it.
export PRE_DETAIL_PLACE_TCL   = $(CHUKAR_ROOT)/flow/padding.tcl
export PRE_CTS_TCL            = $(CHUKAR_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL   = $(CHUKAR_ROOT)/flow/padding.tcl
