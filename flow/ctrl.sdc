# CLOCK
# CLKCTRL from clkgen's gate, 50 MHz.
create_clock -name clk -period 20 [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.3 [get_clocks clk]
set ::sta_recovery_removal_checks_enabled 1

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]
# RUN comes from the comparator latch a few ns after the CLK falling edge.
set_input_delay -clock clk -clock_fall -max 4 [get_ports RUN]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports RUN]
# EN, TEST, RST_N, HELD and SEL are asynchronous and reach only synchronisers and
# the clear. Their setup and recovery stay bounded by one period, and no hold or
# removal check applies to them.
set asynchronous [get_ports {EN TEST RST_N HELD SEL[*]}]
set_input_delay -clock clk 0 $asynchronous
set_false_path -hold -from $asynchronous

# OUTPUTS
# PUMP_EN reaches clkgen's enable latch, which closes at the next CLK rise; half
# a period is kept for the sequencing gates ahead of it.
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 10 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
