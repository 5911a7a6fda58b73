# Timing constraints of the PLL logic
current_design tulip_pll_logic

# Clocks: the 100 MHz reference, and the VCO at 2.0 GHz after the divide-by-2 prescaler, whose high
# phase is 42 % of its period at ss_hot.
create_clock -name reference -period 10.0 [get_ports reference]
create_clock -name prescaled -period 1.0 -waveform {0 0.42} [get_ports prescaled]
set_clock_uncertainty -setup 0.05 [all_clocks]
set_clock_uncertainty -hold 0.02 [all_clocks]

# The two clocks are related only through the loop. The divider's start state crosses through two
# registers, and the detector's clear is an asynchronous pulse by design. Each crossing keeps a bound of
# one prescaled period, so that the start state's bits arrive within one cycle of each other. The
# exceptions name the registers, because OpenSTA leaves out the pulse-width checks of a clock that an
# exception starts from.
set reference_registers [all_registers -clock reference]
set prescaled_registers [all_registers -clock prescaled]
set_max_delay 1.0 -ignore_clock_latency -from $reference_registers -to $prescaled_registers
set_max_delay 1.0 -ignore_clock_latency -from $prescaled_registers -to $reference_registers
set_false_path -hold -from $reference_registers -to $prescaled_registers
set_false_path -hold -from $prescaled_registers -to $reference_registers

# derates on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Reset and the divide ratio are asynchronous, and each passes two registers before it is used. They
# keep a bound of one prescaled period from the port, and no hold check.
set_input_delay 0.0 -clock reference [get_ports {reset_n ratio*}]
set_max_delay 1.0 -from [get_ports {reset_n ratio*}]
set_false_path -hold -from [get_ports {reset_n ratio*}]

# Outputs are timed to the next edge of their own clock with no margin outside. Up and down drive
# the charge pump, which has no clock, and divided is an observation output.
set_output_delay -clock reference 0.0 [get_ports up]
set_output_delay -clock prescaled 0.0 [get_ports {down divided}]
