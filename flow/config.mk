# ----------------------------------------------------------------------------
# config.mk  Stock flow settings for citob_seq on sky130hd
# ----------------------------------------------------------------------------
CITOB_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
HD_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- Design ----
export DESIGN_NAME        = citob_seq
export DESIGN_NICKNAME    = citob_seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(CITOB_ROOT)/rtl/citob_seq.sv
export SDC_FILE           = $(CITOB_ROOT)/flow/citob_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- Corners ----
# The stock flow repairs only the corners that it reads, so every OpenROAD
# step gets both ends.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ---- Floorplan ----
# A 40 um core still holds one VDD and one VSS strap on met4 and on met5.
export DIE_AREA      = 0 0 50 50
export CORE_AREA     = 5 5 45 45
export PLACE_DENSITY = 0.50

# ---- Run ----
export NUM_CORES = 2
