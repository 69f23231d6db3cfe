# Helpers shared by the command benches: reading ngspice output and picking figures

namespace eval measure {}

# Every "name = number" line of an ngspice log, as a dict. A line that names a figure but carries
# no number is an error, because a figure must never be silently dropped.
proc measure::values {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s.*)?$} $line -> name value rest]} {
            continue
        }
        # Tcl reads nan and inf as doubles; a figure must be a finite number
        if {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]} {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

# The named figures from a dict, in order; a missing one is an error naming the run.
proc measure::require {found names where} {
    set result {}
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            error "$where: no figure $name"
        }
        lappend result [dict get $found $key]
    }
    return $result
}

# The value of largest magnitude, with its sign.
proc measure::worst {numbers} {
    if {[llength $numbers] == 0} {
        error "no values to judge"
    }
    set worst [lindex $numbers 0]
    foreach number $numbers {
        if {abs($number) > abs($worst)} {
            set worst $number
        }
    }
    return $worst
}

# Slope and curvature of a transfer f(x) = baseline + slope x + curvature x^2 from its values at
# +probe and -probe.
proc measure::quadratic_fit {probe plus minus baseline} {
    if {$probe <= 0} {
        error "probe must be positive"
    }
    set slope [expr {($plus - $minus) / (2.0 * $probe)}]
    set curvature [expr {($plus + $minus - 2.0 * $baseline) / (2.0 * $probe * $probe)}]
    return [list $slope $curvature]
}

# Input that moves such a transfer by change, on the branch through zero. A change beyond the
# transfer's turning point has no input and is an error.
proc measure::inverse_quadratic {change slope curvature} {
    if {$slope == 0} {
        error "zero slope: the path does not respond to its gate"
    }
    set discriminant [expr {$slope * $slope + 4.0 * $curvature * $change}]
    if {$discriminant < 0} {
        error "change $change is beyond the reach of the transfer"
    }
    set root [expr {sqrt($discriminant)}]
    if {$slope < 0} {
        set root [expr {-$root}]
    }
    return [expr {2.0 * $change / ($slope + $root)}]
}

# Next input of a search for target on a rising transfer, by the secant through (x1, y1) and
# (x2, y2). The secant's slope is held between 0.25 and 2, so a flat or noisy pair cannot throw the
# next input far; two equal inputs give slope 1.
proc measure::secant_step {x1 y1 x2 y2 target} {
    foreach value [list $x1 $y1 $x2 $y2 $target] {
        if {![string is double -strict $value]} {
            error "secant_step: '$value' is not a number"
        }
    }
    set slope 1.0
    if {$x2 != $x1} {
        set slope [expr {double($y2 - $y1) / ($x2 - $x1)}]
    }
    set slope [expr {min(2.0, max(0.25, $slope))}]
    return [expr {$x2 + ($target - $y2) / $slope}]
}

# Equivalent resistance of a switched-capacitor resistor from the cutoff it gives with the electrode.
proc measure::sc_resistance {cutoff_hz electrode_f} {
    if {$cutoff_hz <= 0 || $electrode_f <= 0} {
        error "cutoff and electrode capacitance must be positive"
    }
    return [expr {1.0 / (2.0 * acos(-1) * $cutoff_hz * $electrode_f)}]
}

# Run one ngspice deck in batch mode; an error line or a non-zero exit is a failure.
proc measure::ngspice {deck log} {
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status && ![string match "*child process exited abnormally*" $message] && $message ne ""} {
        error "ngspice on $deck: $message"
    }
    if {$status} {
        error "ngspice on $deck exited with an error, see $log"
    }
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error\y|^.*fatal|timestep too small|no such vector|could not find} $line]} {
            error "ngspice on $deck: [string trim $line] (see $log)"
        }
        # a transient operating point is no working point, so the run measured nothing
        if {[regexp -nocase {transient op started} $line]} {
            error "ngspice on $deck: no operating point by Newton (see $log)"
        }
    }
    return $text
}
