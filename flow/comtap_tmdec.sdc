# ============================================================================
# comtap_tmdec.sdc    timing constraints of the test-mode decoder
# ============================================================================

current_design comtap_tmdec

# Virtual clock of the digital core
# The pins are static test controls, and the switches and amplifier settle
# over microseconds, so a 20 ns cycle (a 50 MHz core) is already a loose
# bound on the decoder and costs no area.
set period 20.0
create_clock -name core_clock -period $period

# Pins from the core's registers
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -max [expr {0.3 * $period}] -clock core_clock [all_inputs]
set_input_delay -min 0.5                    -clock core_clock [all_inputs]

# Switch enables
# Each enable drives up to two transmission gates (about 4 fF each) and
# about 100 um of wire to the analog blocks.
set_load 0.020 [all_outputs]
set_output_delay -max [expr {0.3 * $period}] -clock core_clock [all_outputs]
set_output_delay -min 0.0                    -clock core_clock [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
