# final constraints written by the flow, with the 5% derate
###############################################################################
# Created by write_sdc
###############################################################################
current_design comtap_tmdec
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name core_clock -period 20.0000 
set_input_delay 0.5000 -clock [get_clocks {core_clock}] -min -add_delay [get_ports {rst_n}]
set_input_delay 6.0000 -clock [get_clocks {core_clock}] -max -add_delay [get_ports {rst_n}]
set_input_delay 0.5000 -clock [get_clocks {core_clock}] -min -add_delay [get_ports {tm0}]
set_input_delay 6.0000 -clock [get_clocks {core_clock}] -max -add_delay [get_ports {tm0}]
set_input_delay 0.5000 -clock [get_clocks {core_clock}] -min -add_delay [get_ports {tm1}]
set_input_delay 6.0000 -clock [get_clocks {core_clock}] -max -add_delay [get_ports {tm1}]
set_output_delay 0.0000 -clock [get_clocks {core_clock}] -min -add_delay [get_ports {busen}]
set_output_delay 6.0000 -clock [get_clocks {core_clock}] -max -add_delay [get_ports {busen}]
set_output_delay 0.0000 -clock [get_clocks {core_clock}] -min -add_delay [get_ports {s1}]
set_output_delay 6.0000 -clock [get_clocks {core_clock}] -max -add_delay [get_ports {s1}]
set_output_delay 0.0000 -clock [get_clocks {core_clock}] -min -add_delay [get_ports {s2}]
set_output_delay 6.0000 -clock [get_clocks {core_clock}] -max -add_delay [get_ports {s2}]
set_output_delay 0.0000 -clock [get_clocks {core_clock}] -min -add_delay [get_ports {s3}]
set_output_delay 6.0000 -clock [get_clocks {core_clock}] -max -add_delay [get_ports {s3}]
set_output_delay 0.0000 -clock [get_clocks {core_clock}] -min -add_delay [get_ports {s4}]
set_output_delay 6.0000 -clock [get_clocks {core_clock}] -max -add_delay [get_ports {s4}]
set_output_delay 0.0000 -clock [get_clocks {core_clock}] -min -add_delay [get_ports {s56}]
set_output_delay 6.0000 -clock [get_clocks {core_clock}] -max -add_delay [get_ports {s56}]
set_output_delay 0.0000 -clock [get_clocks {core_clock}] -min -add_delay [get_ports {s7}]
set_output_delay 6.0000 -clock [get_clocks {core_clock}] -max -add_delay [get_ports {s7}]
set_output_delay 0.0000 -clock [get_clocks {core_clock}] -min -add_delay [get_ports {s8}]
set_output_delay 6.0000 -clock [get_clocks {core_clock}] -max -add_delay [get_ports {s8}]
set_output_delay 0.0000 -clock [get_clocks {core_clock}] -min -add_delay [get_ports {s9}]
set_output_delay 6.0000 -clock [get_clocks {core_clock}] -max -add_delay [get_ports {s9}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0200 [get_ports {busen}]
set_load -pin_load 0.0200 [get_ports {s1}]
set_load -pin_load 0.0200 [get_ports {s2}]
set_load -pin_load 0.0200 [get_ports {s3}]
set_load -pin_load 0.0200 [get_ports {s4}]
set_load -pin_load 0.0200 [get_ports {s56}]
set_load -pin_load 0.0200 [get_ports {s7}]
set_load -pin_load 0.0200 [get_ports {s8}]
set_load -pin_load 0.0200 [get_ports {s9}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {tm0}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {tm1}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
