# wattle_seq constraints

set clk_period 20.0
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports CLK]

# jitter and margin of the chip's clock
set_clock_uncertainty -setup 0.3 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# the chip's logic drives the inputs and takes READY
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {EN RST_N AWAKE}]
set_load 0.03 [get_ports READY]

# EN, RST_N and AWAKE clear the registers. Their release is taken through the two-flop
# synchroniser, and the count and READY stay put while sync[1] is low, so the release into the
# registers has no timing path.
set_false_path -from [get_ports {EN RST_N AWAKE}] -to [all_registers]

# READY also falls through one gate with any of the three, within the datasheet's 1 ns. READY
# takes maximum delays and no output delay, because OpenSTA would take an output delay and the
# clock's uncertainty off this unclocked path's budget too.
set_max_delay 1.0 -from [get_ports {EN RST_N AWAKE}] -to [get_ports READY]
set_max_delay [expr {$clk_period * (1 - $io_fraction)}] -from [all_registers -clock_pins] -to [get_ports READY]

# 5 % derate on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
