# ----------------------------------------------------------------------------
# config.mk    ORFS design setup of the trim search logic
# ----------------------------------------------------------------------------

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))

# ---- Design -----------------------------------------------------------------
export DESIGN_NAME        = sar_trim
export DESIGN_NICKNAME    = sar_trim
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(abspath $(FLOW_SOURCE)/../rtl/sar_trim.sv)
export SDC_FILE           = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- Timing corners ---------------------------------------------------------
# The slow (1.60 V, 100 C) and fast (1.95 V, -40 C) views lie beyond the
# macro's 1.7 to 1.9 V and 0 to 70 C on both sides.
SC_LIBERTY                = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SC_LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SC_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 0.1 ns, so a check of one corner at a time, which can
# differ from the flow's two-corner session by a few picoseconds, still passes.
export HOLD_SLACK_MARGIN  = 0.1

# ---- Floorplan --------------------------------------------------------------
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.5

# ---- Layout ----------------------------------------------------------------
# The platform's copy of the cell GDS draws clkdlybuf4s15_1 with poly contacts
# that Magic flags (licon.8a), and the PDK's copy does not, so the layout is
# streamed from the PDK. The platform sets GDS_FILES plainly, hence override.
override export GDS_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds

# ---- Reports ----------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)/corners.tcl
