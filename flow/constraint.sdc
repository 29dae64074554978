current_design ishex_seq

create_clock -name clk -period 10000 [get_ports clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# rst_n and test_en are asynchronous and both are synchronised inside the block, so they
# keep a one-period bound with no hold check
set_max_delay 10000 -ignore_clock_latency -from [get_ports {rst_n test_en}]
set_false_path -hold -from [get_ports {rst_n test_en}]

set_output_delay 0 -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
