# litint_seq: one 32 MHz count clock

current_design litint_seq

# Clock
create_clock -name clk -period 31.25 [get_ports clk]

# The setup margin covers the 32 MHz source's cycle jitter and the gap between estimated and
# extracted parasitics. Hold compares one edge with itself, so jitter drops out and only a
# skew margin is kept.
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# On-chip variation, 5 % early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Input drivers
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# cmp_hi, cmp_lo and test come from the comparators and the chip's mode pins with no relation to
# clk and enter through two-flop synchronisers. rst_n and pd are asserted asynchronously and their
# release is retimed by two flops. These pins have no timing relation to clk, so hold is not
# checked. The 5 ns bound in place of a full false path keeps the route from each pin to its
# first flop short.
set async_inputs [get_ports {rst_n pd test* cmp_hi cmp_lo}]
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Outputs
# Every output is a flop. The phases, SETTLE and the pump's phases drive the switch drivers of
# the integrator and the other outputs are sampled by the host on a later clk edge, so 20 % of
# the period outside is ample.
set_output_delay -clock clk -max 6.25 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Loads (pF): a switch driver's gate and its route, and the host's input and route
set_load 0.010 [get_ports {phi_az phi_rst phi_int settle pump_in pump_ref pump_a}]
set_load 0.020 [get_ports {count* wraps* sign valid ovf}]
