# gimtherm logic timing

current_design gimtherm_logic

set clock_period 1000.0
set io_fraction 0.2

create_clock -name clk -period $clock_period [get_ports clk]

# Inputs and outputs belong to the chip's own clk domain, except ready.
set_input_delay [expr {$clock_period * $io_fraction}] -clock clk \
    [get_ports {rst_n start continuous bit_in trip_code* release_code*}]
set_output_delay [expr {$clock_period * $io_fraction}] -clock clk \
    [get_ports {enable run result* done fault overheat}]

# ready comes from the analog start-up detector and passes a two-stage synchroniser.
set_false_path -from [get_ports ready]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
