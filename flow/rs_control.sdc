current_design rs_control

set clk_period 16.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

# The comparator clocks its channel latch and done flag with one rising edge a
# conversion, at no fixed phase to clk. Its period here times only the done
# flag's feedback into the latch enable.
create_clock -name cmp -period $clk_period [get_ports cmp*]

set_input_delay $io_delay -clock clk [get_ports {rst_n en start}]
set_output_delay $io_delay -clock clk [all_outputs]

# Gray bits, arm and clear_n reach the latch within a quarter count, and the
# done flag and the latched code reach clk within one period. The done flag
# enters two synchroniser stages, and the code is read three clocks after the
# window closes, so neither crossing has a hold check.
set_max_delay -ignore_clock_latency 4.0 -from [get_clocks clk] -to [get_clocks cmp]
set_max_delay -ignore_clock_latency $clk_period -from [get_clocks cmp] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks cmp]
set_false_path -hold -from [get_clocks cmp] -to [get_clocks clk]
