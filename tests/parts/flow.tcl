# flow script: the figures that it reads from the flow's reports

source [file join $root bench flow.tcl]

proc flow_case {name} {
    flow::read_report $name
}

# routing violations, with the log's last count
report flow_route_clean [expr {[flow::route_violations [flow_case flow_route_clean.rpt] [flow_case flow_route_clean.log]] == 0}] ""
set count [flow::route_violations [flow_case flow_route_three.rpt] [flow_case flow_route_three.log]]
report flow_route_three [expr {$count == 3}] $count
expect_error flow_route_log_disagrees {flow::route_violations [flow_case flow_route_three.rpt] [flow_case flow_route_clean.log]}
expect_error flow_route_cut {flow::route_violations [flow_case flow_route_cut.rpt] [flow_case flow_route_cut.log]}
expect_error flow_route_no_count {flow::route_violations [flow_case flow_route_clean.rpt] [flow_case flow_route_nocount.log]}
expect_error flow_route_missing {flow_case flow_route_missing.rpt}

# antennas: one violated net over two pins beside a clean net
set count [flow::antenna_violations [flow_case flow_antenna_one.rpt] [flow_case flow_antenna_one.log]]
report flow_antenna_one [expr {$count == 1}] $count
report flow_antenna_clean [expr {[flow::antenna_violations [flow_case flow_antenna_clean.rpt] [flow_case flow_antenna_clean.log]] == 0}] ""
expect_error flow_antenna_log_disagrees {flow::antenna_violations [flow_case flow_antenna_clean.rpt] [flow_case flow_antenna_one.log]}
expect_error flow_antenna_garbled {flow::antenna_violations [flow_case flow_antenna_garbled.rpt] [flow_case flow_antenna_one.log]}

# layout DRC markers
set count [flow::layout_violations [flow_case flow_drc_two.lyrdb] [flow_case flow_drc_two.log]]
report flow_drc_two [expr {$count == 2}] $count
report flow_drc_clean [expr {[flow::layout_violations [flow_case flow_drc_clean.lyrdb] [flow_case flow_drc_clean.log]] == 0}] ""
expect_error flow_drc_log_disagrees {flow::layout_violations [flow_case flow_drc_two.lyrdb] [flow_case flow_drc_clean.log]}
expect_error flow_drc_no_count {flow::layout_violations [flow_case flow_drc_clean.lyrdb] [flow_case flow_drc_nocount.log]}
expect_error flow_drc_cut {flow::layout_violations [flow_case flow_drc_cut.lyrdb] [flow_case flow_drc_two.log]}
expect_error flow_drc_missing {flow_case flow_drc_missing.lyrdb}

# slack: the worst group, the worst corner in either order, a negative slack kept negative
report flow_setup_groups [near [flow::worst_slack [flow_case flow_setup_slow.rpt]] 1.25 1e-9] ""
set slack [flow::corner_slack {flow_setup_slow.rpt flow_setup_fast.rpt}]
report flow_setup_slow_worse [near $slack 1.25 1e-9] $slack
set slack [flow::corner_slack {flow_hold_slow.rpt flow_hold_fast.rpt}]
report flow_hold_fast_worse [near $slack 0.1267 1e-9] $slack
set slack [flow::corner_slack {flow_hold_fast.rpt flow_hold_slow.rpt}]
report flow_hold_order [near $slack 0.1267 1e-9] $slack
set slack [flow::corner_slack {flow_setup_fast.rpt flow_setup_negative.rpt}]
report flow_setup_negative [near $slack -0.25 1e-9] $slack
expect_error flow_slack_garbled {flow::corner_slack {flow_setup_slow.rpt flow_slack_garbled.rpt}}
expect_error flow_slack_none {flow::corner_slack {flow_slack_none.rpt}}
expect_error flow_slack_missing {flow::corner_slack {flow_setup_slow.rpt flow_hold_missing.rpt}}

# step times, with and without hours
set steps [flow::step_times flow_steps.log]
lassign [lindex $steps 0] name wall cpu
report flow_step_minutes [expr {[llength $steps] == 2 && [near $wall 35.26 1e-9] && [near $cpu 58.32 1e-9]}] $steps
lassign [lindex $steps 1] name wall cpu
report flow_step_hours [expr {[near $wall 3723.5 1e-9] && [near $cpu 3703.0 1e-9]}] $steps
