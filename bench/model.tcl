#!/usr/bin/env tclsh
# model: the real-number model at one corner, from block runs, against the transistors' rejection

set root [pwd]
source [file join $root bench lib measure.tcl]
source [file join $root model measure.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_VDDD PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set; run through signoff"
        exit 2
    }
}
set work $env(SIGNOFF_DIR)
set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set electrode 106e-12
set tone_frequency 1e6
set seal 1e6
set hold 1e3
set pi [expr {acos(-1)}]

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Deck text of a project file with $ROOT resolved and every relative include pasted in, since
# ngspice reads no .include inside a .control block
proc project_text {path {text ""}} {
    global root
    if {$text eq ""} {
        set text [read_file $path]
    }
    set text [string map [list {$ROOT} $root] $text]
    set folder [file dirname $path]
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> included] && [file pathtype $included] eq "relative"} {
            set line [project_text [file normalize [file join $folder $included]]]
        }
        lappend lines $line
    }
    return [join $lines "\n"]
}

# replace one exact line of a deck text, or fail
proc replace_line {text line replacement} {
    if {[string first "\n$line\n" "\n$text\n"] < 0} {
        error "no line '$line' to replace"
    }
    return [string range [string map [list "\n$line\n" "\n$replacement\n"] "\n$text\n"] 1 end-1]
}

proc run_deck {deck log} {
    set text [measure::ngspice $deck $log]
    return [measure::values $text]
}

# the channel's column blocks at the top level, so the first-stage outputs can be driven
proc channel_body {} {
    global root
    set text [read_file [file join $root spice channel.spice]]
    if {![regexp {\n\.subckt channel [^\n]*\n((?:\+[^\n]*\n)*)(.*?)\n\.ends channel} $text -> header body]} {
        error "no channel subcircuit in spice/channel.spice"
    }
    return [regsub -all {\mvss\M} $body 0]
}

# Block runs
# One operating point of site 0 and the column blocks as the reject deck holds them: site 0
# selected, site 1 on the dummy line, code 16, both SC switches of every site open at the gate, and
# the gates on an inductor to vref, which sets their DC level and leaves them open at 1 MHz. A gate
# held by 1 GOhm instead sat millivolts off vref on its leakage, which unbalanced the paths and gave
# the CBIA a common-mode gain that the reject run does not see. The reject run prints where its
# gates sat. Each electrode of site 0 is driven by a source of its own, with no cleft or seal, which
# the model adds. Three small-signal runs at 1 MHz: electrode A, electrode B, then a current into
# out_a and out of out_b.
proc block_runs {} {
    global root work env cells tone_frequency hold
    set logic [project_text [file join $root bench include static_logic.inc]]
    foreach {line replacement} {
        "xd_phi1 phi1_0 high vddd 0 sg13g2_buf_16" "xd_phi1 phi1_0 0 vddd 0 sg13g2_buf_16"
        "xd_phi1b phi1b_0 0 vddd 0 sg13g2_buf_16" "xd_phi1b phi1b_0 high vddd 0 sg13g2_buf_16"
        "xd_phi2 phi2_0 0 vddd 0 sg13g2_buf_16" "xd_phi2 phi2_0 high vddd 0 sg13g2_buf_16"
        "xd_phi2b phi2b_0 high vddd 0 sg13g2_buf_16" "xd_phi2b phi2b_0 0 vddd 0 sg13g2_buf_16"
    } {
        set logic [replace_line $logic $line $replacement]
    }
    set column [project_text [file join $root bench include column.inc]]
    set column [replace_line $column \
        "xsite0 ea0 eb0 col_a5 col_b5 dum5 sel0 pre0 lpb phi1_5 phi1b_5 phi2_5 phi2b_5 vref vdda 0 site" \
        "xsite0 ea0 eb0 site_a site_b dum5 sel0 pre0 lpb phi1_5 phi1b_5 phi2_5 phi2b_5 vref vdda 0 site\nvcol_a site_a col_a5 0\nvcol_b site_b col_b5 0"]

    set electrodes "ce_a0 ea0 da 106p\nvdrive_a da 0 dc 0 ac 0\nce_b0 eb0 db 106p\nvdrive_b db 0 dc 0 ac 0\n"
    foreach site {1 2} {
        append electrodes "ce_a$site ea$site 0 106p\nce_b$site eb$site 0 106p\n"
    }
    foreach gate {a0 b0 a1 b1 a2 b2} {
        append electrodes "lhold_$gate e$gate vref $hold\n"
    }
    append electrodes "lhold_ai eai vref {$hold/197}\nlhold_bi ebi vref {$hold/197}\n"

    set probes {
        gate_a v(ea0) gate_b v(eb0) col_a i(vcol_a) col_b i(vcol_b) out_a v(out_a) out_b v(out_b)
        cbia v(cb_p,cb_n)
    }
    # Each case is a run of its own. In one deck the second case's operating point failed at
    # fast_hot, although the first case had found it.
    set found {}
    foreach {case sources} {a vdrive_a b vdrive_b load {iinject_a iinject_b}} {
        set control ""
        foreach source $sources {
            append control "alter @$source\[acmag\] = 1\n"
        }
        append control "ac lin 1 $tone_frequency $tone_frequency\n"
        foreach {name probe} $probes {
            append control "let ${case}_${name}_re = re($probe)\nlet ${case}_${name}_im = im($probe)\n"
            append control "print ${case}_${name}_re\nprint ${case}_${name}_im\n"
        }
        set deck [file join $work blocks_$case.sp]
        write_file $deck [string cat \
            "* model: site 0 and the column blocks at 1 MHz, case $case\n" \
            ".include $env(SIGNOFF_HEADER)\n" \
            ".include $env(SIGNOFF_NETLIST)\n" \
            ".include $cells\n" \
            ".include [file join $root spice channel.spice]\n" \
            ".param rseal=1e6 seal_noisy=0\n" \
            "vdda vdda 0 {vdd}\nvddd vddd 0 {vddd}\n" \
            [channel_body] "\n" $column "\n" $electrodes $logic "\n" \
            "xd_t0 t0 high vddd 0 sg13g2_buf_2\nxd_t0b t0b 0 vddd 0 sg13g2_buf_2\n" \
            "xd_t1 t1 0 vddd 0 sg13g2_buf_2\nxd_t1b t1b high vddd 0 sg13g2_buf_2\n" \
            "xd_r0 r0 0 vddd 0 sg13g2_buf_2\nxd_r0b r0b high vddd 0 sg13g2_buf_2\n" \
            "xd_r1 r1 high vddd 0 sg13g2_buf_2\nxd_r1b r1b 0 vddd 0 sg13g2_buf_2\n" \
            "iinject_a 0 out_a dc 0 ac 0\niinject_b out_b 0 dc 0 ac 0\n" \
            ".options noopiter gminsteps=0\n" \
            ".control\n" $control "rusage everything\nquit\n.endc\n.end\n"]
        set found [dict merge $found [run_deck $deck [file join $work blocks_$case.log]]]
    }
    return $found
}

# SC resistances at this corner, from the cutoff deck over two clock periods rather than ten: in
# steady state every period moves the same charge.
proc sc_figures {} {
    global root work env cells electrode
    set deck [file join $work cutoff.sp]
    set body [project_text [file join $root bench cutoff.sp]]
    set body [join [lrange [split $body "\n"] 1 end] "\n"]
    if {![regsub {tstop=1340n} $body {tstop=540n} body] || ![regsub {\n\.tran 200p 1\.4u } $body "\n.tran 200p 0.6u " body]} {
        error "cutoff: the deck's window is not the one this bench shortens"
    }
    write_file $deck "* model: SC resistors at this corner\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n.include $cells\n$body\n.control\nrun\nrusage everything\nquit\n.endc\n"
    set found [run_deck $deck [file join $work cutoff.log]]
    lassign [measure::require $found {fc_low_hz fc_high_hz} cutoff] low high
    return [list [measure::sc_resistance $low $electrode] [measure::sc_resistance $high $electrode]]
}

# Transistor rejection
# The reject deck as it stands, at a 1 MOhm seal, with the gates' DC levels against vref printed
# from the tone-on-A window, where whole periods of the tone average out.
proc reject_run {} {
    global root work env cells
    set text [read_file [file join $root bench reject.sp]]
    set cosim {sim_args=["$ROOT/build/ctrl_sim.vvp"]}
    if {[string first $cosim $text] < 0} {
        error "reject.sp no longer names \$ROOT/build/ctrl_sim.vvp"
    }
    set text [string map [list $cosim {sim_args=["./ctrl_sim.vvp"]}] $text]
    set body [project_text [file join $root bench reject.sp] $text]
    set lines [split $body "\n"]
    set body [join [lrange $lines 1 end] "\n"]
    set levels "let gate_level_a = v(ea0) - v(vref)\nlet gate_level_b = v(eb0) - v(vref)\n"
    append levels "meas tran gate_dc_a avg gate_level_a from=1.5u to=3.5u\n"
    append levels "meas tran gate_dc_b avg gate_level_b from=1.5u to=3.5u\n"
    set body [replace_line $body "rusage time" "${levels}rusage everything"]
    set body [replace_line $body ".save v(xch.cb_p) v(xch.cb_n) v(ea0) v(eb0) v(sel0)" \
        ".save v(xch.cb_p) v(xch.cb_n) v(ea0) v(eb0) v(sel0) v(vref)"]
    set deck [file join $work reject.sp]
    write_file $deck [string cat [lindex $lines 0] "\n" \
        ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n.include $cells\n" \
        ".param rseal=1e6\n" $body "\n"]
    set found [run_deck $deck [file join $work reject.log]]
    lassign [measure::require $found {held_sel0 rejection_db gain_alone_vv gain_common_vv gate_dc_a gate_dc_b} reject] \
        selected rejection alone common level_a level_b
    if {$selected < 0.5 * $env(SIGNOFF_VDDD)} {
        error "reject: site 0 was not held selected"
    }
    return [list $rejection $alone $common $level_a $level_b]
}

# ngspice lowers the case of a co-simulation path, so the compiled logic is linked into the run folder
set compiled [file join $root build ctrl_sim.vvp]
if {![file exists $compiled]} {
    puts stderr "model: $compiled is missing; run make rtl"
    exit 2
}
file delete -force [file join $work ctrl_sim.vvp]
file link -symbolic [file join $work ctrl_sim.vvp] $compiled
cd $work

set found [block_runs]
set parameters [model::parameters $found $tone_frequency $electrode \
    [list 0 [expr {-1.0 / (2.0 * $pi * $tone_frequency * $hold)}]]]
lassign [sc_figures] sc_a sc_b
dict set parameters sc_r_a $sc_a
dict set parameters sc_r_b $sc_b
set block_cpu [measure::own_children_cpu]
foreach {pattern suffix factor} {
    gate_c_* _ff 1e15  gate_g_* _ns 1e9  gm_? _us 1e6  *pole* _mhz 1e-6  load_r_* _kohm 1e-3
    mirror_? _aa 1  cm_loop_? "" 1  cbia_gain _vv 1  cbia_cm "" 1  cbia_cm_tau _ps 1e12  sc_r_* _mohm 1e-6
} {
    foreach name [lsort [dict keys $parameters $pattern]] {
        puts "$name$suffix = [format %.6g [expr {[dict get $parameters $name] * $factor}]]"
    }
}

# Model
# The corner's parameters go into a package that every model file imports, and the model is
# compiled here, once for the tone record at a 1 ns step with the SC resistors held open as in the
# reject deck, and once for the audio-band records at 5 us with them switching.
set package "package corner;\n"
foreach {name value} [list electrode $electrode seal $seal temperature $env(SIGNOFF_TEMP)] {
    append package "    localparam real [string toupper $name] = $value;\n"
}
dict for {name value} $parameters {
    append package "    localparam real [string toupper $name] = $value;\n"
}
append package "endpackage\n"
write_file [file join $work corner.sv] $package
set sources [list [file join $work corner.sv]]
foreach name {pole interface site first_stage cbia channel bench} {
    lappend sources [file join $root model $name.sv]
}
exec iverilog -g2012 -s bench -Pbench.STEP=1e-9 -Pbench.SWITCHING=0 -o tone.vvp {*}$sources 2>@1
exec iverilog -g2012 -s bench -Pbench.STEP=5e-6 -Pbench.SWITCHING=1 -o audio.vvp {*}$sources 2>@1

proc model_run {program arguments} {
    set log [exec vvp -n $program {*}$arguments 2>@1]
    if {[regexp -line {^(ERROR|VVP ERROR|.*[Ff]atal).*$} $log line]} {
        error "model: $program $arguments: $line"
    }
}

# rejection, measured as the reject deck measures it
model_run tone.vvp +record=tone
set record [model::read_record tone.txt {time gate_a out}]
lassign [model::tone [model::samples $record out] $tone_frequency 1.5e-6 3.5e-6] out_alone
lassign [model::tone [model::samples $record gate_a] $tone_frequency 1.5e-6 3.5e-6] gate_alone
lassign [model::tone [model::samples $record out] $tone_frequency 4.5e-6 6.5e-6] out_common
lassign [model::tone [model::samples $record gate_a] $tone_frequency 4.5e-6 6.5e-6] gate_common
set rejection [model::rejection_db $out_alone $gate_alone $out_common $gate_common]
puts "gain_alone_vv = [expr {$out_alone / $gate_alone}]"
puts "gain_common_vv = [expr {$out_common / $gate_common}]"
puts "rejection_db = $rejection"

# Seal noise
# 0.2 s of settling, past ten time constants of path A's high-pass, then 2^15 samples (164 ms).
# The band is taken from the FFT of that record: the power of every bin from 300 Hz to 6 kHz, bins
# 6.1 Hz apart, under a Hann window. The output is referred to the input by the model's own gain
# from electrode A's signal source to the CBIA output at 1 kHz, mid-band. Only the seal's noise is
# modelled: the SC resistors and the circuit add none here.
set settle 40000
set length 32768
model_run audio.vvp [list +record=noise +settle=$settle +samples=$length]
set noise [dict get [model::read_record noise.txt {time out}] out]
set residual [model::band_rms $noise 5e-6 300 6000]
model_run audio.vvp [list +record=gain +settle=$settle +samples=2000]
set record [model::read_record gain.txt {time signal out}]
lassign [model::tone [model::samples $record out] 1e3 [expr {$settle * 5e-6}] [expr {($settle + 2000) * 5e-6}]] gain_out
lassign [model::tone [model::samples $record signal] 1e3 [expr {$settle * 5e-6}] [expr {($settle + 2000) * 5e-6}]] gain_in
set band_gain [expr {$gain_out / $gain_in}]
puts "band_gain_vv = $band_gain"
puts "seal_residual_uvrms = [expr {$residual / $band_gain * 1e6}]"
puts "seal_output_mvrms = [expr {$residual * 1e3}]"

set model_cpu [expr {[measure::own_children_cpu] - $block_cpu}]

# transistors
lassign [reject_run] transistor_db transistor_alone transistor_common level_a level_b
puts "transistor_rejection_db = $transistor_db"
puts "transistor_gain_alone_vv = $transistor_alone"
puts "transistor_gain_common_vv = $transistor_common"
puts "reject_gate_a_mv = [expr {$level_a * 1e3}]"
puts "reject_gate_b_mv = [expr {$level_b * 1e3}]"

puts "block_cpu_s = $block_cpu"
puts "model_cpu_s = $model_cpu"
puts "reject_cpu_s = [expr {[measure::own_children_cpu] - $block_cpu - $model_cpu}]"
puts "rejection_error_db = [expr {abs($rejection - $transistor_db)}]"
