# wattle_seq constraints

set clk_period 20.0
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports CLK]

# EN and RST_N only clear the registers. Their release is taken through the two-flop
# synchroniser, and the count and READY stay put while sync[1] is low, so the release has no
# timing path.
set_false_path -from [get_ports {EN RST_N}]

set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [get_ports READY]

# 5 % derate on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
