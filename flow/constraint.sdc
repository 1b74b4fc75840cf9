current_design wake_seq

create_clock -name clk -period 30517.6 [get_ports clk]

# en and rst_n clear the sequencer asynchronously and are released through
# its own synchroniser, so no path from them is timed against clk.
set_false_path -from [get_ports {en rst_n}]

# The outputs only drive the transistor buffers of the analog channel.
set_false_path -to [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]
