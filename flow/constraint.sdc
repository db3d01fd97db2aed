current_design weiqpll_ctrl

# times in ps

# clocks
# vdiv and odiv at the oscillator's top of 13.64 GHz (fast) divided by 16, fb at that top over 2 x 13
create_clock -name ref_clk -period 4000 [get_ports ref_clk]
create_clock -name vdiv -period 1170 [get_ports vdiv]
create_clock -name odiv -period 1170 [get_ports odiv]
create_clock -name fb -period 1900 [get_ports fb]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# gray crossings
# each bus must reach its first synchroniser stage within one period of its own clock, so that two bits
# never differ by more than one count; clock latency is left out of the limit, and hold across the
# asynchronous boundary is not checked
set_max_delay 1170 -ignore_clock_latency -from [get_clocks vdiv] -to [get_clocks ref_clk]
set_max_delay 1170 -ignore_clock_latency -from [get_clocks odiv] -to [get_clocks ref_clk]
set_max_delay 1900 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks {vdiv odiv fb}] -to [get_clocks ref_clk]

# ports
# register writes come from the reference domain, and the analog blocks take the outputs as static
# levels; rst_n is asynchronous, and every domain releases it through its own pipe
set_input_delay 800 -clock ref_clk [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_output_delay 800 -clock ref_clk [all_outputs]
set_false_path -from [get_ports rst_n]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]
