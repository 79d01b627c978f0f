current_design tdc_control

set clk_period 10.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name CLK -period $clk_period [get_ports clk]

set_input_delay $io_delay -clock CLK [all_inputs -no_clocks]
set_output_delay $io_delay -clock CLK [all_outputs]
