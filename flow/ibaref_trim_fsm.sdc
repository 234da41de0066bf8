# CLOCK
# The part runs from a 1 kHz clock, but it is timed at 100 ns. OpenSTA keeps times in
# single precision, which leaves only 0.06 ns of resolution at a 1 ms period. A shorter
# period only takes margin away, so every check met here is met at 1 kHz.
set period 100.0
create_clock -name clk -period $period [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The comparator decides on the falling edge, when cmp_clk rises.
set io_budget [expr {0.2 * $period}]
set_input_delay -max $io_budget -clock clk [get_ports {start rst_n}]
set_input_delay -min 0 -clock clk [get_ports {start rst_n}]
set_input_delay -max $io_budget -clock clk -clock_fall [get_ports cmp_out]
set_input_delay -min 0 -clock clk -clock_fall [get_ports cmp_out]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {start rst_n cmp_out}]

# OUTPUTS
# cmp_clk is the comparator's strobe, a gated copy of the inverted clock, so it takes
# no output delay.
set data_outputs [get_ports {code[*] code5_n cmp_en done fail}]
set_output_delay -max $io_budget -clock clk $data_outputs
set_output_delay -min 0 -clock clk $data_outputs
set_load 0.01 [all_outputs]
