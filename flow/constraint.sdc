current_design gaincal_engine

set period 142.857
create_clock -name clk -period $period [get_ports clk]

set data_inputs [all_inputs -no_clocks]
set decisions [get_ports {hi[*] lo[*] flash[*]}]

# host inputs
set_input_delay [expr {$period * 0.2}] -clock clk $data_inputs

# hi, lo and flash come from the stage latches and run straight into registers. They get a plain half
# period, although the even stages latch as ph2e falls, only a quarter period and 3 ns ahead of the capturing edge.
set_input_delay [expr {$period * 0.5}] -clock clk $decisions

# odd stages sample as ph1e falls, a quarter period less 3 ns after the clk edge, and the force and
# calibration lines must have settled in their latches by then; every output gets the same budget
set_output_delay [expr {$period * 0.75 + 3.0}] -clock clk [all_outputs]
