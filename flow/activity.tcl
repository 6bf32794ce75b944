# conversion mode: reset released, test low, a decision a clock at random;
# densities are transitions per ns (-activity misreads its unit here)
set_power_activity -input_ports [get_ports rst_n] -density 0 -duty 1
set_power_activity -input_ports [get_ports test] -density 0 -duty 0
set_power_activity -input_ports [get_ports cmp] -density 0.005 -duty 0.5
