# ==============================================================================
# constraint.sdc : timing constraints of the column logic
# ==============================================================================

current_design column_logic

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

set period      100.0
set trim_period 100.0

create_clock -name clk -period $period [get_ports clk]

# trim_clk is the test clock of the trim chain, which runs only while the
# code is written. 100 ns is taken as its fastest period.
create_clock -name trim_clk -period $trim_period [get_ports trim_clk]

set_clock_uncertainty -setup 0.5 [get_clocks {clk trim_clk}]
set_clock_uncertainty -hold  0.1 [get_clocks {clk trim_clk}]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------

set inputs       [get_ports {rst_n start}]
set outputs      [get_ports {pd pre rst sel sample busy}]
set trim_inputs  [get_ports {trim_data trim_load}]
set trim_outputs [get_ports {trim_out trim_code[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n start trim_clk trim_data trim_load}]

# Each output drives the LV input devices of one level shifter, about 1 fF,
# and the wire to it. trim_out drives the next column's trim_data, and
# trim_code the DAC's switches, taken as no heavier.
set_load 0.010 $outputs
set_load 0.010 $trim_outputs

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------

source /opt/signoff/sdc.tcl
set outside      [at_mean_arrival clk]
set trim_outside [at_mean_arrival trim_clk]

set_input_delay  {*}$outside -max 0.0 $inputs
set_input_delay  {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# trim_data comes from the previous column's trim_out on the same trim_clk,
# so it gets the output budget of that column.
set_input_delay  {*}$trim_outside -max [expr {0.2 * $trim_period}] $trim_inputs
set_input_delay  {*}$trim_outside -min 0.0 $trim_inputs
set_output_delay {*}$trim_outside -max [expr {0.2 * $trim_period}] $trim_outputs
set_output_delay {*}$trim_outside -min 0.0 $trim_outputs

# ------------------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------------------

# start and rst_n come from outside with no relation to clk and each enters a
# two-flop synchroniser, so only the wire to its first stage is bounded. The
# release of the synchronised reset stays a timed recovery path.
set_max_delay -ignore_clock_latency 10.0 -from $inputs
set_false_path -hold -from $inputs

# ------------------------------------------------------------------------------
# Clock crossing
# ------------------------------------------------------------------------------

# clk and trim_clk are asynchronous. busy crosses into a two-flop synchroniser
# in the trim register, and rst_n clears that register with no synchroniser,
# so here too only the wire is bounded. set_clock_groups would leave the
# crossing wholly untimed.
foreach {from to} {clk trim_clk trim_clk clk} {
    set_max_delay -ignore_clock_latency 10.0 -from [get_clocks $from] -to [get_clocks $to]
    set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}
