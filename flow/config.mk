# Wadrota sequencer flow configuration

export DESIGN_NAME = wadrota_seq
export DESIGN_NICKNAME = wadrota_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(WADROTA_ROOT)/rtl/wadrota_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(WADROTA_ROOT)/flow/constraint.sdc

# repair at the slow and the fast corner, not at the platform's typical one
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# floorplan wide enough for two strap pairs of the stock grid
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.4

# Re-read the SDC once the clock tree exists, so the port delays count from the mean
# clock arrival, and repair timing only then. The flow has unset SDC_FILE by that step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WADROTA_ROOT)/flow/post_cts.tcl
export WADROTA_SDC = $(SDC_FILE)
