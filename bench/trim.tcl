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
set landing 5e-3

# ctrl is built with no fast settle and no settle wait, so the injected gate offsets start at their
# equilibrium and frame 0 runs at midscale. Calibration takes frames 1 to 5 and frame 6 is the first
# trimmed one.
# ctrl's clock is a sine that rises through mid-supply 50 ps after each period starts (a pulse source's
# corners cost about ten time points an edge). Reset ends at 15 ns, after the falling edge at 12.55 ns:
# co-simulation passes no reset edge at time zero, and without a falling edge in reset ctrl's phase
# register stays unknown and every SC switch sits half on. Slot k then starts at k x 500 ns, and both
# SC switches of every site stay closed until 37.5 ns, which takes a share of each injected offset
# that the placement runs lose alike.
set pretrim_frame 0
set trimmed_frame 6
set window_start 340e-9
set window_length 100e-9

# Placement: each group of three cases runs frame 0 alone until every case sits within aim_tolerance
# of its target, at most short_runs times. The full run repeats those offsets, so its frame 0 is the
# same simulation and lands where the last short run did.
set aim_tolerance 4e-3
set short_runs 6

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

# CPU seconds that ngspice reports for one run
set cpu_seconds 0.0
proc count_cpu {text} {
    global cpu_seconds
    if {[regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} {
        set cpu_seconds [expr {$cpu_seconds + $seconds}]
    }
}

# Some placements at slow_hot leave source stepping without an operating point; gmin stepping ahead of
# it then finds one. That costs about a minute, so a run takes it only on a second try.
proc run_deck {deck log} {
    if {[catch {measure::ngspice $deck $log} text]} {
        set first $text
        count_cpu [read_file $log]
        if {![regsub {\n\.ic } [read_file $deck] "\n.options gminsteps=10\n.ic " retry]} {
            error $first
        }
        write_file $deck $retry
        if {[catch {measure::ngspice $deck $log} text]} {
            error "$first; again with gmin stepping: $text"
        }
    }
    count_cpu $text
    return [measure::values $text]
}

# SC resistances and vref at this corner, from the cutoff bench itself
proc sc_figures {} {
    global root work env electrode cells
    set deck [file join $work cutoff.sp]
    set body [project_text [file join $root bench cutoff.sp]]
    set body [join [lrange [split $body "\n"] 1 end] "\n"]
    write_file $deck "* trim: SC resistors at this corner\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n.include $cells\n$body\n.control\nrun\nrusage everything\n.endc\n"
    set found [run_deck $deck [file join $work cutoff.log]]
    lassign [measure::require $found {fc_low_hz fc_high_hz vref_v} cutoff] low high vref
    return [list [measure::sc_resistance $low $electrode] [measure::sc_resistance $high $electrode] $vref]
}

# start of the read window of a site in a frame
proc window {frame site} {
    global slot window_start
    return [expr {(3 * $frame + $site) * $slot + $window_start}]
}

# One run of the channel's front end with three sites, each with gate offsets {a b} in volts held by
# currents into its gates. The front end is the channel up to the first-stage outputs and the
# comparator that reads them: references, first stage, trim DAC, comparator and ctrl. The CBIA, the
# buffers and the samplers lie behind the comparator's inputs and take no part in a trim decision;
# left out, they halve the cost of each time point. Their bias sinks return to vdda. A short run
# stops after the pretrim frame; a full run goes on through calibration and the first trimmed frame.
# Returns per site the offset before trim and its gate difference, and for a full run also the
# residual, the common mode after trim and the trimmed gate difference.
proc channel_run {tag offsets resistances vref full} {
    global root work env slot cells pretrim_frame trimmed_frame window_length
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
    set measures "let diff = v(out_a) - v(out_b)\n"
    foreach site {0 1 2} {
        append measures "let gates$site = v(ea$site) - v(eb$site)\n"
        set from [window $pretrim_frame $site]
        set to [expr {$from + $window_length}]
        append measures "meas tran pretrim$site avg diff from=$from to=$to\n"
        append measures "meas tran gates_before$site avg gates$site from=$from to=$to\n"
        lappend names pretrim$site gates_before$site
        if {$full} {
            set from [window $trimmed_frame $site]
            set to [expr {$from + $window_length}]
            append measures "meas tran residual$site avg diff from=$from to=$to\n"
            append measures "meas tran out_a$site avg v(out_a) from=$from to=$to\n"
            append measures "meas tran out_b$site avg v(out_b) from=$from to=$to\n"
            append measures "meas tran gates_after$site avg gates$site from=$from to=$to\n"
            lappend names residual$site out_a$site out_b$site gates_after$site
        }
    }
    set frames [expr {$full ? $trimmed_frame + 1 : $pretrim_frame + 1}]
    set stop [expr {3 * $frames * $slot}]
    set deck [file join $work "channel_$tag.sp"]
    write_file $deck [string cat \
        "* trim: channel front end, run $tag\n" \
        ".include $env(SIGNOFF_HEADER)\n" \
        ".include $env(SIGNOFF_NETLIST)\n" \
        ".include $cells\n" \
        ".include [file join $root spice channel.spice]\n" \
        [project_text [file join $root bench include interface.inc]] "\n" \
        [project_text [file join $root bench include column.inc]] "\n" \
        [project_text [file join $root bench include logic.inc]] "\n" \
        ".model ctrl_model d_cosim simulation=\"ivlng\" sim_args=\[\"./ctrl_sim.vvp\"\]\n" \
        "vdda vdda 0 {vdd}\nvddd vddd 0 {vddd}\n" \
        "vclk clk 0 dc 0 sin({vddd/2} {vddd/2} 40meg 0 0 -0.72)\n" \
        "vrst rst_n 0 dc 0 pwl(0 0 15n 0 15.1n {vddd})\n" \
        "vlp lp 0 dc 0\nvcal cal 0 dc 0\n" \
        "xfront col_a col_b dum vref out_a out_b q lpb strobe d0 d1 d2 d3 d4 dh\n" \
        "+ vdda vdda vdda vdda vdda vdda 0 front_end\n" \
        $sources \
        ".ic [join $initial { }]\n" \
        ".save v(out_a) v(out_b) v(ea0) v(ea1) v(ea2) v(eb0) v(eb1) v(eb2)\n" \
        ".tran 1n $stop 0 5n\n" \
        ".control\nrun\n" $measures "rusage everything\n.endc\n.end\n"]
    set found [run_deck $deck [file join $work "channel_$tag.log"]]
    set result {}
    foreach site {0 1 2} {
        set figures [measure::require $found [lsearch -all -inline -glob $names *$site] "run $tag"]
        if {$full} {
            lassign $figures pretrim before residual out_a out_b after
            lappend result [list $pretrim $before $residual [expr {($out_a + $out_b) / 2}] $after]
        } else {
            lappend result $figures
        }
    }
    return $result
}

# ngspice lowers the case of a co-simulation path, so the compiled logic is linked into the run folder
set compiled [file join $root build ctrl_sim.vvp]
if {![file exists $compiled]} {
    puts stderr "trim: $compiled is missing; run make rtl"
    exit 2
}
file delete -force [file join $work ctrl_sim.vvp]
file link -symbolic [file join $work ctrl_sim.vvp] $compiled
cd $work

lassign [sc_figures] ra rb vref
set resistances [list $ra $rb]
puts "sc_a_mohm = [expr {$ra / 1e6}]"
puts "sc_b_kohm = [expr {$rb / 1e3}]"

# Transfer of each path from two short runs, one with +probe and -probe on its gate at sites 0 and 1
# and site 2 untouched. Path B's runs differ from path A's by the start-up loss of its injected
# offset and by its gate's common mode, so each path gets its own fit. Both switches of every SC
# resistor are closed until 37.5 ns, which takes a share of each injected offset; the transfer runs
# lose the same share, and the placement runs measure what is left.
set probe 0.020
set fits {}
set baselines {}
foreach path {a b} {
    set pairs [expr {$path eq "a" ? [list [list $probe 0] [list -$probe 0]] : [list [list 0 $probe] [list 0 -$probe]]}]
    lassign [channel_run transfer_$path [concat $pairs {{0 0}}] $resistances $vref 0] plus minus zero
    set baseline [lindex $zero 0]
    lappend baselines $baseline
    dict set fits $path [measure::quadratic_fit $probe [lindex $plus 0] [lindex $minus 0] $baseline]
    lassign [dict get $fits $path] slope curvature
    puts "slope_${path}_vv = $slope"
    puts "curvature_${path}_per_v = $curvature"
}
set baseline [expr {([lindex $baselines 0] + [lindex $baselines 1]) / 2.0}]
puts "baseline_mv = [expr {$baseline * 1e3}]"
# Each path's gain is near 10 V/V with opposite signs; anything far from that means the run did not
# reach its working point, and no offset could be placed from it.
if {[lindex [dict get $fits a] 0] < 3 || [lindex [dict get $fits b] 0] > -3} {
    puts stderr "trim: slopes [lindex [dict get $fits a] 0] and [lindex [dict get $fits b] 0] V/V: the channel is not at its working point"
    exit 1
}

# Gate offset of one path for an output change. A change past the fitted transfer's turning point
# is placed on the path's slope alone, and its landing decides.
proc path_offset {path change} {
    global fits
    lassign [dict get $fits $path] slope curvature
    if {[catch {measure::inverse_quadratic $change $slope $curvature} offset]} {
        set offset [expr {$change / $slope}]
    }
    return $offset
}

# gate offsets {a b} for an output change aim, share on path A
proc offsets_for {aim share} {
    set a [path_offset a [expr {$share * $aim}]]
    set b 0.0
    if {$share < 1.0} {
        set b [path_offset b [expr {(1.0 - $share) * $aim}]]
    }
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

# Cases in fixed groups of three, each group placed by its own short runs and then calibrated in one
# full run. A case's aim is the output change asked of the fitted transfers; the first short run takes
# the aim from the fits, the second moves it by the miss, later ones by the secant through the last
# two runs. Neighbours in a slot sequence leave a little of their level in each other's reading, so a
# group is placed as it will run.
set targets {}
set shares {}
foreach case $cases {
    lassign $case name target share
    dict set targets $name $target
    dict set shares $name $share
}
set names [lmap case $cases {lindex $case 0}]
set results {}
set unplaced {}
set count 0
foreach group [groups $names] {
    set history {}
    set aims {}
    foreach name $group {
        dict set aims $name [expr {[dict get $targets $name] - $baseline}]
        dict set history $name {}
    }
    for {set run 1} {$run <= $short_runs} {incr run} {
        set plan {}
        foreach name $group {
            dict set plan $name [offsets_for [dict get $aims $name] [dict get $shares $name]]
        }
        set measured [channel_run "place[incr count]" [offsets_of $group $plan] $resistances $vref 0]
        set worst 0.0
        foreach name $group figures $measured {
            if {$name eq ""} {
                continue
            }
            set got [lindex $figures 0]
            dict lappend history $name [list [dict get $aims $name] $got]
            set worst [expr {max($worst, abs([dict get $targets $name] - $got))}]
        }
        if {$worst <= $aim_tolerance || $run == $short_runs} {
            break
        }
        foreach name $group {
            set target [dict get $targets $name]
            set points [dict get $history $name]
            lassign [lindex $points end] aim got
            if {[llength $points] == 1} {
                dict set aims $name [expr {$aim + $target - $got}]
            } else {
                lassign [lindex $points end-1] aim_before got_before
                dict set aims $name [measure::secant_step $aim_before $got_before $aim $got $target]
            }
        }
    }
    set landed 1
    foreach name $group {
        set got [lindex [dict get $history $name] end 1]
        puts "placed_mv_$name = [expr {$got * 1e3}]"
        if {abs([dict get $targets $name] - $got) > $landing} {
            lappend unplaced $name
            set landed 0
        }
    }
    # a group with a case that can't be placed has no full run; the bench fails below
    if {!$landed} {
        continue
    }
    set measured [channel_run "full[incr count]" [offsets_of $group $plan] $resistances $vref 1]
    foreach name $group figures $measured {
        if {$name ne ""} {
            dict set results $name $figures
        }
    }
}
puts "runs = $count"
if {[llength $unplaced] > 0} {
    puts "cpu_min = [expr {$cpu_seconds / 60.0}]"
    puts stderr "trim: could not place [join $unplaced {, }] within 5 mV of its target in $short_runs short runs"
    exit 1
}

set residuals {}
set drifts {}
foreach case $cases {
    set name [lindex $case 0]
    lassign [dict get $results $name] pretrim before residual common after
    puts "pretrim_mv_$name = [expr {$pretrim * 1e3}]"
    puts "residual_mv_$name = [expr {$residual * 1e3}]"
    puts "cm_after_mv_$name = [expr {$common * 1e3}]"
    lappend residuals $residual
    lappend drifts [expr {$after - $before}]
}
puts "gate_drift_mv = [expr {abs([measure::worst $drifts]) * 1e3}]"
puts "cpu_min = [expr {$cpu_seconds / 60.0}]"
set missed {}
foreach case $cases {
    lassign $case name target
    if {abs($target - [lindex [dict get $results $name] 0]) > $landing} {
        lappend missed $name
    }
}
if {[llength $missed] > 0} {
    puts stderr "trim: [join $missed {, }] landed more than 5 mV from its target in the full run"
    exit 1
}
puts "residual_mv = [expr {abs([measure::worst $residuals]) * 1e3}]"
