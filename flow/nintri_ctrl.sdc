# 10 MHz from the bench, 200 ps edges
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_input_transition 0.2 [all_inputs]

# strobe: the kit's gate on the inverted clock, high in the second half of each enabled clock
create_generated_clock -name cmpclk -source [get_ports clk] -edges {2 3 4} \
    [get_pins sar.strobe_gate.icg/GCLK]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# rst_n and test: asynchronous, held to what a part on the same 10 MHz clock can give
set_input_delay -clock clk -max 30 [get_ports {rst_n test}]
set_input_delay -clock clk -min 1 [get_ports {rst_n test}]

# cmp: the sr latch's decision after the strobe at clk falling, 20 ns at ss_cold plus 10
set_input_delay -clock clk -clock_fall -max 30 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 1 [get_ports cmp]

# every output within 5 ns of the edge that launches it: the dac settles for 45 of the 50 ns
# between b and the strobe; cmpclk is the strobe itself, and b's budget ends at clk
# falling, ahead of it
set data_out [get_ports -filter "name != cmpclk" [all_outputs]]
set_output_delay -clock clk -max 45 $data_out
set_output_delay -clock clk -min 0 $data_out
set_output_delay -clock clk -clock_fall -max 45 -add_delay $data_out
set_output_delay -clock clk -clock_fall -min 0 -add_delay $data_out

# switch drivers inside the ip; code, done and the verdict leave it
set_load 0.02 [all_outputs]
set_load 0.05 [get_ports {code[*] done pass f_sv f_osc f_bit bist_done}]
