set period 20.0

create_clock -name clk -period $period [get_ports clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# controls into the core must be settled at 12 ns, 2 ns ahead of the falling edge of pre
set core_controls [get_ports {t_key[*] t_we t_addr[*] t_data[*] test_sel}]
set_output_delay -clock clk -max [expr {$period - 12.0}] $core_controls
set_output_delay -clock clk -min 0.0 $core_controls
set_load 0.015 $core_controls
# test_sel reaches every input select of the periphery
set_load 0.1 [get_ports test_sel]

set results [get_ports {pass fail_addr[*] done}]
set_output_delay -clock clk -max 2.0 $results
set_output_delay -clock clk -min 0.0 $results
set_load 0.015 $results

# the flags follow the falling edge of pre at 14 ns by at most 3 ns and hold until the next one
set_input_delay -clock clk -max 17.0 [get_ports {match[*]}]
set_input_delay -clock clk -min 14.0 [get_ports {match[*]}]

set_input_delay -clock clk -max 2.0 [get_ports test_en]
set_input_delay -clock clk -min 0.0 [get_ports test_en]
# test_en is asynchronous, and only the first synchroniser stage may see it resolve late
set_false_path -from [get_ports test_en] -to [get_cells -hierarchical sync_first*]
