# Routed ladlux_ctrl checks
set results $::env(FLOW_RESULTS)

# Load both corners
define_corners slow fast
read_liberty -corner slow $::env(FLOW_SLOW_LIB)
read_liberty -corner fast $::env(FLOW_FAST_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef

# Time with the project's own constraints, derate included
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Report the worst slacks
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack_scene $scene $min_max]
    puts [format "slack %s %s = %.4f" $corner $check [expr {$slack * 1e9}]]
  }
}

# Count the antenna and electrical violations
# Report the violators first, because the fanout count alone crashes openroad.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "antenna_violations = [check_antennas]"
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts "max_fanout_violations = [sta::max_fanout_violation_count]"
