create_clock -name clk -period 10.0000 [get_ports {clk}]
set_timing_derate -cell_delay -early 0.9000
set_timing_derate -cell_delay -late 1.1000
set_timing_derate -net_delay -early 0.9200
set_timing_derate -net_delay -late 1.0800
set_timing_derate -cell_check -early 0.9900
set_timing_derate -cell_delay -late 1.0100 [get_cells {counter/_12_}]
