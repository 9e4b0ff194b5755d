current_design sdm_ctrl

set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# bs leaves the macro's leveldown after the falling clock edge. The simulated clk-to-bs time at
# ss_cold, through the clock gate and shifter, is 4.68 ns, so 7 ns leaves room for mismatch and a
# longer wire.
set_input_delay -clock clk -clock_fall -max 7.0 [get_ports bs]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports bs]

# register interface, half a period each way
set register_inputs [get_ports {rst_n trim_we trim_data[*] pd_we pd_data}]
set register_outputs [get_ports {code[*] pd bit_out overload}]
set_input_delay -clock clk -max [expr {$clk_period / 2}] $register_inputs
set_input_delay -clock clk -min 0.0 $register_inputs
set_output_delay -clock clk -max [expr {$clk_period / 2}] $register_outputs
set_output_delay -clock clk -min 0.0 $register_outputs
