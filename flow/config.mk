# ==============================================================================
# config.mk  Stock-flow settings of the column sequencer
# ==============================================================================

KALSA_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KALSA_ROOT := $(abspath $(KALSA_FLOW)/..)
KALSA_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- design ------------------------------------------------------------------
export DESIGN_NAME        = kalsa_seq
export DESIGN_NICKNAME    = kalsa_seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(KALSA_ROOT)/rtl/kalsa_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(KALSA_FLOW)/kalsa_seq.sdc
export ABC_CLOCK_PERIOD_IN_PS = 2000

# ---- corners -----------------------------------------------------------------
# The logic runs on the sense rail, so both corners are the kit's 1.60 V and
# 1.95 V views at -40 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KALSA_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KALSA_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Synthesis maps against the slow view, because a mux2 that is quick in the
# platform's typical view takes 0.86 ns there. The platform sets LIB_FILES
# after this file, hence the override. The falling-edge reset flop dfrtn_1
# needs 0.446 ns of setup at the slow corner, which the half-cycle path into
# the word lines does not leave, so those map to dfrtp on a local inverter.
override export LIB_FILES = $(SLOW_LIB_FILES)
export DONT_USE_CELLS += sky130_fd_sc_hd__mux2_* sky130_fd_sc_hd__or2* \
                         sky130_fd_sc_hd__or3* sky130_fd_sc_hd__or4* \
                         sky130_fd_sc_hd__nor3* sky130_fd_sc_hd__nor4* \
                         sky130_fd_sc_hd__and3b* sky130_fd_sc_hd__and4b* \
                         sky130_fd_sc_hd__dfrtn_*

# ---- floorplan ---------------------------------------------------------------
export DIE_AREA       = 0 0 60 60
export CORE_AREA      = 5 5 55 55
export PLACE_DENSITY  = 0.70

# No port buffers. On an input one added about 0.25 ns to the request decode
# at the slow corner, and the SDC gives each input its driver. On an output
# the placer inserts a clkdlybuf4s15_1 (0.43 ns at slow), which repair keeps
# wherever setup passes, as on the two-cycle sae path. Every output drives
# 5 fF, so its flop drives the port directly.
export DONT_BUFFER_PORTS = 1

# ---- timing repair -----------------------------------------------------------
# Port delays count from the mean clock arrival, which exists only once the
# tree is built, so repair after the tree runs from flow/post_cts.tcl with the
# constraints read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(KALSA_FLOW)/post_cts.tcl
export KALSA_SEQ_SDC          = $(KALSA_FLOW)/kalsa_seq.sdc
export SETUP_SLACK_MARGIN     = 0.05
export HOLD_SLACK_MARGIN      = 0.10

export NUM_CORES = 1
