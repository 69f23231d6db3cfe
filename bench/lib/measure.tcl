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

# Slope and centre of a transfer from its values at +probe and -probe on one site. The centre stands
# for the site's offset with its gate untouched.
proc measure::probe_fit {probe plus minus} {
    foreach value [list $probe $plus $minus] {
        if {![string is double -strict $value]} {
            error "probe_fit: '$value' is not a number"
        }
    }
    if {$probe <= 0} {
        error "probe must be positive"
    }
    return [list [expr {($plus - $minus) / (2.0 * $probe)}] [expr {($plus + $minus) / 2.0}]]
}

# Factor on a placement's gate offsets that moves its site by wanted, after the placement moved it by
# landed where the fitted slopes predicted predicted (all from the site's baseline). The transfer in
# the factor k is taken as predicted k + (landed - predicted) k^2, which has the fits' slope at zero
# and passes through the landing; past its turning point the chord through the landing stands in.
# A landing of the wrong sign, or off by more than a factor of 2, is no transfer that the fits
# describe, and is an error.
proc measure::rescale {predicted landed wanted} {
    foreach value [list $predicted $landed $wanted] {
        if {![string is double -strict $value]} {
            error "rescale: '$value' is not a number"
        }
    }
    if {$predicted == 0} {
        error "rescale: no change was predicted"
    }
    set ratio [expr {double($landed) / $predicted}]
    if {$ratio < 0.5 || $ratio > 2.0} {
        error "rescale: the placement moved its site by $landed where $predicted was predicted"
    }
    if {[catch {measure::inverse_quadratic $wanted $predicted [expr {$landed - $predicted}]} scale]} {
        set scale [expr {double($wanted) / $landed}]
    }
    return $scale
}

# Slope to place a case from, given a case of the other sign at the same site and on the same gates,
# which moved its site by landed where slope predicted predicted. A transfer that is odd about zero
# compresses both signs alike. One with an even term, as a one-sided gate offset gives through the
# common mode, compresses one sign by as much as it stretches the other.
proc measure::mirrored_slope {slope predicted landed odd} {
    foreach value [list $slope $predicted $landed] {
        if {![string is double -strict $value]} {
            error "mirrored_slope: '$value' is not a number"
        }
    }
    if {$predicted == 0} {
        error "mirrored_slope: no change was predicted"
    }
    set ratio [expr {double($landed) / $predicted}]
    if {$ratio < 0.5 || $ratio > 1.5} {
        error "mirrored_slope: the other case moved its site by $landed where $predicted was predicted"
    }
    if {$odd} {
        return [expr {$slope * $ratio}]
    }
    return [expr {$slope * (2.0 - $ratio)}]
}

# 1 when value lies on the side of sign (1 or -1) and its size is from low to high, else 0
proc measure::landed {value sign low high} {
    foreach number [list $value $low $high] {
        if {![string is double -strict $number]} {
            error "landed: '$number' is not a number"
        }
    }
    if {$sign != 1 && $sign != -1} {
        error "landed: sign must be 1 or -1, not $sign"
    }
    if {$low > $high} {
        error "landed: window from $low to $high is empty"
    }
    set size [expr {$sign * $value}]
    return [expr {$size >= $low && $size <= $high}]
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

# Factor on a placement's first gate offsets for its next try, after the first offsets moved the site
# by landed1 and scale times them by landed2, where wanted is the change sought. Measured in the first
# offsets and in wanted, the transfer rises with a slope near 1 for either sign, which is what
# secant_step expects.
proc measure::secant_scale {landed1 scale landed2 wanted} {
    foreach value [list $landed1 $scale $landed2 $wanted] {
        if {![string is double -strict $value]} {
            error "secant_scale: '$value' is not a number"
        }
    }
    if {$wanted == 0} {
        error "secant_scale: no change is wanted"
    }
    return [measure::secant_step 1.0 [expr {double($landed1) / $wanted}] $scale \
        [expr {double($landed2) / $wanted}] 1.0]
}

# Equivalent resistance of a switched-capacitor resistor from the cutoff it gives with the electrode.
proc measure::sc_resistance {cutoff_hz electrode_f} {
    if {$cutoff_hz <= 0 || $electrode_f <= 0} {
        error "cutoff and electrode capacitance must be positive"
    }
    return [expr {1.0 / (2.0 * acos(-1) * $cutoff_hz * $electrode_f)}]
}

# CPU seconds of a process's waited-for children, from the text of its /proc/PID/stat and the
# kernel's clock ticks a second. ngspice's own analysis time is wall time, which a busy machine
# stretches.
proc measure::children_cpu {stat ticks} {
    set close [string last ")" $stat]
    if {$close < 0 || ![string is integer -strict $ticks] || $ticks <= 0} {
        error "children_cpu: no process status or no clock rate"
    }
    set fields [string range $stat [expr {$close + 2}] end]
    lassign [lrange $fields 13 14] user system
    if {![string is integer -strict $user] || ![string is integer -strict $system]} {
        error "children_cpu: no children's times in the process status"
    }
    return [expr {double($user + $system) / $ticks}]
}

# CPU seconds of this process's waited-for children. The call is unqualified because the logic and
# flow benches source this file inside their own namespaces.
proc measure::own_children_cpu {} {
    set handle [open /proc/self/stat]
    set stat [read $handle]
    close $handle
    return [children_cpu $stat [exec getconf CLK_TCK]]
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
