# nahanni_logic at 201.5 MHz
set period 4.9628
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# code comes from the hub's baseband registers on the same clock
set_input_delay -max [expr {0.3 * $period}] -clock clk [get_ports {code[*] rst_n}]
set_input_delay -min 0.2 -clock clk [get_ports {code[*] rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {code[*] rst_n}]

# Outputs land on the cells' capture flops, which take them on the WCK
# falling edge. WCK falls on the LO rising edge 3.7 ns after the CLK edge,
# plus the LO driver and the WCK flop, so at every corner an output must be
# stable from 3.8 ns to 4.5 ns after its CLK edge.
set output_stable_from 3.8
set output_stable_to 4.5
set_output_delay -max [expr {$period - $output_stable_from}] -clock clk [get_ports {therm[*] bin[*]}]
set_output_delay -min [expr {$period - $output_stable_to}] -clock clk [get_ports {therm[*] bin[*]}]
set_load 0.03 [get_ports {therm[*] bin[*]}]
