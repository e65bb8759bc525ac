# Calibration logic sign-off timing

set corner $::env(STA_CORNER)
set results $::env(STA_RESULTS)

read_liberty $::env(STA_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# Derate every delay by 5%
set sta_recovery_removal_checks_enabled 1
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# Refuse a corner with no timed path
# An unconstrained design reports an infinite slack, which must not pass.
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
set paths [llength [find_timing_paths -path_delay min_max -group_path_count 1000 -endpoint_path_count 1]]
puts "timed paths at $corner: $paths"
if {$paths < 20 || abs($setup) > 1e6 || abs($hold) > 1e6} {
    puts "sta: no timed paths at $corner"
    exit 1
}

# Count slew, load and fanout limit misses
report_check_types -max_slew -max_capacitance -max_fanout -violators
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]
puts "electrical violations at $corner: $electrical"

puts [format "setup_slack_%s_ns = %.3f" $corner [expr {$setup * 1e9}]]
puts [format "hold_slack_%s_ns = %.3f" $corner [expr {$hold * 1e9}]]
