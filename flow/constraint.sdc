# elkarb controller constraints

current_design elkarb_ctrl

# Clock
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]

# Derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port environment
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# Host register inputs
set host_inputs [get_ports {query challenge[*]}]
set_input_delay -max 10.0 -clock clk $host_inputs
set_input_delay -min 0.0 -clock clk $host_inputs

# Arbiter outputs
# launch leaves at the falling edge (25 ns) and reaches the macro within its own 2 ns budget,
# and the arbiter answers at most 8 ns later at the slow corner, so resp is valid 35 ns after the rising edge.
# The arbiter resets as soon as en falls, so for hold resp can change right at the edge.
set arbiter_outputs [get_ports {resp resp_n}]
set_input_delay -max 35.0 -clock clk $arbiter_outputs
set_input_delay -min 0.0 -clock clk $arbiter_outputs

# Asynchronous reset
# rst_n is released without regard to clk. Every flop but the reset synchroniser holds its reset
# value until reset_sync[1] rises, so a late release cannot upset it.
set_false_path -from [get_ports rst_n]

# Macro controls
# en, cal, c and t must settle before launch rises at the falling edge.
set_output_delay -max 25.0 -clock clk [get_ports {en cal c[*] t[*]}]
set_output_delay -min 0.0 -clock clk [get_ports {en cal c[*] t[*]}]

# launch must reach the macro within 2 ns of the falling edge, since its delay adds to the race
# that resp is timed from. Its flop runs on the falling edge and the check is at the next rising edge.
set_output_delay -max 23.0 -clock clk [get_ports launch]
set_output_delay -min 0.0 -clock clk [get_ports launch]

# Host results
set host_outputs [get_ports {cal_done valid bit_out undecided cal_undecided}]
set_output_delay -max 10.0 -clock clk $host_outputs
set_output_delay -min 0.0 -clock clk $host_outputs
