# ==============================================================================
# timing.tcl : routed timing and checks at one corner
# ==============================================================================

set corner  $::env(FLOW_CORNER)
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
set libkey  "[string toupper $corner]_LIB_FILES"

# ------------------------------------------------------------------------------
# Routed design
# ------------------------------------------------------------------------------

foreach lib $::env($libkey) {
    read_liberty $lib
}
read_db $results/6_final.odb

set_timing_derate -early 0.95
set_timing_derate -late  1.05
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

# The SDC sets loads after the SPEF was read, and those are timed right only
# once the SPEF is read again.
read_spef $results/6_final.spef

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set setup [worst_slack -max]
set hold  [worst_slack -min]

# Every finding of check_setup counts, not only unconstrained endpoints.
set unconstrained 0
foreach finding [sta::check_timing_cmd 1 1 1 1 1 1 1] {
    puts "check_setup: [lindex $finding 0]"
    foreach object [lrange $finding 1 end] {
        puts "  $object"
    }
    incr unconstrained [expr {max(1, [llength $finding] - 1)}]
}

set antennas [check_antennas -report_file $reports/antenna_$corner.log]

# Slew, capacitance and fanout violators, one line each
report_check_types -max_slew -max_capacitance -max_fanout -violators \
    > $reports/electrical_$corner.rpt
set handle [open $reports/electrical_$corner.rpt]
set electrical [llength [lsearch -all [split [read $handle] "\n"] "*VIOLATED*"]]
close $handle

set out [open $reports/timing_$corner.rpt w]
puts $out [format "%-20s %s"   corner             $corner]
puts $out [format "%-20s %.4f" setup_slack_ns     $setup]
puts $out [format "%-20s %.4f" hold_slack_ns      $hold]
puts $out [format "%-20s %d"   unconstrained      $unconstrained]
puts $out [format "%-20s %d"   antenna_violations $antennas]
puts $out [format "%-20s %d"   electrical_violations $electrical]
close $out

# ------------------------------------------------------------------------------
# Paths for reading
# ------------------------------------------------------------------------------

report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3 \
    > $reports/paths_max_$corner.rpt
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3 \
    > $reports/paths_min_$corner.rpt
