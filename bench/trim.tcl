#!/usr/bin/env tclsh
# trim: offset calibration at one corner, for offsets of 300 to 315 mV of either sign before trim,
# split over both paths, on path A alone and on path B alone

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

# ctrl is built with no fast settle and no settle wait, so frame 0 runs at midscale. Calibration takes
# frames 1 to 5 and frame 6 is the first trimmed one.
# ctrl's clock is a sine that rises through mid-supply 50 ps after each period starts (a pulse source's
# corners cost about ten time points an edge). Reset ends at 15 ns, after the falling edge at 12.55 ns:
# co-simulation passes no reset edge at time zero, and without a falling edge in reset ctrl's phase
# register stays unknown and every SC switch sits half on. Slot k then starts at k x 500 ns, and both
# SC switches of every site stay closed until 37.5 ns.
# Gate offsets are placed by a step at 40 ns on a source in series with each electrode, after those
# switches have opened, and held by a current into the gate that the SC resistor turns into the same
# offset. A gate set up at its offset from the start lost about 40 % of it through the closed switches
# at fast_hot and then crept back with the SC resistor's time constant (27 us on path B) all through
# calibration.
set pretrim_frame 0
set trimmed_frame 6
set window_start 340e-9
set window_length 100e-9
set placement_time 40e-9

# Gate offset of the probe runs, about 50 mV at the first-stage output.
set probe 3e-3

# A case lands when its offset before trim is 300 mV to 315 mV in size, and we aim at the middle.
set landing_low 0.300
set landing_high 0.315
set aim [expr {($landing_low + $landing_high) / 2.0}]

# Cases: name, sign of the offset before trim, and where its gate offset goes: split equally and with
# opposite signs over both gates, on gate A alone or on gate B alone. Each group of three runs in one
# full run, site 0 first. Signs alternate along the slot sequence, and each path-B case sits in the
# middle, between two neighbours of the opposite sign.
set groups {
    {{split_p300 1 split} {b_m300 -1 b} {a_p300 1 a}}
    {{split_m300 -1 split} {b_p300 1 b} {a_m300 -1 a}}
}

# gate offsets {a b} that make a gate difference a - b of difference
proc gate_pair {pattern difference} {
    switch $pattern {
        split {return [list [expr {$difference / 2.0}] [expr {-$difference / 2.0}]]}
        a {return [list $difference 0.0]}
        b {return [list 0.0 [expr {-$difference}]]}
    }
    error "no gate pattern $pattern"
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

# ngspice's total analysis time over every run of the bench, which the bench's budget counts. It is
# wall time and grows on a busy machine, so the processor time of the runs is printed beside it.
set cpu_seconds 0.0
proc count_cpu {text} {
    global cpu_seconds
    if {[regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} {
        set cpu_seconds [expr {$cpu_seconds + $seconds}]
    }
}

# Where source stepping finds no operating point, gmin stepping ahead of it has found one (slow_hot,
# with gates set up at their offsets). That costs about a minute, so a run takes it only on a second
# try.
proc run_deck {deck log} {
    if {[catch {measure::ngspice $deck $log} text]} {
        set first $text
        count_cpu [read_file $log]
        if {![regsub {\n\.tran } [read_file $deck] "\n.options gminsteps=10\n.tran " retry]} {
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

# SC resistances at this corner, from the cutoff bench itself
# We take its charges over two clock periods rather than ten: in steady state each period moves the
# same charge, the cutoffs agree to 0.01 % at fast_hot, and the run costs less than half.
proc sc_figures {} {
    global root work env cells electrode
    set deck [file join $work cutoff.sp]
    set body [project_text [file join $root bench cutoff.sp]]
    set body [join [lrange [split $body "\n"] 1 end] "\n"]
    if {![regsub {tstop=1340n} $body {tstop=540n} body] || ![regsub {\n\.tran 200p 1\.4u } $body "\n.tran 200p 0.6u " body]} {
        error "cutoff: the deck's window is not the one the trim bench shortens"
    }
    write_file $deck "* trim: SC resistors at this corner\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n.include $cells\n$body\n.control\nrun\nrusage everything\nquit\n.endc\n"
    set found [run_deck $deck [file join $work cutoff.log]]
    lassign [measure::require $found {fc_low_hz fc_high_hz} cutoff] low high
    return [list [measure::sc_resistance $low $electrode] [measure::sc_resistance $high $electrode]]
}

# Trim DAC transfer on the front end with static logic: site 0 selected, dh low, the gates held at
# vref, and the code lines stepped from 16 (the operating point) to 0 and then to 31. Each code is
# read 500 ns after its step, settled within 0.2 mV at fast_hot. Returns out_a - out_b at codes 0, 16
# and 31.
proc dac_figures {} {
    global root work env cells
    set logic [project_text [file join $root bench include static_logic.inc]]
    foreach bit {0 1 2 3 4} {
        if {![regsub "\nxd_d$bit d$bit \\S+ " $logic "\nxd_d$bit d$bit bit$bit " logic]} {
            error "dac: no driver of d$bit in the static logic"
        }
    }
    set codes "vbit4 bit4 0 pwl(0 {vddd} 100n {vddd} 101n 0 700n 0 701n {vddd})\n"
    foreach bit {0 1 2 3} {
        append codes "vbit$bit bit$bit 0 pwl(0 0 700n 0 701n {vddd})\n"
    }
    set gates {}
    foreach gate {a0 b0 a1 b1 a2 b2 ai bi} {
        append gates "rgate_$gate e$gate vref 1k\n"
    }
    set deck [file join $work dac.sp]
    write_file $deck [string cat \
        "* trim: DAC transfer at fixed codes\n" \
        ".include $env(SIGNOFF_HEADER)\n" \
        ".include $env(SIGNOFF_NETLIST)\n" \
        ".include $cells\n" \
        ".include [file join $root spice channel.spice]\n" \
        ".param rseal=1e6 seal_noisy=0\n" \
        [project_text [file join $root bench include column.inc]] "\n" \
        "vdda vdda 0 {vdd}\nvddd vddd 0 {vddd}\n" \
        $logic "\n" $codes $gates \
        "xfront col_a col_b dum vref out_a out_b q lpb strobe d0 d1 d2 d3 d4 dh\n" \
        "+ vdda vdda vdda vdda vdda vdda 0 front_end\n" \
        ".options noopiter gminsteps=0\n" \
        ".save v(out_a) v(out_b)\n" \
        ".tran 1n 1.3u 0 5n\n" \
        ".control\nrun\n" \
        "let diff = v(out_a) - v(out_b)\n" \
        "meas tran dac_code16 avg diff from=0 to=100n\n" \
        "meas tran dac_code0 avg diff from=600n to=700n\n" \
        "meas tran dac_code31 avg diff from=1200n to=1300n\n" \
        "rusage everything\nquit\n.endc\n.end\n"]
    set found [run_deck $deck [file join $work dac.log]]
    return [measure::require $found {dac_code0 dac_code16 dac_code31} dac]
}

# start of the read window of a site in a frame
proc window {frame site} {
    global slot window_start
    return [expr {(3 * $frame + $site) * $slot + $window_start}]
}

# Electrode network with a placement source in series with each electrode of the three sites
proc placed_interface {offsets} {
    global root placement_time
    set text [project_text [file join $root bench include interface.inc]]
    set step_end [expr {$placement_time + 2e-9}]
    foreach site {0 1 2} pair $offsets {
        foreach path {a b} offset $pair far [list sa$site cleft$site] {
            set line "ce_$path$site e$path$site $far 106p"
            set placed "ce_$path$site e$path$site p$path$site 106p\nvplace_$path$site p$path$site $far dc 0 pwl(0 0 $placement_time 0 $step_end $offset)"
            if {[string first "\n$line\n" $text] < 0} {
                error "no electrode line '$line' in the interface"
            }
            set text [string map [list "\n$line\n" "\n$placed\n"] $text]
        }
    }
    return $text
}

# One run of the channel's front end with three sites, each with gate offsets {a b} in volts. The
# front end is the channel up to the first-stage outputs and the comparator that reads them:
# references, first stage, trim DAC, comparator and ctrl. The CBIA, the buffers and the samplers lie
# behind the comparator's inputs and take no part in a trim decision; left out, they halve the cost
# of each time point. Their bias sinks return to vdda.
# A short run ends with the last read window of frame 0, a full run with that of the trimmed frame.
# A full run given the signs of its cases checks them at the end of frame 0 and stops there when one
# has not landed, so a missed placement costs a frame rather than a run.
# Returns per site a dict with the offset before trim, its gate difference, the common mode in the
# read window and its lowest point in the slot, and for a full run that went on also the residual,
# the common mode after trim and the trimmed gate difference.
proc channel_run {tag offsets full {signs {}}} {
    global root work env slot cells pretrim_frame trimmed_frame window_length
    global resistances landing_low landing_high runs
    lassign $resistances ra rb
    set holding {}
    foreach site {0 1 2} pair $offsets {
        lassign $pair va vb
        append holding "ihold_a$site 0 ea$site dc [expr {$va / $ra}]\n"
        append holding "ihold_b$site 0 eb$site dc [expr {$vb / $rb}]\n"
    }

    # frame 0
    # A let holds the points of its time, so the vectors are made again after a resume.
    set vectors "let diff = v(out_a) - v(out_b)\nlet common = (v(out_a) + v(out_b)) / 2\n"
    foreach site {0 1 2} {
        append vectors "let gates$site = v(ea$site) - v(eb$site)\n"
    }
    set measures $vectors
    foreach site {0 1 2} {
        set from [window $pretrim_frame $site]
        set to [expr {$from + $window_length}]
        set start [expr {(3 * $pretrim_frame + $site) * $slot}]
        append measures "meas tran pretrim$site avg diff from=$from to=$to\n"
        append measures "meas tran gates_before$site avg gates$site from=$from to=$to\n"
        append measures "meas tran common_before$site avg common from=$from to=$to\n"
        append measures "meas tran common_low$site min common from=$start to=$to\n"
    }
    set last_frame [expr {$full ? $trimmed_frame : $pretrim_frame}]
    set stop [expr {[window $last_frame 2] + $window_length}]
    set frame0_end [expr {[window $pretrim_frame 2] + $window_length}]

    # landing check at the end of frame 0
    # ngspice logs the stop as 'Too many iterations without convergence'; it is the stop alone.
    set check ""
    if {$full && [llength $signs] > 0} {
        set check "stop when time > $frame0_end\n"
        append measures "let missed = 0\n"
        foreach site {0 1 2} sign $signs {
            append measures "let size$site = $sign * pretrim$site\n"
            append measures "let missed = missed or (size$site lt $landing_low) or (size$site gt $landing_high)\n"
        }
        append measures "if missed\n  echo stopped_after_frame0 = 1\n  rusage everything\n  quit\nend\n"
        append measures "delete all\nresume\n"
    }

    # trimmed frame
    if {$full} {
        append measures $vectors
        foreach site {0 1 2} {
            set from [window $trimmed_frame $site]
            set to [expr {$from + $window_length}]
            append measures "meas tran residual$site avg diff from=$from to=$to\n"
            append measures "meas tran common_after$site avg common from=$from to=$to\n"
            append measures "meas tran gates_after$site avg gates$site from=$from to=$to\n"
        }
    }

    set deck [file join $work "channel_$tag.sp"]
    write_file $deck [string cat \
        "* trim: channel front end, run $tag\n" \
        ".include $env(SIGNOFF_HEADER)\n" \
        ".include $env(SIGNOFF_NETLIST)\n" \
        ".include $cells\n" \
        ".include [file join $root spice channel.spice]\n" \
        [placed_interface $offsets] "\n" \
        [project_text [file join $root bench include column.inc]] "\n" \
        [project_text [file join $root bench include logic.inc]] "\n" \
        ".model ctrl_model d_cosim simulation=\"ivlng\" sim_args=\[\"./ctrl_sim.vvp\"\]\n" \
        "vdda vdda 0 {vdd}\nvddd vddd 0 {vddd}\n" \
        "vclk clk 0 dc 0 sin({vddd/2} {vddd/2} 40meg 0 0 -0.72)\n" \
        "vrst rst_n 0 dc 0 pwl(0 0 15n 0 15.1n {vddd})\n" \
        "vlp lp 0 dc 0\nvcal cal 0 dc 0\n" \
        "xfront col_a col_b dum vref out_a out_b q lpb strobe d0 d1 d2 d3 d4 dh\n" \
        "+ vdda vdda vdda vdda vdda vdda 0 front_end\n" \
        $holding \
        ".save v(out_a) v(out_b) v(ea0) v(ea1) v(ea2) v(eb0) v(eb1) v(eb2)\n" \
        ".tran 1n $stop 0 5n\n" \
        ".control\n" $check "run\n" $measures "rusage everything\nquit\n.endc\n.end\n"]
    incr runs
    set found [run_deck $deck [file join $work "channel_$tag.log"]]

    set result {}
    foreach site {0 1 2} {
        lassign [measure::require $found [list pretrim$site gates_before$site common_before$site \
            common_low$site] "run $tag"] pretrim before common low
        set figures [dict create pretrim $pretrim gates_before $before common_before $common common_low $low]
        if {$full && ![dict exists $found stopped_after_frame0]} {
            lassign [measure::require $found [list residual$site common_after$site gates_after$site] "run $tag"] \
                residual common after
            dict set figures residual $residual
            dict set figures common_after $common
            dict set figures gates_after $after
        }
        lappend result $figures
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
set runs 0

lassign [sc_figures] ra rb
set resistances [list $ra $rb]
puts "sc_a_mohm = [expr {$ra / 1e6}]"
puts "sc_b_kohm = [expr {$rb / 1e3}]"

# trim DAC
# Code 0 and code 31 move out_a - out_b to either side of code 16, by 16 and 15 steps.
lassign [dac_figures] code0 code16 code31
set dac_step [expr {abs($code0 - $code31) / 31.0}]
set dac_reach [expr {min(abs($code0 - $code16), abs($code31 - $code16))}]
puts "dac_step_mv = [expr {$dac_step * 1e3}]"
puts "dac_reach_code0_mv = [expr {abs($code0 - $code16) * 1e3}]"
puts "dac_reach_code31_mv = [expr {abs($code31 - $code16) * 1e3}]"
puts "dac_range_mv = [expr {$dac_reach * 1e3}]"

# Probe runs
# Two short runs at a gate difference of +-probe. The first leaves site 0 untouched, for its
# baseline, and puts -probe on site 1's path B and +probe on site 2's path A. The second puts -probe
# split over both paths on site 0 and the opposite signs on sites 1 and 2. Each case is placed from a
# slope taken on its own site: sites 1 and 2 get theirs and their baselines from both runs, so a
# site's own offset does not enter its slope, and site 0's split slope stands on its baseline.
set plus [channel_run probe_plus [list [gate_pair a 0] [gate_pair b -$probe] [gate_pair a $probe]] 0]
set minus [channel_run probe_minus [list [gate_pair split -$probe] [gate_pair b $probe] [gate_pair a -$probe]] 0]
set readings {}
foreach site {0 1 2} {
    lappend readings [dict get [lindex $plus $site] pretrim] [dict get [lindex $minus $site] pretrim]
}
lassign $readings plus0 minus0 plus1 minus1 plus2 minus2
lassign [measure::probe_fit $probe $minus1 $plus1] slope_b baseline1
lassign [measure::probe_fit $probe $plus2 $minus2] slope_a baseline2
set slopes [dict create split [expr {($plus0 - $minus0) / $probe}] b $slope_b a $slope_a]
set baselines [list $plus0 $baseline1 $baseline2]
foreach pattern {split a b} {
    puts "slope_${pattern}_vv = [dict get $slopes $pattern]"
}
foreach site {0 1 2} baseline $baselines {
    puts "baseline_mv_site$site = [expr {$baseline * 1e3}]"
}
# Each path's gain is 15 to 18 V/V; anything far from that means the run did not reach its working
# point, and no offset could be placed from it.
if {min([dict get $slopes split], $slope_a, $slope_b) < 5} {
    puts "runs = $runs"
    puts "cpu_min = [expr {$cpu_seconds / 60.0}]"
    puts stderr "trim: slopes of [join [dict values $slopes] {, }] V/V: the channel is not at its working point"
    exit 1
}

# Full runs
# Each group's first run places its cases from the fits and stops after frame 0 unless all of them
# land. The second run scales each case's gate offsets by what its first landing showed and stops
# likewise. A third run, placed by the secant through both landings, goes through whatever it reads,
# so its figures are printed before the bench fails on a miss. At fast_hot the one correction left
# two cases 0.5 % short of the window (clean-clone run of commit ee7cc5e).
# The fits from a small probe missed the first group by up to 10 %, more than the landing window
# allows, so the second group is placed from the landing of the first group's case on the same site
# and gates, where that one landed. Split cases bend alike for both signs, and one-sided ones, whose
# common mode moves, bend the other way for the other sign. At typical and fast_hot that put the
# second group within 1.3 % of its aim.
set results {}
set failures {}
set landings {}
foreach group $groups number {1 2} {
    set names [lmap case $group {lindex $case 0}]
    set signs [lmap case $group {lindex $case 1}]
    set patterns [lmap case $group {lindex $case 2}]
    set differences {}
    set predicted {}
    foreach site {0 1 2} sign $signs pattern $patterns baseline $baselines {
        set slope [dict get $slopes $pattern]
        if {[dict exists $landings $site]} {
            lassign [dict get $landings $site] earlier_pattern earlier landed
            if {$earlier_pattern eq $pattern && ![catch {measure::mirrored_slope $slope \
                [expr {$slope * $earlier}] $landed [expr {$pattern eq "split"}]} mirrored]} {
                set slope $mirrored
            }
        }
        set change [expr {$sign * $aim - $baseline}]
        lappend differences [expr {$change / $slope}]
        lappend predicted $change
    }
    set offsets [lmap pattern $patterns difference $differences {gate_pair $pattern $difference}]
    set measured [channel_run "group${number}_first" $offsets 1 $signs]
    set first_differences $differences
    set first_changes {}
    foreach run {second third} previous {first second} {
        if {[dict exists [lindex $measured 0] residual]} {
            break
        }
        set changes {}
        set corrected {}
        foreach name $names sign $signs difference $differences change $predicted figures $measured \
            baseline $baselines first $first_differences first_landed $first_changes {
            set landed [expr {[dict get $figures pretrim] - $baseline}]
            set wanted [expr {$sign * $aim - $baseline}]
            lappend changes $landed
            puts "${previous}_pretrim_mv_$name = [expr {[dict get $figures pretrim] * 1e3}]"
            if {$run eq "second"} {
                if {[catch {measure::rescale $change $landed $wanted} scale]} {
                    puts stderr "trim: $name keeps its first offsets: $scale"
                    set scale 1.0
                }
                lappend corrected [expr {$difference * $scale}]
            } else {
                lappend corrected [expr {$first * [measure::secant_scale $first_landed \
                    [expr {$difference / $first}] $landed $wanted]}]
            }
        }
        if {$run eq "second"} {
            set first_changes $changes
        }
        set differences $corrected
        set offsets [lmap pattern $patterns difference $differences {gate_pair $pattern $difference}]
        set measured [channel_run "group${number}_$run" $offsets 1 [expr {$run eq "second" ? $signs : {}}]]
    }
    foreach site {0 1 2} name $names sign $signs pattern $patterns difference $differences \
        figures $measured baseline $baselines {
        dict set results $name $figures
        if {[measure::landed [dict get $figures pretrim] $sign $landing_low $landing_high]} {
            dict set landings $site [list $pattern $difference [expr {[dict get $figures pretrim] - $baseline}]]
        } else {
            lappend failures "$name landed at [format %.1f [expr {[dict get $figures pretrim] * 1e3}]] mV before trim"
        }
    }
}

# figures
set residuals {}
set drifts {}
foreach group $groups {
    foreach case $group {
        set name [lindex $case 0]
        set figures [dict get $results $name]
        puts "pretrim_mv_$name = [expr {[dict get $figures pretrim] * 1e3}]"
        puts "residual_mv_$name = [expr {[dict get $figures residual] * 1e3}]"
        puts "cm_after_mv_$name = [expr {[dict get $figures common_after] * 1e3}]"
        puts "cm_before_mv_$name = [expr {[dict get $figures common_before] * 1e3}]"
        puts "cm_low_mv_$name = [expr {[dict get $figures common_low] * 1e3}]"
        lappend residuals [dict get $figures residual]
        lappend drifts [expr {[dict get $figures gates_after] - [dict get $figures gates_before]}]
    }
}
puts "gate_drift_mv = [expr {abs([measure::worst $drifts]) * 1e3}]"
puts "runs = $runs"
puts "cpu_min = [expr {$cpu_seconds / 60.0}]"
set handle [open /proc/self/stat]
set status [read $handle]
close $handle
puts "process_cpu_min = [expr {[measure::children_cpu $status [exec getconf CLK_TCK]] / 60.0}]"
if {$dac_reach < $landing_high} {
    lappend failures "the trim DAC reaches [format %.1f [expr {$dac_reach * 1e3}]] mV from code 16, short of [expr {$landing_high * 1e3}] mV"
}
if {[llength $failures] > 0} {
    puts stderr "trim: [join $failures {; }]"
    exit 1
}
puts "residual_mv = [expr {abs([measure::worst $residuals]) * 1e3}]"
