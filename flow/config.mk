# ============================================================================
# config.mk    OpenROAD flow configuration of the test-mode decoder
# ============================================================================

PROJECT_HOME := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIBERTY_HOME := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = comtap_tmdec
export DESIGN_NICKNAME    = comtap_tmdec
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_HOME)/rtl/comtap_tmdec.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_HOME)/flow/comtap_tmdec.sdc

# Timing corners
# The slow corner is cold, because at 1.6 V these cells slow down as they cool
# (temperature inversion): -40 C and 1.60 V lie beyond 0 C and 1.62 V. The kit
# has no fast file above 1.95 V. At 1.95 V the extra 40 C of cold gains about
# as much speed as the missing 30 mV loses (each near 2% of cell delay), which
# the 5% early derate covers.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY_HOME)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY_HOME)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The fixed core, about 40 um square, holds one met4 and one met5 stripe of
# the platform's power grid, whose pitch is 27 um.
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5.52 5.44 45.08 44.88

# Clock tree
# The core clock is virtual, so the CTS stage finds no clock net (CTS-0083)
# and builds nothing. Its timing repair is skipped as well, because setup
# and hold are repaired after global routing with better parasitics.
export SKIP_CTS_REPAIR_TIMING = 1

# Port buffers
# The resizer picks the clkdlybuf4s15 delay cell for port buffers by default,
# whose slow edges would reach the analog switches.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Threads
# One thread, because on a design this small extra threads only spin in the
# placer, and a fixed count gives the same netlist on every machine.
export NUM_CORES = 1
