current_design qosc_seq

# the flow reads the synthesis period from this line
set clk_period 40.0
create_clock -name clk -period $clk_period [get_ports clk]

# 5% derate on every cell and wire, clock and data, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {en rst_n agood qsign range}]
set_load 0.01 [all_outputs]

# en and rst_n are asynchronous. They reach the flops only through the clear of the reset
# synchroniser and the clock-gate latch, which is open only while clk is low
set_false_path -from [get_ports {en rst_n}]

# clk reaches the clock-gate latch's input as well as its gate, to hold the input low during a high
# phase until the latch has passed en. The latch is open only in the low phase, and the input does
# not change at the rising edge with en high, so no path from clk to it is timed
set_false_path -from [get_ports clk] -to [get_pins {clock_enable*/D}]

# the latch's own output returns to its input only to hold it while it is closed
set_false_path -through [get_pins {clock_enable*/Q}] -to [get_pins {clock_enable*/D}]

# agood and qsign come from the analog comparators with no relation to clk, and each
# enters through its own two-flop synchroniser
set_false_path -from [get_ports {agood qsign}]

# range is captured once, on the first clock after release, and is steady by then
set_false_path -from [get_ports range]

# the outputs go to level shifters and analog switches that have no clock, so a fifth of the period is kept for them
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
