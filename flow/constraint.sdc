current_design sinc3_decimator

set clock_period 156.25
set io_fraction 0.2

create_clock -name clock -period $clock_period [get_ports clock]

set_input_delay [expr {$clock_period * $io_fraction}] -clock clock [all_inputs -no_clocks]
set_output_delay [expr {$clock_period * $io_fraction}] -clock clock [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
