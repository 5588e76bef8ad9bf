# ==============================================================================
# constraint.sdc : timing constraints of the frame sequencer
# ==============================================================================

current_design sequencer

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set period 100.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------

set inputs  [get_ports {rst_n start}]
set outputs [get_ports {pd pre rst sel sample busy}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n start}]

# Each output drives the LV input devices of one level shifter, about 1 fF,
# and the wire to it.
set_load 0.010 $outputs

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max 0.0 $inputs
set_input_delay  {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# ------------------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------------------

# start and rst_n come from outside with no relation to clk and each enters a
# two-flop synchroniser, so only the wire to its first stage is bounded. The
# release of the synchronised reset stays a timed recovery path.
set_max_delay -ignore_clock_latency 10.0 -from $inputs
set_false_path -hold -from $inputs
