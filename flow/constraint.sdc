# nahanni_logic at 201.5 MHz
set period 4.9628
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# code comes from the hub's baseband registers on the same clock
set_input_delay -max [expr {0.3 * $period}] -clock clk [get_ports {code[*] rst_n}]
set_input_delay -min 0.2 -clock clk [get_ports {code[*] rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {code[*] rst_n}]

# Outputs land on the cells' retiming flops, which take D on LO edges and
# let it change only inside an LO-high half period (1.24 ns). CLK leads LO_IN
# by a fixed 0.49 ns at the pins, and the LO driver adds 0.25 ns (ff_hot) to
# 0.40 ns (ss_cold), so with 0.05 ns of flop setup and hold the outputs must
# change between 0.94 ns and 1.93 ns after the CLK edge at every corner.
set output_early 0.94
set output_late 1.93
set_output_delay -max [expr {$period - $output_late}] -clock clk [get_ports {therm[*] bin[*]}]
set_output_delay -min [expr {-$output_early}] -clock clk [get_ports {therm[*] bin[*]}]
set_load 0.03 [get_ports {therm[*] bin[*]}]
