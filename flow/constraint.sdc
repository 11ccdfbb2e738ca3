# ============================================================================
# constraint.sdc: decimator clock, port budgets and derate
# ============================================================================

current_design decimator

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set period 100.0
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2  [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------

set inputs [get_ports {BIT TEST_ON RST_N}]

# BIT and TEST_ON leave clkgen's rising-edge registers, and the decimator
# takes them on the falling edge, half a period later.
set_input_delay  -clock CLK -max [expr {0.20 * $period}] $inputs
set_input_delay  -clock CLK -min [expr {0.01 * $period}] $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs

# TEST_OUT drives the test pad over the route to the pad ring
set_output_delay -clock CLK -max [expr {0.30 * $period}] [get_ports TEST_OUT]
set_output_delay -clock CLK -min 0.0                     [get_ports TEST_OUT]
set_load 0.05 [get_ports TEST_OUT]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
