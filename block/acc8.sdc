# acc8 constraints: one 20 ns period, three phases from the clock generator (block/acc8.v).
# CLK: the registers; the adder has the low phase (d is still while CLK is high).
# CLK_E1 / CLK_E2: the error tree's evaluate phases, inside CLK's low phase
# (flags settled after CLK falls), falling before CLK rises (flags still held).
create_clock -name clk -period 20 [get_ports CLK]
create_clock -name clk_e1 -period 20 -waveform {12 19.5} [get_ports CLK_E1]
create_clock -name clk_e2 -period 20 -waveform {14 19.3} [get_ports CLK_E2]
set_propagated_clock [all_clocks]
# IN may change only while CLK is low (launched at the falling edge: 1 ns after it here)
set_input_delay 1.0 -clock clk -clock_fall [get_ports {IN[*]}]
set_input_delay 1.0 -clock clk -clock_fall [get_ports RST_N]
# ACC and the status flags are taken at the next rising edge, ERR within CLK_E2's high phase
set_output_delay 1.0 -clock clk [get_ports {ACC[*] COUT OVF ZERO}]
set_output_delay 1.0 -clock clk_e2 -clock_fall [get_ports ERR]
set_output_delay 1.0 -clock clk_e2 -clock_fall [get_ports ERR_STICKY]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
