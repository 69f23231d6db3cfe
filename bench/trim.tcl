#!/usr/bin/env tclsh
# trim: offset calibration at one corner, for offsets of -300 to +300 mV before trim,
# split over both paths and on path A alone

set root [pwd]
source [file join $root bench lib measure.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDD PDK_ROOT} {
    if {![info exists env($name)]} {
        puts stderr "trim: $name is not set; run through signoff"
        exit 2
    }
}
set work $env(SIGNOFF_DIR)
# the logic's drivers are the kit's standard cells, which a command bench's netlist does not carry
set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set electrode 106e-12
set slot 500e-9
# ctrl built with no fast settle, so the injected gate offsets start at their equilibrium, and a settle
# wait of two frames at midscale. Reset ends at 10 ns and slot k starts at k x 500 ns. The offsets
# before trim are read in frame 1, calibration takes slots 6 to 20, and the first trimmed frame is
# slots 21 to 23.
set run_start 10.5e-6
set landing 5e-3

# cases: name, first-stage offset before trim in volts, share on path A
set cases {
    {split_m300 -0.300 0.5}
    {split_m150 -0.150 0.5}
    {split_p150  0.150 0.5}
    {split_p300  0.300 0.5}
    {a_m300     -0.300 1.0}
    {a_m150     -0.150 1.0}
    {a_p150      0.150 1.0}
    {a_p300      0.300 1.0}
}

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

# deck text of a project file, with $ROOT resolved and relative includes made absolute
proc project_text {path} {
    global root
    set text [string map [list {$ROOT} $root] [read_file $path]]
    set folder [file dirname $path]
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> included] && [file pathtype $included] eq "relative"} {
            set line ".include [file normalize [file join $folder $included]]"
        }
        lappend lines $line
    }
    return [join $lines "\n"]
}

# SC resistances and vref at this corner, from the cutoff bench itself
proc sc_figures {} {
    global root work env electrode cells
    set deck [file join $work cutoff.sp]
    set body [project_text [file join $root bench cutoff.sp]]
    set body [join [lrange [split $body "\n"] 1 end] "\n"]
    write_file $deck "* trim: SC resistors at this corner\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n.include $cells\n$body\n"
    set found [measure::values [measure::ngspice $deck [file join $work cutoff.log]]]
    lassign [measure::require $found {fc_low_hz fc_high_hz vref_v} cutoff] low high vref
    return [list [measure::sc_resistance $low $electrode] [measure::sc_resistance $high $electrode] $vref]
}

# One whole-channel run with three sites, each with gate offsets {a b} in volts held by currents
# into its gates. A short run stops after frame 0, where the DAC sits at midscale, and gives the
# offsets before trim; a full run goes on through calibration and the first trimmed frame. Returns
# per site: pretrim, and for a full run also residual, common mode after trim and gate A drift.
proc channel_run {tag offsets resistances vref full} {
    global root work env slot run_start cells
    lassign $resistances ra rb
    set sources {}
    set initial {}
    foreach site {0 1 2} pair $offsets {
        lassign $pair va vb
        append sources "iinj_a$site 0 ea$site dc [expr {$va / $ra}]\n"
        append sources "iinj_b$site 0 eb$site dc [expr {$vb / $rb}]\n"
        # start at the equilibrium that the injection builds up through the SC resistor
        lappend initial "v(ea$site)=[expr {$vref + $va}]" "v(eb$site)=[expr {$vref + $vb}]"
    }
    set names {}
    set measures "let diff = v(xch.out_a) - v(xch.out_b)\n"
    foreach site {0 1 2} {
        set pre_from [expr {(3 + $site) * $slot + 350e-9}]
        append measures "meas tran pretrim$site avg diff from=$pre_from to=[expr {$pre_from + 100e-9}]\n"
        lappend names pretrim$site
        if {$full} {
            set run_from [expr {$run_start + $site * $slot + 350e-9}]
            set run_to [expr {$run_from + 100e-9}]
            append measures "meas tran residual$site avg diff from=$run_from to=$run_to\n"
            append measures "meas tran out_a$site avg v(xch.out_a) from=$run_from to=$run_to\n"
            append measures "meas tran out_b$site avg v(xch.out_b) from=$run_from to=$run_to\n"
            append measures "meas tran gate_start$site find v(ea$site) at=[expr {3 * $slot}]\n"
            append measures "meas tran gate_end$site find v(ea$site) at=[expr {$run_start + 3 * $slot - 10e-9}]\n"
            lappend names residual$site out_a$site out_b$site gate_start$site gate_end$site
        }
    }
    set stop [expr {$full ? $run_start + 3 * $slot : 6 * $slot}]
    set deck [file join $work "channel_$tag.sp"]
    write_file $deck [string cat \
        "* trim: whole channel, run $tag\n" \
        ".include $env(SIGNOFF_HEADER)\n" \
        ".include $env(SIGNOFF_NETLIST)\n" \
        ".include $cells\n" \
        ".include [file join $root spice channel.spice]\n" \
        [project_text [file join $root bench include interface.inc]] "\n" \
        [project_text [file join $root bench include column.inc]] "\n" \
        [string map [list "$root/build/ctrl_sim.vvp" ./ctrl_trim.vvp] [project_text [file join $root bench include logic.inc]]] "\n" \
        [project_text [file join $root bench include adc.inc]] "\n" \
        "vdda vdda 0 {vdd}\nvddd vddd 0 {vddd}\n" \
        "vclk clk 0 dc 0 pulse(0 {vddd} 0 100p 100p 12.4n 25n)\n" \
        "vrst rst_n 0 dc 0 pwl(0 0 10n 0 10.1n {vddd})\n" \
        "vlp lp 0 dc 0\nvcal cal 0 dc 0\n" \
        "xch col_a col_b dum vref outp outn q lpb t0 t0b t1 t1b r0 r0b r1 r1b strobe\n" \
        "+ d0 d1 d2 d3 d4 dh vdda 0 channel\n" \
        $sources \
        ".ic [join $initial { }]\n" \
        ".save v(xch.out_a) v(xch.out_b) v(ea0) v(ea1) v(ea2)\n" \
        ".tran 1n $stop\n" \
        ".control\nrun\n" $measures ".endc\n.end\n"]
    set found [measure::values [measure::ngspice $deck [file join $work "channel_$tag.log"]]]
    set result {}
    foreach site {0 1 2} {
        set figures [measure::require $found [lsearch -all -inline -glob $names *$site] "run $tag"]
        if {$full} {
            lassign $figures pretrim residual out_a out_b gate_start gate_end
            lappend result [list $pretrim $residual [expr {($out_a + $out_b) / 2}] [expr {$gate_end - $gate_start}]]
        } else {
            lappend result $figures
        }
    }
    return $result
}

# ngspice lowers the case of a co-simulation path, so the compiled logic is linked into the run folder
set compiled [file join $root build ctrl_trim.vvp]
if {![file exists $compiled]} {
    puts stderr "trim: $compiled is missing; run make rtl"
    exit 2
}
file delete -force [file join $work ctrl_trim.vvp]
file link -symbolic [file join $work ctrl_trim.vvp] $compiled
cd $work

lassign [sc_figures] ra rb vref
set resistances [list $ra $rb]
puts "sc_a_mohm = [expr {$ra / 1e6}]"
puts "sc_b_kohm = [expr {$rb / 1e3}]"

# slopes from a short run with 10 mV on gate A of site 0 and on gate B of site 1
set probe 0.010
lassign [channel_run slopes [list [list $probe 0] [list 0 $probe] {0 0}] $resistances $vref 0] first second third
set baseline [lindex $third 0]
set slope_a [expr {([lindex $first 0] - $baseline) / $probe}]
set slope_b [expr {([lindex $second 0] - $baseline) / $probe}]
puts "baseline_mv = [expr {$baseline * 1e3}]"
puts "slope_a_vv = $slope_a"
puts "slope_b_vv = $slope_b"
# Each path's gain from gate to first-stage output is near 10 with opposite signs; anything far from
# that means the run did not reach its working point, and no offset could be placed from it.
if {$slope_a < 3 || $slope_b > -3} {
    puts stderr "trim: slopes $slope_a and $slope_b V/V: the channel is not at its working point"
    exit 1
}

proc offsets_for {target share baseline slope_a slope_b} {
    set a [measure::gate_offset [expr {$baseline + $share * ($target - $baseline)}] $baseline $slope_a]
    set b [expr {$share < 1.0 ? [measure::gate_offset [expr {$baseline + (1 - $share) * ($target - $baseline)}] $baseline $slope_b] : 0.0}]
    return [list $a $b]
}

# groups of three cases, padded with an untouched site
proc groups {names} {
    set result {}
    for {set index 0} {$index < [llength $names]} {incr index 3} {
        lappend result [lrange $names $index [expr {$index + 2}]]
    }
    return $result
}

proc offsets_of {group plan} {
    set offsets {}
    foreach name $group {
        lappend offsets [dict get $plan $name]
    }
    while {[llength $offsets] < 3} {
        lappend offsets {0 0}
    }
    return $offsets
}

# Each case is placed from the slopes and checked in short runs; a case that missed its target by more
# than the landing tolerance is placed once more from its own result.
set plan {}
set targets {}
foreach case $cases {
    lassign $case name target share
    dict set plan $name [offsets_for $target $share $baseline $slope_a $slope_b]
    dict set targets $name $target
}
set pending [dict keys $plan]
set pretrims {}
foreach attempt {1 2 3} {
    set missed {}
    set count 0
    foreach group [groups $pending] {
        set measured [channel_run "land${attempt}_[incr count]" [offsets_of $group $plan] $resistances $vref 0]
        foreach name $group figures $measured {
            if {$name eq ""} {
                continue
            }
            set pretrim [lindex $figures 0]
            set target [dict get $targets $name]
            dict set pretrims $name $pretrim
            if {abs($pretrim - $target) > $landing} {
                lappend missed $name
                set scale [expr {($target - $baseline) / ($pretrim - $baseline)}]
                lassign [dict get $plan $name] a b
                dict set plan $name [list [expr {$a * $scale}] [expr {$b * $scale}]]
            }
        }
    }
    set pending $missed
    if {[llength $pending] == 0} {
        break
    }
}
if {[llength $pending] > 0} {
    puts stderr "trim: could not land [join $pending {, }] within 5 mV of its target"
    exit 1
}

# calibration of the landed cases
set results {}
set count 0
foreach group [groups [dict keys $plan]] {
    set measured [channel_run "full[incr count]" [offsets_of $group $plan] $resistances $vref 1]
    foreach name $group figures $measured {
        if {$name ne ""} {
            dict set results $name $figures
        }
    }
}

set residuals {}
set drifts {}
foreach case $cases {
    set name [lindex $case 0]
    lassign [dict get $results $name] pretrim residual common drift
    puts "pretrim_mv_$name = [expr {$pretrim * 1e3}]"
    puts "residual_mv_$name = [expr {$residual * 1e3}]"
    puts "cm_after_mv_$name = [expr {$common * 1e3}]"
    lappend residuals $residual
    lappend drifts $drift
}
puts "gate_drift_mv = [expr {abs([measure::worst $drifts]) * 1e3}]"
puts "residual_mv = [expr {abs([measure::worst $residuals]) * 1e3}]"
