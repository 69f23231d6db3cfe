# model bench: block transfers, tones, rejection, band power and the model's records

source [file join $root model measure.tcl]

proc model_case {name} {
    set handle [open $name]
    set text [read $handle]
    close $handle
    return [measure::values $text]
}

# parameters of a made-up site, first stage and CBIA back from their block runs
set hold [list 0 [expr {-1.0 / (2.0 * acos(-1) * 1e6 * 1e3)}]]
if {[catch {model::parameters [model_case model_blocks.log] 1e6 106e-12 $hold} found]} {
    report model_parameters 0 $found
} else {
    foreach {name expected} {
        gate_c_a 360e-15 gate_c_b 380e-15 gate_g_a 2e-9 gate_g_b 5e-9
        gm_a 150e-6 gm_b 140e-6 gm_pole_a 170e6 gm_pole_b 120e6
        load_r_a 30e3 load_r_b 28e3 load_pole_a 5.5e6 load_pole_b 7e6
        mirror_a 4.0 mirror_b 3.0 mirror_pole_a 5e6 mirror_pole_b 9e6
        cm_loop_a 1.0 cm_loop_b 0.8 cm_loop_pole_a 4e6 cm_loop_pole_b 3e6
        cbia_gain 6.0 cbia_pole 10e6 cbia_cm 0.02 cbia_cm_tau 3e-10
    } {
        set value [dict get $found $name]
        report model_parameters.$name [near $value $expected [expr {abs($expected) * 1e-6}]] \
            "$value, expected $expected"
    }
}
expect_error model_parameters_missing {model::parameters [model_case model_blocks_missing.log] 1e6 106e-12 $hold}
expect_error model_parameters_garbled {model::parameters [model_case model_blocks_garbled.log] 1e6 106e-12 $hold}

# one-pole fit: a pole at 5 MHz seen at 1 MHz, and phasors that lead or lag too far
lassign [model::one_pole [list [expr {4.0 / 1.04}] [expr {-0.8 / 1.04}]] 1e6] gain pole
report model_one_pole [expr {[near $gain 4.0 1e-12] && [near $pole 5e6 1e-3]}] "$gain $pole"
expect_error model_one_pole_lead {model::one_pole {1.0 0.1} 1e6}
expect_error model_one_pole_inverted {model::one_pole {-1.0 -0.1} 1e6}
expect_error model_one_pole_garbled {model::one_pole {1.0 x} 1e6}

# two excitations, x = 2 - j and y = 1 + 2j, in both orders, then two that are one
lassign [model::solve2 {1 0} {0 1} {2 0} {1 0} {0 0} {5 0}] x y
report model_solve2 [expr {[near [lindex $x 0] 2 1e-12] && [near [lindex $x 1] -1 1e-12] &&
    [near [lindex $y 0] 1 1e-12] && [near [lindex $y 1] 2 1e-12]}] "$x $y"
lassign [model::solve2 {2 0} {1 0} {1 0} {0 1} {5 0} {0 0}] x y
report model_solve2_swapped [expr {[near [lindex $x 0] 2 1e-12] && [near [lindex $x 1] -1 1e-12] &&
    [near [lindex $y 0] 1 1e-12] && [near [lindex $y 1] 2 1e-12]}] "$x $y"
expect_error model_solve2_dependent {model::solve2 {1 0} {2 0} {2 0} {4 0} {1 0} {1 0}}

# tone of known amplitude and phase beside an offset and a 10 MHz tone
set record [model::read_record model_tone.txt {time gate_a out}]
lassign [model::tone [model::samples $record out] 1e6 1e-6 3e-6] amplitude phase
report model_tone_out [expr {[near $amplitude 3e-3 3e-6] && [near $phase -0.6 1e-3]}] "$amplitude $phase"
lassign [model::tone [model::samples $record gate_a] 1e6 1e-6 3e-6] amplitude phase
report model_tone_gate [expr {[near $amplitude 0.5e-3 0.5e-6] && [near $phase 0.3 1e-3]}] "$amplitude $phase"
expect_error model_tone_part_period {model::tone [model::samples $record out] 1e6 1e-6 2.5e-6}
expect_error model_tone_outside {model::tone [model::samples $record out] 1e6 4e-6 6e-6}
expect_error model_tone_garbled {model::read_record model_tone_garbled.txt {time gate_a out}}
expect_error model_tone_no_column {model::read_record model_tone_header.txt {time gate_a out}}
expect_error model_tone_empty {model::read_record model_tone_empty.txt {time gate_a out}}
expect_error model_tone_missing {model::read_record model_tone_none.txt {time gate_a out}}

# rejection: a tone 52.04 dB down, then the same figures swapped, then a dead output
report model_rejection [near [model::rejection_db 0.1 0.5e-3 0.1e-3 0.2e-3] 52.041 1e-3] \
    [model::rejection_db 0.1 0.5e-3 0.1e-3 0.2e-3]
report model_rejection_swapped [near [model::rejection_db 0.1e-3 0.2e-3 0.1 0.5e-3] -52.041 1e-3] \
    [model::rejection_db 0.1e-3 0.2e-3 0.1 0.5e-3]
expect_error model_rejection_dead {model::rejection_db 0.1 0.5e-3 0 0.2e-3}
expect_error model_rejection_garbled {model::rejection_db 0.1 {} 0.1e-3 0.2e-3}

# band power: 1 kHz in band beside tones ten times larger at 100 Hz and 20 kHz and an offset, then
# the in-band tone alone at 300 Hz and 6 kHz, then records that can't hold the band
proc model_tones {tones} {
    set values {}
    for {set n 0} {$n < 8192} {incr n} {
        set value 3.0
        foreach {amplitude frequency} $tones {
            set value [expr {$value + $amplitude * sin(2.0 * acos(-1) * $frequency * $n * 5e-6 + 0.3)}]
        }
        lappend values $value
    }
    return $values
}
set band [model::band_rms [model_tones {1.0 1000 10.0 100 10.0 20000}] 5e-6 300 6000]
report model_band_known [near $band [expr {sqrt(0.5)}] 0.003] $band
set band [model::band_rms [model_tones {10.0 100 10.0 20000}] 5e-6 300 6000]
report model_band_outside [expr {$band < 0.01}] $band
set band [model::band_rms [model_tones {1.0 500 2.0 4000}] 5e-6 300 6000]
report model_band_two [near $band [expr {sqrt(2.5)}] 0.005] $band
expect_error model_band_short {model::band_rms {1 2 3 4} 5e-6 300 6000}
expect_error model_band_beyond {model::band_rms [model_tones {1.0 1000}] 5e-6 300 200000}
expect_error model_band_garbled {model::band_rms [lreplace [model_tones {1.0 1000}] 5 5 nan] 5e-6 300 6000}
