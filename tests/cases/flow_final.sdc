###############################################################################
# Created by write_sdc
###############################################################################
current_design litint_seq
create_clock -name clk -period 31.2500 [get_ports {clk}]
set_clock_uncertainty -setup 0.5000 clk
set_max_delay -ignore_clock_latency\
    -from [list [get_ports {cmp_hi}]\
           [get_ports {rst_n}]] 5.0000
set_load -pin_load 0.0200 [get_ports {ovf}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
