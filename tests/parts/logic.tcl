# logic bench: figures from its own testbench and reset-test logs

source [file join $root bench logic.tcl]

proc logic_log {name} {
    return [logic::read_file $name.log]
}

# known runs, with failures and without, and one whose printing stopped at its limit
set result [logic::bench_result [logic_log logic_known] short_cold]
report logic_known [expr {[dict get $result failures] == 2 && [dict get $result checks] == 559134
    && [llength [dict get $result lines]] == 2}] $result
set result [logic::bench_result [logic_log logic_clean] product]
report logic_clean [expr {[dict get $result failures] == 0 && [dict get $result checks] == 7681555}] $result
set result [logic::bench_result [logic_log logic_suppressed] short_hot]
report logic_suppressed [expr {[dict get $result failures] == 250 && [llength [dict get $result lines]] == 3}] \
    $result

# a run that stopped early, a garbled or doubled count, a count that hides or invents failures, no
# checks at all, and another run's log
expect_error logic_no_final {logic::bench_result [logic_log logic_no_final] short_cold}
expect_error logic_garbled {logic::bench_result [logic_log logic_garbled] short_cold}
expect_error logic_twice {logic::bench_result [logic_log logic_twice] short_cold}
expect_error logic_hidden {logic::bench_result [logic_log logic_hidden] short_cold}
expect_error logic_uncounted {logic::bench_result [logic_log logic_uncounted] short_cold}
expect_error logic_no_checks {logic::bench_result [logic_log logic_no_checks] short_cold}
expect_error logic_other_run {logic::bench_result [logic_log logic_other_run] short_cold}
expect_error logic_empty {logic::bench_result "" product}

# reset test
report logic_reset_known [expr {[logic::reset_result [logic_log logic_reset_known]] == 2}] \
    [logic::reset_result [logic_log logic_reset_known]]
report logic_reset_clean [expr {[logic::reset_result [logic_log logic_reset_clean]] == 0}] \
    [logic::reset_result [logic_log logic_reset_clean]]
expect_error logic_reset_no_final {logic::reset_result [logic_log logic_reset_no_final]}
expect_error logic_reset_garbled {logic::reset_result [logic_log logic_reset_garbled]}
expect_error logic_reset_miscount {logic::reset_result [logic_log logic_reset_miscount]}

# a tool that exits non-zero, or is missing, fails the run
file mkdir [file join $root build tests]
expect_error logic_run_failed {logic::run [file join $root build tests logic_run.log] false}
expect_error logic_run_missing {logic::run [file join $root build tests logic_run.log] nosuchtool_logic}
report logic_run_known [expr {[string trim [logic::run [file join $root build tests logic_run.log] echo done]] eq "done"}] ""
