# ----------------------------------------------------------------------------
# config.mk     ORFS settings of the gain decoder on sky130hd
# ----------------------------------------------------------------------------

FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
SC_LIB_DIR    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME        = pga_decoder
export DESIGN_NICKNAME    = pga_decoder
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/pga_decoder.sv $(PROJECT_ROOT)/rtl/pga_decoder_gate.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/pga_decoder.sdc

# corners: ss at 1.60 V and 100 C against ff at 1.95 V and -40 C
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Outputs get no port buffer, so that the interlock of the RTL senses the
# enables on the nets that leave the block.
export BUFFER_PORTS_ARGS = -inputs

# Timing-driven placement rebuffers the driver pins and stops on the 0.5 pF
# power-down drivers (RSZ-2008, wire step options empty). Every path has
# nanoseconds of slack, so placement is driven by wire length alone.
export GPL_TIMING_DRIVEN = 0

# Magic's full-rule DRC finds licon.8a (poly overlap of a poly contact)
# inside the kit's clkdlybuf4s15_1 and buf_16 in the routed layout. A
# smaller output buffer still drives the 0.2 pF of an enable in the frame.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__buf_16

# The floorplan is larger than the eight or so cells need, so that the
# kit's met4 and met5 straps (27 um pitch) land inside the core.
export DIE_AREA      = 0 0 40 40
export CORE_AREA     = 5.52 5.44 34.5 35.36
export PLACE_DENSITY = 0.4

# one thread keeps placement and routing repeatable
export NUM_CORES = 1
