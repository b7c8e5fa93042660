# ==============================================================================
# corner_timing.tcl    Routed decoder slack at one corner alone
# ==============================================================================

read_db      $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIBERTY)
read_spef    $::env(TIMING_SPEF)
read_sdc     $::env(TIMING_SDC)

# ------------------------------------------------------------------------------
# Constrained outputs
# ------------------------------------------------------------------------------

# An output with no path from the virtual clock would drop out of the worst
# slack unseen, so each output's setup and hold paths are counted.
set outputs [all_outputs]
set checks  0
foreach port $outputs {
    foreach delay {max min} {
        if {[llength [find_timing_paths -to $port -path_delay $delay]] > 0} {
            incr checks
        } else {
            puts "unconstrained [get_full_name $port] $delay"
        }
    }
}
puts "outputs [llength $outputs]"
puts "timed checks $checks"

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

report_checks -path_delay max -fields {slew cap input} -digits 4
report_checks -path_delay min -fields {slew cap input} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
