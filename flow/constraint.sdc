current_design pisvga_trim

set clk_period 50.0
set io_delay [expr {$clk_period * 0.2}]

create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay  $io_delay -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay $io_delay -clock clk [all_outputs]

# DERATE
# Every delay is stretched or shrunk by 5 % for on-chip variation, which the library corners leave out.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
