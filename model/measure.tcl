# Figures of the real-number model bench: block transfers at one frequency, tones and band power

package require math::fourier

namespace eval model {}

proc model::numbers {where args} {
    foreach value $args {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$where: '$value' is not a number"
        }
    }
}

# complex arithmetic on {re im} pairs
proc model::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc model::sub {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc model::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc model::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    if {$size == 0} {
        error "division by a zero phasor"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]]
}

proc model::scale {a factor} {
    lassign $a ar ai
    return [list [expr {$ar * $factor}] [expr {$ai * $factor}]]
}

proc model::magnitude {a} {
    lassign $a ar ai
    return [expr {hypot($ar, $ai)}]
}

# Phasor {re im} of a figure printed as NAME_re and NAME_im
proc model::phasor {found name where} {
    set pair [measure::require $found [list ${name}_re ${name}_im] $where]
    model::numbers $where {*}$pair
    return $pair
}

# x and y of x a11 + y a12 = b1, x a21 + y a22 = b2, all phasors
proc model::solve2 {a11 a12 a21 a22 b1 b2} {
    set determinant [model::sub [model::mul $a11 $a22] [model::mul $a12 $a21]]
    set size [expr {[model::magnitude [model::mul $a11 $a22]] + [model::magnitude [model::mul $a12 $a21]]}]
    if {$size == 0 || [model::magnitude $determinant] < 1e-9 * $size} {
        error "solve2: the two excitations are not independent"
    }
    set x [model::div [model::sub [model::mul $b1 $a22] [model::mul $b2 $a12]] $determinant]
    set y [model::div [model::sub [model::mul $a11 $b2] [model::mul $a21 $b1]] $determinant]
    return [list $x $y]
}

# Gain and pole frequency of g / (1 + j f / pole) that passes through the phasor h at frequency f.
# A phasor that leads, or lags by 90 degrees or more, has no such pole and is an error.
proc model::one_pole {h frequency} {
    lassign $h re im
    model::numbers one_pole $re $im $frequency
    if {$re <= 0 || $im > 0 || $frequency <= 0} {
        error "one_pole: phasor $re $im at $frequency Hz is no single pole's lag"
    }
    if {$im == 0} {
        return [list $re inf]
    }
    set ratio [expr {-double($im) / $re}]
    return [list [expr {$re + $ratio * (-$im)}] [expr {$frequency / $ratio}]]
}

# Amplitude and phase (of a cosine, in radians) of the frequency component of a sampled record
# between times from and to, which must hold a whole number of periods. Samples are {time value}.
proc model::tone {samples frequency from to} {
    model::numbers tone $frequency $from $to
    set periods [expr {($to - $from) * $frequency}]
    if {$frequency <= 0 || $periods < 0.999 || abs($periods - round($periods)) > 1e-6} {
        error "tone: $from to $to is not a whole number of periods of $frequency Hz"
    }
    set in_phase 0.0
    set quadrature 0.0
    set count 0
    set step {}
    set previous {}
    foreach sample $samples {
        lassign $sample time value
        model::numbers tone $time $value
        if {$time < $from - 1e-15 || $time >= $to - 1e-15} {
            continue
        }
        if {$previous ne "" && $step eq ""} {
            set step [expr {$time - $previous}]
        }
        set previous $time
        set angle [expr {2.0 * acos(-1) * $frequency * $time}]
        set in_phase [expr {$in_phase + $value * cos($angle)}]
        set quadrature [expr {$quadrature + $value * sin($angle)}]
        incr count
    }
    if {$count < 8 || abs($count * $step - ($to - $from)) > 1e-3 * ($to - $from)} {
        error "tone: $count samples do not cover $from to $to evenly"
    }
    set in_phase [expr {2.0 * $in_phase / $count}]
    set quadrature [expr {2.0 * $quadrature / $count}]
    return [list [expr {hypot($in_phase, $quadrature)}] [expr {atan2(-$quadrature, $in_phase)}]]
}

# Rejection in dB of a common tone: the output over the gate for the tone on one electrode, against
# the same ratio for the tone on both
proc model::rejection_db {out_alone gate_alone out_common gate_common} {
    model::numbers rejection $out_alone $gate_alone $out_common $gate_common
    if {$gate_alone <= 0 || $gate_common <= 0 || $out_alone <= 0 || $out_common <= 0} {
        error "rejection: every amplitude must be positive"
    }
    return [expr {20.0 * log10(($out_alone / $gate_alone) / ($out_common / $gate_common))}]
}

# rms of the part of a record of equally spaced values that lies from low to high in frequency.
# The record's mean is removed, its length cut to a power of two from its end, and it is weighted by
# a Hann window, whose sidelobes keep strong components outside the band out of it. The power of the
# FFT bins inside the band is summed and divided by the window's mean square.
proc model::band_rms {values step low high} {
    model::numbers band_rms $step $low $high
    if {$step <= 0 || $low < 0 || $high <= $low} {
        error "band_rms: no band from $low to $high Hz at a step of $step s"
    }
    set length 1
    while {2 * $length <= [llength $values]} {
        set length [expr {2 * $length}]
    }
    if {$length < 64} {
        error "band_rms: a record of [llength $values] samples is too short"
    }
    set resolution [expr {1.0 / ($length * $step)}]
    if {$high > 0.5 / $step || $high - $low < 8 * $resolution} {
        error "band_rms: $low to $high Hz does not fit a record of $length samples at $step s"
    }
    set values [lrange $values end-[expr {$length - 1}] end]
    set sum 0.0
    foreach value $values {
        model::numbers band_rms $value
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $length}]
    set pi [expr {acos(-1)}]
    set record {}
    set weight 0.0
    set index 0
    foreach value $values {
        set window [expr {0.5 - 0.5 * cos(2.0 * $pi * $index / $length)}]
        lappend record [expr {($value - $mean) * $window}]
        set weight [expr {$weight + $window * $window}]
        incr index
    }
    set spectrum [math::fourier::dft $record]
    set power 0.0
    for {set bin 1} {$bin < $length / 2} {incr bin} {
        set frequency [expr {$bin * $resolution}]
        if {$frequency >= $low && $frequency <= $high} {
            lassign [lindex $spectrum $bin] re im
            set power [expr {$power + 2.0 * ($re * $re + $im * $im)}]
        }
    }
    return [expr {sqrt($power / ($length * $weight))}]
}

# Records written by the model: a header line of column names, then one line of numbers a sample.
# Returns a dict of column name to list of values.
proc model::read_record {path names} {
    if {![file exists $path]} {
        error "record $path is missing"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set header [lindex $lines 0]
    set columns {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "record $path has no column $name"
        }
        lappend columns $index
    }
    set record [dict create]
    foreach name $names {
        dict set record $name {}
    }
    set width [llength $header]
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != $width} {
            error "record $path: garbled line '$line'"
        }
        foreach name $names index $columns {
            set value [lindex $line $index]
            model::numbers "record $path" $value
            dict lappend record $name $value
        }
    }
    if {[llength [dict get $record [lindex $names 0]]] == 0} {
        error "record $path holds no samples"
    }
    return $record
}

# Model parameters from the block runs at one frequency. Each run prints the phasors of both gates,
# both column currents (out of the site), both first-stage outputs and the CBIA output, for a 1 V
# drive behind electrode A (case a), behind electrode B (case b), and for 1 A into out_a and out of
# out_b (case load). hold is the admittance phasor that holds each gate's DC level in those runs
# and is not part of the site.
proc model::parameters {found frequency electrode hold} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set result [dict create]
    foreach case {a b load} {
        foreach name {gate_a gate_b col_a col_b out_a out_b cbia} {
            set $case.$name [model::phasor $found ${case}_$name "block run $case"]
        }
    }

    # gate load and transconductance of each path, from its own drive
    foreach path {a b} {
        set gate [set $path.gate_$path]
        set ratio [model::div [model::sub {1 0} $gate] $gate]
        set admittance [model::sub [model::mul [list 0 [expr {$omega * $electrode}]] $ratio] $hold]
        dict set result gate_c_$path [expr {[lindex $admittance 1] / $omega}]
        dict set result gate_g_$path [lindex $admittance 0]
        set gm [model::div [model::scale [set $path.col_$path] -1] $gate]
        lassign [model::one_pole $gm $frequency] gain pole
        dict set result gm_$path $gain
        dict set result gm_pole_$path $pole
    }

    # first stage: out = X (i - L m), m the mean site current, from the two drives
    foreach case {a b} {
        set current_a($case) [model::scale [set $case.col_a] -1]
        set current_b($case) [model::scale [set $case.col_b] -1]
        set mean($case) [model::scale [model::add $current_a($case) $current_b($case)] 0.5]
    }
    foreach path {a b} {
        set current current_$path
        lassign [model::solve2 \
            [set ${current}(a)] [model::scale $mean(a) -1] \
            [set ${current}(b)] [model::scale $mean(b) -1] \
            [set a.out_$path] [set b.out_$path]] transfer common
        set load [expr {$path eq "a" ? ${load.out_a} : [model::scale ${load.out_b} -1]}]
        lassign [model::one_pole $load $frequency] resistance pole
        dict set result load_r_$path $resistance
        dict set result load_pole_$path $pole
        lassign [model::one_pole [model::div $transfer $load] $frequency] gain pole
        dict set result mirror_$path $gain
        dict set result mirror_pole_$path $pole
        lassign [model::one_pole [model::div $common $transfer] $frequency] gain pole
        dict set result cm_loop_$path $gain
        dict set result cm_loop_pole_$path $pole
    }

    # CBIA: out = Ad (out_a - out_b) + Acm (out_a + out_b) / 2, from the two drives
    lassign [model::solve2 \
        [model::sub ${a.out_a} ${a.out_b}] [model::scale [model::add ${a.out_a} ${a.out_b}] 0.5] \
        [model::sub ${b.out_a} ${b.out_b}] [model::scale [model::add ${b.out_a} ${b.out_b}] 0.5] \
        ${a.cbia} ${b.cbia}] differential common
    lassign [model::one_pole $differential $frequency] gain pole
    dict set result cbia_gain $gain
    dict set result cbia_pole $pole
    dict set result cbia_cm [lindex $common 0]
    dict set result cbia_cm_tau [expr {[lindex $common 1] / $omega}]
    return $result
}

# {time value} pairs of one column of a record
proc model::samples {record name} {
    return [lmap time [dict get $record time] value [dict get $record $name] {list $time $value}]
}
