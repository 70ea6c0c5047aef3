# gustwake_cal_dual: 20 MHz; every register takes the falling edge. As gustwake_cal's
# (constraint.sdc), each channel's ports in place of the one channel's.

current_design gustwake_cal_dual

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

# dec_a, dec_b: the comparators' decisions, up to 10 ns after the rising edge (5 ns spec, 2x)
set_input_delay -clock clk -max 10.0 [get_ports {dec_a dec_b}]
set_input_delay -clock clk -min 0.0 [get_ports {dec_a dec_b}]

# pd, cal, trim_a, trim_b, ready: launched on the falling edge, settled 3 ns before the macro's
# rising edge
set_output_delay -clock clk -max 3.0 [get_ports {pd cal trim_a[*] trim_b[*] ready}]
set_output_delay -clock clk -min 0.0 [get_ports {pd cal trim_a[*] trim_b[*] ready}]

# trim_ovr, trim_ext_a, trim_ext_b, hyst_a, hyst_b: from the user's logic, held while used, taken
# on the falling edge as dec is
set sync_in [get_ports {trim_ovr trim_ext_a[*] trim_ext_b[*] hyst_a[*] hyst_b[*]}]
set_input_delay -clock clk -max 10.0 $sync_in
set_input_delay -clock clk -min 0.0 $sync_in

# Asynchronous inputs: rst_n (reset synchroniser), pd_req (2-flop synchroniser). No clock
# relation: a bound on the wire and buffer delay to the first register, and no hold check.
set async_in [get_ports {rst_n pd_req}]
set_max_delay 5.0 -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in
