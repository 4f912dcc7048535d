# ORFS configuration of the top-up logic (rtl/topup.sv) on the kit's sg13g2 standard cells.
# Run by flow/run.sh through the stock flow: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=.../config.mk
export DESIGN_NAME     = topup
export DESIGN_NICKNAME = topup
export PLATFORM        = ihp-sg13g2
export FLOW_DIR_FILEK  := $(dir $(lastword $(MAKEFILE_LIST)))
export VERILOG_FILES   = $(FLOW_DIR_FILEK)/../rtl/topup.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE        = $(FLOW_DIR_FILEK)/constraint.sdc
# Slow and fast corners, both repaired (the closing notes: the stock flow repairs one corner otherwise).
export CORNERS         = slow fast
export HOLD_SLACK_MARGIN = 0.1
# About 30 cells: a fixed die, since the kit's power ring wants a core of 100 um, 20 um inside the die.
export DIE_AREA        = 0 0 140 140
export CORE_AREA       = 20 20 120 120
export PLACE_DENSITY   = 0.3
# FILL_CELLS without decaps: decap cells break rule M1.b (the closing notes).
export FILL_CELLS      = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL        = 1
export OR_SEED         = 1
