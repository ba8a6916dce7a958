source /opt/signoff/sdc.tcl

# clock
create_clock -name clk -period 2000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates
set_operating_conditions -analysis_type on_chip_variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drivers and loads
set inputs [get_ports {rst_n ready decision}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.010 $outputs

# port budgets of half a period, from the registers' mean clock arrival
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 1000 [get_ports decision]
set_input_delay {*}$outside -min 0 [get_ports decision]
set_output_delay {*}$outside -max 1000 $outputs
set_output_delay {*}$outside -min 0 $outputs

# ready and rst_n are asynchronous to clk: each keeps a bound on its wire
# into the logic and no hold or removal check. The zero input delay gives
# their first flops a clocked check for the bound to replace.
set_input_delay 0 -clock clk [get_ports {ready rst_n}]
set_max_delay 200 -ignore_clock_latency -from [get_ports {ready rst_n}]
set_false_path -hold -from [get_ports {ready rst_n}]
