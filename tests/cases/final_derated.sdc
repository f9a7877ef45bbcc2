current_design sequencer
create_clock -name clk -period 100.0000 [get_ports {clk}]
set_input_delay 20.0000 -clock [get_clocks {clk}] -add_delay [get_ports {pd}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
