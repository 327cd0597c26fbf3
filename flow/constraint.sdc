# Wake-up sequencer at 10 MHz

current_design slodrop_sequencer

set clock_period 100.0
set io_fraction 0.2

create_clock -name clk -period $clock_period [get_ports clk]

# rst_n is asynchronous to clk, and only the synchroniser's first flop changes
# state when it is released. It is still given an input delay so that recovery
# and removal are timed and the reset net is buffered like any other.
set_input_delay [expr {$clock_period * $io_fraction}] -clock clk [get_ports rst_n]
set_output_delay [expr {$clock_period * $io_fraction}] -clock clk [get_ports ready]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
