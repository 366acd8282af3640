current_design litint_seq
create_clock -name clk -period 31.2500 [get_ports {clk}]
set_timing_derate -late 1.0500
