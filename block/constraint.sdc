# Feedforward block constraints

# Define the clock
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Budget the data ports
set data_inputs [get_ports data_in*]
set data_outputs [get_ports data_out*]
set_input_delay 1.0 -clock clk $data_inputs
set_output_delay 1.0 -clock clk $data_outputs

# Set drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk data_in*}]
set_load 0.01 $data_outputs
