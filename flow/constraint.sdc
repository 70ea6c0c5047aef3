# gustwake_cal: 20 MHz; every register takes the falling edge

current_design gustwake_cal

set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate: 5 %, early and late, cells and nets, at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads: the macro's pins
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.005 [all_outputs]

# dec: the comparator decision, up to 10 ns after the rising edge (5 ns spec, 2x)
set_input_delay -clock clk -max 10.0 [get_ports dec]
set_input_delay -clock clk -min 0.0 [get_ports dec]

# pd, cal, trim, ready: launched on the falling edge, settled 3 ns before the macro's rising edge
set_output_delay -clock clk -max 3.0 [get_ports {pd cal trim[*] ready}]
set_output_delay -clock clk -min 0.0 [get_ports {pd cal trim[*] ready}]

# trim_ovr, trim_ext, hyst: from the user's logic, held while used, taken on the falling edge as dec is
set_input_delay -clock clk -max 10.0 [get_ports {trim_ovr trim_ext[*] hyst[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {trim_ovr trim_ext[*] hyst[*]}]

# Asynchronous inputs: rst_n (reset synchroniser), pd_req (2-flop synchroniser). No clock
# relation: a bound on the wire and buffer delay to the first register, and no hold check.
set async_in [get_ports {rst_n pd_req}]
set_max_delay 5.0 -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in
