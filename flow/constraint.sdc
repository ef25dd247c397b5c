current_design venbia_trim

set clk_period 4000

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set inputs  [get_ports {rst_n start cmp range}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.02 $outputs

# PORT BUDGETS
# start, range and rst_n come from core registers on the rising edge and get a
# quarter of the period outside. cmp comes from the comparator latch, whose
# strobe opens at the falling edge, so it may arrive up to three quarters
# into the period. The outputs feed the level shifters, the latch strobe and
# core registers, and must settle a quarter period before the next rising
# edge, which still leaves cmp_clk a quarter period after the falling edge
# that launches it. Minimum delays are zero.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max [expr {0.25 * $clk_period}] [get_ports {rst_n start range}]
set_input_delay  {*}$outside -max [expr {0.75 * $clk_period}] [get_ports cmp]
set_input_delay  {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max [expr {0.25 * $clk_period}] $outputs
set_output_delay {*}$outside -min 0 $outputs
