# midlife_ctrl timing constraints
current_design midlife_ctrl

# Clock, 100 MHz
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# On-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drivers and loads
# Every output drives a kit buffer cell at the array or at the user's pins, so
# each is loaded with the input of the larger of the two the macro uses.
set buffer_input [lindex [get_lib_pins */sg13g2_buf_4/A] 0]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load [get_property $buffer_input capacitance] [all_outputs]

# User inputs
# The macro benches change every input half a cycle before the edge that
# samples it. A hold of zero at the pins is kept, so inputs may change at the edge.
set user_inputs [get_ports {rst_n ce we swe poll addr[*] din[*] sdin}]
set_input_delay -clock clk -max [expr {$clk_period / 2}] $user_inputs
set_input_delay -clock clk -min 0.0 $user_inputs

# Reset to acc
# RST_N forces acc low at once. It is held low through at least one CLK low
# phase, in which the clock gate takes the reset request of 0, so its release
# can't raise acc.
set_false_path -from [get_ports rst_n] -to [get_ports acc]

# Sense amplifier bit
# SOUT comes from the sense amplifiers, which latch at the falling edge and reach
# full swing within 1.0 ns. The rest of the 2.0 ns covers the buffer between.
set_input_delay -clock clk -clock_fall -max 2.0 [get_ports sout]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports sout]

# Array-facing outputs, settled within 1.0 ns of the CLK pin
set array_outputs [get_ports {row[*] acc rd wr swr wdata[*] collapse reset}]
set_output_delay -clock clk -max [expr {$clk_period - 1.0}] $array_outputs
set_output_delay -clock clk -min 0.0 $array_outputs

# ACC also falls at the falling edge, and must settle within 1.0 ns of that edge.
# Its changes are timed against the edge that launched them, so the two
# half-cycle pairings are false.
set_output_delay -clock clk -clock_fall -add_delay -max [expr {$clk_period - 1.0}] [get_ports acc]
set_output_delay -clock clk -clock_fall -add_delay -min 0.0 [get_ports acc]
set_false_path -rise_from [get_clocks clk] -through [get_ports acc] -fall_to [get_clocks clk]
set_false_path -fall_from [get_clocks clk] -through [get_ports acc] -rise_to [get_clocks clk]

# User outputs, settled within half a cycle
set user_outputs [get_ports {busy trip[*]}]
set_output_delay -clock clk -max [expr {$clk_period / 2}] $user_outputs
set_output_delay -clock clk -min 0.0 $user_outputs
