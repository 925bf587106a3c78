# acc8 constraints: 20 ns clock (the adder has half a cycle: see block/acc8.v).  IN may change only while CLK is low (it is
# launched at the falling edge: 1 ns after it here); ACC and ERR are taken at
# the next rising edge.
create_clock -name clk -period 20 [get_ports CLK]
set_propagated_clock [all_clocks]
set_input_delay 1.0 -clock clk -clock_fall [get_ports {IN[*]}]
set_input_delay 1.0 -clock clk [get_ports RST_N]
set_output_delay 1.0 -clock clk [get_ports {ACC[*] ERR}]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
