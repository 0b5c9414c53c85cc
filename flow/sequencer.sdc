# ==============================================================================
# sequencer.sdc               Sequencer clock, derates and port budgets
# ==============================================================================
source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
set period 250.0

create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
# SW_ON drives the load switch's gate pull-up and its four long pull-down
# gates, about 0.1 pF by gate area. RST_N drives one MCU pin and its wire,
# CHECK one gate of the power-good detector.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {CLK PD}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 [get_ports PG]
set_load 0.12 [get_ports SW_ON]
set_load 0.02 [get_ports RST_N]
set_load 0.01 [get_ports CHECK]

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------
# PG is released by the power-good detector at any time. It is timed here as a
# reset launched by CLK, so recovery and removal at both synchroniser stages
# are checked. A real release inside that window only delays reset_n by one
# cycle, because the second stage samples the first.
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max [expr {0.4 * $period}] [get_ports {PG PD}]
set_input_delay  {*}$outside -min 0.0                    [get_ports {PG PD}]
set_output_delay {*}$outside -max [expr {0.4 * $period}] [get_ports {SW_ON RST_N CHECK}]
set_output_delay {*}$outside -min 0.0                    [get_ports {SW_ON RST_N CHECK}]
