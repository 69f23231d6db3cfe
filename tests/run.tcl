#!/usr/bin/env tclsh
# Short tests of the project's own measurement code: known answers, both orders where a worst is
# picked, and missing or garbled input that must fail.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib measure.tcl]
cd [file join $root tests cases]

set passed 0
set failed 0
set misses {}

# Cases listed in tests/misses.txt fail as known misses: they are run and printed, and do not
# count against the run.
set known {}
if {[file exists [file join $root tests misses.txt]]} {
    set handle [open [file join $root tests misses.txt]]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^(\S+)\s} "$line " -> name] && ![string match "#*" $name]} {
            lappend known $name
        }
    }
    close $handle
}

proc report {name ok detail} {
    global passed failed misses known
    if {$ok} {
        incr passed
        puts "pass $name"
    } elseif {$name in $known} {
        lappend misses $name
        puts "miss $name: $detail (listed in tests/misses.txt)"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# deck figures, or an error for any ngspice error line
proc deck {name} {
    set log [file join [pwd] "$name.log"]
    set status [catch {measure::ngspice "$name.sp" $log} text]
    file delete $log
    if {$status} {
        error $text
    }
    return [measure::values $text]
}

# figures of a deck, run by deck or by another runner such as range_deck, against expected values
proc expect_deck {name checks {runner deck}} {
    if {[catch {$runner $name} found]} {
        report $name 0 $found
        return
    }
    foreach {figure expected tolerance} $checks {
        if {![dict exists $found $figure]} {
            report "$name.$figure" 0 "not printed"
        } else {
            set value [dict get $found $figure]
            report "$name.$figure" [near $value $expected $tolerance] "$value, expected $expected +- $tolerance"
        }
    }
}

proc expect_error {name script} {
    set status [catch {uplevel 1 $script} message]
    report $name [expr {$status == 1}] "no error: $message"
}

# settling: first-order steps of both signs with known 1% times
expect_deck settle_known {settle_ns 460.5 3 step_mv 300 3}
expect_deck settle_falling {settle_ns 230.3 3 step_mv -300 3}
expect_error settle_no_track {deck settle_no_track}

# tone amplitude by Fourier over whole periods, beside a 10 MHz clock tone and an offset
expect_deck tone_known {tone_mv 3.0 0.03}
expect_error tone_no_signal {deck tone_no_signal}

# phase margin: three equal poles at 1 MHz, past -180 degrees at the crossover behind a gain of 10
# (-7.03 degrees) and short of it behind 3 (41.69 degrees); with no crossover there is no margin
expect_deck margin_known {pm_deg -7.03 0.1 ugf_hz 1.908e6 2e4}
expect_deck margin_stable {pm_deg 41.69 0.1}
# both loops decks take their margins by the tested formula
proc define_line {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^define margin_deg.*$} $text line]} {
        return ""
    }
    return $line
}
foreach deck {loops_first_stage.sp loops.sp} {
    set formula [define_line [file join $root bench $deck]]
    report margin_formula.$deck [expr {$formula ne "" && $formula eq [define_line margin_known.sp]}] \
        "the formula '$formula' of $deck differs from the tested one"
}
if {[catch {deck margin_no_crossover} found]} {
    report margin_no_crossover 1 ""
} else {
    report margin_no_crossover [expr {![dict exists $found pm_deg]}] "printed [expr {[dict exists $found pm_deg] ? [dict get $found pm_deg] : {}}]"
}

# noise band integral: a one-pole density against its closed form, a divider's thermal noise
# against ngspice's total, then a total twice the integral, a missing density and a short sweep
expect_deck noise_band_known {band_uvrms 4.862 0.03 total_uvrms 4.862 0.001}
expect_deck noise_band_resistor {band_uvrms 25.71 0.2 band_ratio 1.0 0.005}
expect_error noise_band_mismatch {deck noise_band_mismatch}
expect_error noise_band_missing {deck noise_band_missing}
expect_error noise_band_short {deck noise_band_short}

# an ngspice error line fails the run even when ngspice exits normally
expect_error error_line {deck error_line}
# so does a transient operating point, which is no working point
expect_error transient_op {deck transient_op}

# figures from a log
set log "gain_vv = 101.5\nsettle_ns=212\nnote = text\nbad_figure = nan\n  power_mw =  0.31 extra\n"
set found [measure::values $log]
report values_known [expr {[dict get $found gain_vv] == 101.5 && [dict get $found settle_ns] == 212 && [dict get $found power_mw] == 0.31}] $found
report values_skip_text [expr {![dict exists $found note] && ![dict exists $found bad_figure]}] $found
expect_error require_missing {measure::require $found {gain_vv bad_figure} log}
report require_order [expr {[measure::require $found {settle_ns gain_vv} log] eq {212 101.5}}] "order lost"

# worst of several, in both orders, keeping the sign
report worst_negative_last [expr {[measure::worst {2.0 -3.0}] == -3.0}] [measure::worst {2.0 -3.0}]
report worst_negative_first [expr {[measure::worst {-3.0 2.0}] == -3.0}] [measure::worst {-3.0 2.0}]
report worst_positive [expr {[measure::worst {-1.5 4.0 0.5}] == 4.0}] [measure::worst {-1.5 4.0 0.5}]
expect_error worst_empty {measure::worst {}}

# quadratic transfer: fit from +-20 mV and its inverse, both signs of slope and curvature
lassign [measure::quadratic_fit 0.020 0.201 -0.179 0.001] fit_slope fit_curvature
report quadratic_fit_known [expr {[near $fit_slope 9.5 1e-9] && [near $fit_curvature 25.0 1e-6]}] "$fit_slope $fit_curvature"
report quadratic_fit_sign [near [lindex [measure::quadratic_fit 0.020 -0.19 0.19 0.0] 0] -9.5 1e-9] [measure::quadratic_fit 0.020 -0.19 0.19 0.0]
expect_error quadratic_fit_garbled {measure::quadratic_fit 0 0.2 -0.2 0}
set inverse [measure::inverse_quadratic -0.300 10.0 -800.0]
report inverse_quadratic_known [near [expr {10.0 * $inverse - 800.0 * $inverse * $inverse}] -0.300 1e-12] $inverse
report inverse_quadratic_branch [expr {$inverse < 0 && $inverse > -0.05}] $inverse
report inverse_quadratic_falling [near [measure::inverse_quadratic 0.100 -10.0 0.0] -0.010 1e-12] [measure::inverse_quadratic 0.100 -10.0 0.0]
report inverse_quadratic_bent [near [measure::inverse_quadratic 0.2 -10.0 500.0] -0.0123607 1e-6] [measure::inverse_quadratic 0.2 -10.0 500.0]
expect_error inverse_quadratic_unreachable {measure::inverse_quadratic -0.5 10.0 100.0}
expect_error inverse_quadratic_flat {measure::inverse_quadratic 0.1 0 0}

# secant search step: exact on a line in either order, its slope held, a garbled input fails
report secant_known [near [measure::secant_step 1.0 0.5 2.0 1.0 2.0] 4.0 1e-12] [measure::secant_step 1.0 0.5 2.0 1.0 2.0]
report secant_swapped [near [measure::secant_step 2.0 1.0 1.0 0.5 2.0] 4.0 1e-12] [measure::secant_step 2.0 1.0 1.0 0.5 2.0]
report secant_flat [near [measure::secant_step 0.0 0.0 1.0 0.01 0.26] 2.0 1e-12] [measure::secant_step 0.0 0.0 1.0 0.01 0.26]
report secant_same_input [near [measure::secant_step 1.0 0.2 1.0 0.3 0.5] 1.2 1e-12] [measure::secant_step 1.0 0.2 1.0 0.3 0.5]
expect_error secant_garbled {measure::secant_step 1.0 x 2.0 1.0 2.0}

# trim probe: slope and centre from +-3 mV on one site, both signs of slope, garbled input
lassign [measure::probe_fit 0.003 0.0825 -0.0195] probe_slope probe_centre
report probe_fit_known [expr {[near $probe_slope 17.0 1e-9] && [near $probe_centre 0.0315 1e-12]}] "$probe_slope $probe_centre"
lassign [measure::probe_fit 0.003 -0.0195 0.0825] probe_slope probe_centre
report probe_fit_falling [expr {[near $probe_slope -17.0 1e-9] && [near $probe_centre 0.0315 1e-12]}] "$probe_slope $probe_centre"
expect_error probe_fit_zero {measure::probe_fit 0 0.05 -0.05}
expect_error probe_fit_garbled {measure::probe_fit 0.003 0.05 {}}

# trim correction: a landing 5 % short on a transfer that bends, on a line, of both signs, then
# landings that no fit describes
set scale [measure::rescale 0.300 0.285 0.300]
report rescale_compressed [near [expr {0.300 * $scale - 0.015 * $scale * $scale}] 0.300 1e-12] $scale
report rescale_compressed_size [expr {$scale > 1.05 && $scale < 1.06}] $scale
report rescale_negative [near [measure::rescale -0.300 -0.285 -0.300] $scale 1e-12] [measure::rescale -0.300 -0.285 -0.300]
report rescale_line [near [measure::rescale 0.300 0.300 0.310] [expr {0.310 / 0.300}] 1e-12] [measure::rescale 0.300 0.300 0.310]
report rescale_overshoot [near [measure::rescale 0.280 0.320 0.307] 0.963743 1e-6] [measure::rescale 0.280 0.320 0.307]
report rescale_chord [near [measure::rescale 0.300 0.200 0.300] 1.5 1e-12] [measure::rescale 0.300 0.200 0.300]
expect_error rescale_collapsed {measure::rescale -0.300 -0.001 -0.300}
expect_error rescale_wrong_sign {measure::rescale 0.300 -0.290 0.300}
expect_error rescale_garbled {measure::rescale 0.300 nan 0.300}

# trim placement of the second group from the first: an odd transfer keeps the ratio, one with an
# even term mirrors it, in both orders of landing against prediction; a collapsed landing fails
report mirrored_odd [near [measure::mirrored_slope 17.0 0.300 0.282 1] 15.98 1e-9] [measure::mirrored_slope 17.0 0.300 0.282 1]
report mirrored_even_short [near [measure::mirrored_slope 17.0 0.300 0.282 0] 18.02 1e-9] [measure::mirrored_slope 17.0 0.300 0.282 0]
report mirrored_even_long [near [measure::mirrored_slope 17.0 -0.300 -0.318 0] 15.98 1e-9] [measure::mirrored_slope 17.0 -0.300 -0.318 0]
expect_error mirrored_collapsed {measure::mirrored_slope 17.0 -0.300 -0.001 0}
expect_error mirrored_garbled {measure::mirrored_slope 17.0 0.300 {} 1}

# trim's third placement: a transfer of gain 0.9 in units of the wanted change for both signs, one
# of gain 1.1, then a garbled input and nothing wanted
report secant_scale_known [near [measure::secant_scale 0.270 1.05 0.2835 0.300] [expr {1 / 0.9}] 1e-9] [measure::secant_scale 0.270 1.05 0.2835 0.300]
report secant_scale_negative [near [measure::secant_scale -0.270 1.05 -0.2835 -0.300] [expr {1 / 0.9}] 1e-9] [measure::secant_scale -0.270 1.05 -0.2835 -0.300]
report secant_scale_overshoot [near [measure::secant_scale 0.330 0.95 0.3135 0.300] [expr {1 / 1.1}] 1e-9] [measure::secant_scale 0.330 0.95 0.3135 0.300]
expect_error secant_scale_garbled {measure::secant_scale 0.270 1.05 x 0.300}
expect_error secant_scale_unwanted {measure::secant_scale 0.270 1.05 0.2835 0}

# trim landing window, both sides, both edges, and a garbled sign or window
report landed_inside [measure::landed 0.307 1 0.300 0.315] ""
report landed_short [expr {![measure::landed 0.2995 1 0.300 0.315]}] ""
report landed_long [expr {![measure::landed 0.3155 1 0.300 0.315]}] ""
report landed_negative [measure::landed -0.300 -1 0.300 0.315] ""
report landed_wrong_side [expr {![measure::landed 0.307 -1 0.300 0.315]}] ""
report landed_negative_long [expr {![measure::landed -0.316 -1 0.300 0.315]}] ""
expect_error landed_sign {measure::landed 0.307 0 0.300 0.315}
expect_error landed_empty {measure::landed 0.307 1 0.315 0.300}
expect_error landed_garbled {measure::landed {} 1 0.300 0.315}

# children's CPU time from a process status: a command with a space and a parenthesis in its name,
# then a status cut short
set stat "4242 (tcl sh)) S 1 4242 4242 0 -1 4194304 900 1200 0 0 15 4 31250 1250 20 0 1 0 100 1000 200"
report children_cpu_known [near [measure::children_cpu $stat 100] 325.0 1e-9] [measure::children_cpu $stat 100]
expect_error children_cpu_short {measure::children_cpu "4242 (tclsh) S 1 4242 4242 0 -1" 100}
expect_error children_cpu_no_rate {measure::children_cpu $stat 0}
# this process's own children: a child's fixed count of loop turns must be counted
set before [measure::own_children_cpu]
exec tclsh << {for {set turn 0} {$turn < 3000000} {incr turn} {}}
set spent [expr {[measure::own_children_cpu] - $before}]
report own_children_cpu_counts [expr {$before >= 0 && $spent >= 0.05 && $spent < 30}] "$before, $spent"

# SC resistance of a cutoff
report sc_resistance_known [near [measure::sc_resistance 300.0 106e-12] 5.0048e6 1e3] [measure::sc_resistance 300.0 106e-12]
expect_error sc_resistance_garbled {measure::sc_resistance -300.0 106e-12}

# chain range: the range deck's measurement block on known transfer curves
proc range_deck {name} {
    global root
    set handle [open [file join $root bench range_chain.sp]]
    set text [read $handle]
    close $handle
    if {![regexp {\n(\.control\n.*\n\.endc)\n} $text -> measurement]} {
        error "no measurement block in the range deck"
    }
    set handle [open $name.sp]
    set circuit [read $handle]
    close $handle

    set folder [file join $root build tests]
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle "$circuit\n$measurement\n\n.end"
    close $handle
    set found [measure::values [measure::ngspice $deck [file join $folder $name.log]]]
    measure::require $found {gain_full range_full_mv gain_low range_low_mv} $name
    return $found
}

expect_deck range_known {
    gain_full 10.0 0.02 range_full_mv 40 0 range_full_up_mv 40 0 range_full_down_mv 40 0
    gain_low 12.5 0.02 range_low_mv 20 0
} range_deck
expect_deck range_one_sided {
    range_full_up_mv 30 0 range_full_down_mv 78 0 range_full_mv 30 0
    range_low_up_mv 78 0 range_low_down_mv 25 0 range_low_mv 25 0
} range_deck
expect_error range_no_sweep {range_deck range_no_sweep}
expect_error range_dead {range_deck range_dead}
expect_error range_inverted {range_deck range_inverted}

# first-stage reach: a transfer clipped at the floor in both orders of its output levels, one that
# folds back, one that runs to the sweep's ends, then a falling one and one with an output missing
expect_deck reach_known {
    reach_up_mv 339 0.01 reach_down_mv 336 0.01 reach_slope 9 0.001 reach_up_open 0 0 reach_down_open 0 0
}
expect_deck reach_mirrored {reach_up_mv 336 0.01 reach_down_mv 339 0.01 reach_slope 9 0.001}
expect_deck reach_fold {reach_up_mv 200 0.01 reach_down_mv 200 0.01 reach_slope 10 0.01}
expect_deck reach_open {reach_up_mv 225 0.01 reach_down_mv 225 0.01 reach_up_open 1 0 reach_down_open 1 0}
expect_error reach_inverted {deck reach_inverted}
expect_error reach_missing {deck reach_missing}

# tests of the model, the logic bench and the flow script, one file each
foreach part [lsort [glob -nocomplain -directory [file join $root tests parts] *.tcl]] {
    source $part
}

if {[llength $misses] > 0} {
    puts "known misses: [join $misses {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
