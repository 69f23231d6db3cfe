#!/usr/bin/env tclsh
# logic: ctrl's self-checking testbench around the trim model, and its reset test, in Icarus

namespace eval logic {}

# Failures, checks and failure lines of one testbench run from its log. A log without exactly one
# final line for that run, a garbled count, or a count that disagrees with the failure lines printed
# is an error, so a run that stopped early never reads as clean.
proc logic::bench_result {text run} {
    set printed {}
    set suppressed 0
    set finals {}
    foreach line [split $text "\n"] {
        if {![regexp {^logic_bench (\S+)( done)?: (.*)$} $line -> name done rest]} {
            continue
        }
        if {$name ne $run} {
            error "$run: a line of run $name in its log"
        }
        if {$done ne ""} {
            lappend finals $rest
        } elseif {[string match "FAIL at *" $rest]} {
            lappend printed $line
        } elseif {$rest eq "further failures not printed"} {
            set suppressed 1
        }
    }
    if {[llength $finals] != 1} {
        error "$run: [llength $finals] final lines, expected one"
    }
    if {![regexp {^(\d+) failures in (\d+) checks$} [lindex $finals 0] -> failures checks]} {
        error "$run: garbled final line '[lindex $finals 0]'"
    }
    set failures [scan $failures %d]
    set checks [scan $checks %d]
    if {$checks == 0} {
        error "$run: no checks made"
    }
    set count [llength $printed]
    if {$failures < $count || (!$suppressed && $failures != $count) || ($suppressed && $failures == $count)} {
        error "$run: $failures failures counted against $count printed"
    }
    return [dict create failures $failures checks $checks lines $printed]
}

# Output bits of ctrl found unknown by the reset test, from its log, with the same rules.
proc logic::reset_result {text} {
    set printed 0
    set finals {}
    foreach line [split $text "\n"] {
        if {[string match "logic_reset: UNKNOWN *" $line]} {
            incr printed
        } elseif {[regexp {^logic_reset done: (.*)$} $line -> rest]} {
            lappend finals $rest
        }
    }
    if {[llength $finals] != 1} {
        error "reset: [llength $finals] final lines, expected one"
    }
    if {![regexp {^(\d+) unknown output bits in (\d+) bit checks$} [lindex $finals 0] -> unknown looked]} {
        error "reset: garbled final line '[lindex $finals 0]'"
    }
    set unknown [scan $unknown %d]
    if {[scan $looked %d] == 0} {
        error "reset: no output bit looked at"
    }
    if {$unknown != $printed} {
        error "reset: $unknown unknown bits counted against $printed printed"
    }
    return $unknown
}

proc logic::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# A compile or simulation that exits non-zero is an error naming its log.
proc logic::run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        error "[lindex $args 0] failed ($message); see $log"
    }
    return [read_file $log]
}

proc logic::main {} {
    global env
    set root [file normalize [file join [file dirname [info script]] ..]]
    source [file join $root bench lib measure.tcl]
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set work [file normalize $env(SIGNOFF_DIR)]
    file mkdir $work
    foreach tool {iverilog vvp timeout} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }

    set sources [list [file join $root rtl ctrl.sv] [file join $root model trim.sv] \
        [file join $root bench logic logic_bench.sv]]
    set product [file join $work product.vvp]
    set short [file join $work short.vvp]
    set reset [file join $work reset.vvp]
    run [file join $work compile_product.log] iverilog -g2012 -Wall -s logic_bench -o $product {*}$sources
    run [file join $work compile_short.log] iverilog -g2012 -Wall -s logic_bench -Plogic_bench.PRODUCT=0 \
        -o $short {*}$sources
    run [file join $work compile_reset.log] iverilog -g2012 -Wall -s logic_reset -o $reset \
        [file join $root rtl ctrl.sv] [file join $root bench logic logic_reset.sv]

    # product values at 27 C, then the short runs at both ends of the temperature range
    set runs [list \
        product $product {} \
        short_cold $short {+run=short_cold +temperature=0 +comparator=2.0 +start_lp=0} \
        short_hot $short {+run=short_hot +temperature=70 +comparator=-2.0 +start_lp=1}]
    set failures 0
    set checks 0
    foreach {name compiled arguments} $runs {
        set text [run [file join $work $name.log] timeout 900 vvp -n $compiled {*}$arguments]
        set result [bench_result $text $name]
        foreach line [split $text "\n"] {
            if {[string match "logic_bench $name:*" $line]} {
                puts $line
            }
        }
        incr failures [dict get $result failures]
        incr checks [dict get $result checks]
    }

    set text [run [file join $work reset.log] timeout 300 vvp -n $reset]
    set unknown [reset_result $text]
    foreach line [split $text "\n"] {
        if {[string match "logic_reset: *" $line]} {
            puts $line
        }
    }

    puts "checks = $checks"
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
    puts "cpu_s = [measure::own_children_cpu]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
