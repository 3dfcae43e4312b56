# ------------------------------------------------------------------------------
# config.mk   okapipe logic in the stock ORFS flow
# ------------------------------------------------------------------------------

export PLATFORM        = ihp-sg13g2
export DESIGN_NAME     = adc_logic
export DESIGN_NICKNAME = okapipe_logic

OKAPIPE_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
OKAPIPE_RTL  := $(abspath $(OKAPIPE_FLOW)/../rtl)

# ------------------------------------------------------------------------------
# Sources and constraints
# ------------------------------------------------------------------------------
# The SDC sets its period through a variable, which the platform's search for
# the ABC period cannot read, so the period is given here as well.

export VERILOG_FILES          = $(addprefix $(OKAPIPE_RTL)/, \
                                  adc_logic.sv alignment.sv calibration.sv \
                                  trim_select.sv thermometer.sv)
export SDC_FILE               = $(OKAPIPE_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND     = slang
export ABC_CLOCK_PERIOD_IN_PS = 12500

# ------------------------------------------------------------------------------
# Corners and repair
# ------------------------------------------------------------------------------

export CORNERS            = slow fast
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The power ring needs a core of at least 100 um and 20 um of die around it.

export DIE_AREA      = 0 0 160 160
export CORE_AREA     = 20 20 140 140
export PLACE_DENSITY = 0.50
export MAKE_TRACKS   = $(OKAPIPE_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(OKAPIPE_FLOW)/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# Liberty limits every net to a fanout of 8, clock nets included. Clusters of 8
# keep the leaves within it. Without a buffer every 50 um the root drives all
# 16 leaf buffers of this small die by itself.

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# The tree is held to buf_4. The default buf_8 sinks, each driving a handful
# of flip-flops, added about 0.07 mW to the logic's power.

export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4

# ------------------------------------------------------------------------------
# Route and fill
# ------------------------------------------------------------------------------
# Decap cells are left out of the fill because they break rule M1.b.

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED    = 1
export NUM_CORES  = 2
