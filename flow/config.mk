# Decoder flow configuration

# Design
export DESIGN_NAME = thermometer_decoder
export DESIGN_NICKNAME = thermometer_decoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT)/rtl/thermometer_decoder.sv
export SDC_FILE = $(PROJECT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Timing corners
# The kit has no Liberty at 125 C or 2.0 V. On the routed decoder the ss set at 1.6 V times slower at -40 C
# than at 100 C, and the ff set at 1.95 V faster at -40 C than at 100 C, so these two bound its paths.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
