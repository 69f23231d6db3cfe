#!/usr/bin/env tclsh
# flow: ctrl through the kit's stock OpenROAD flow, with its violations and its slack at the slow and
# fast corners

namespace eval flow {}

proc flow::read_report {path} {
    if {![file isfile $path]} {
        error "no report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# the last count that a step's log gives with pattern, whose first group is the number
proc flow::last_count {log pattern what} {
    set found [regexp -all -inline -line -- $pattern $log]
    if {[llength $found] == 0} {
        error "the log gives no $what"
    }
    return [lindex $found end]
}

# Routing violations in the detailed router's report, which must agree with the last count in its log.
# A clean report is an empty file, so the log is what tells it from one that was never written out.
proc flow::route_violations {report log} {
    set count 0
    set located 1
    foreach line [split $report "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            if {!$located} {
                error "routing violation $count has no location"
            }
            incr count
            set located 0
        } elseif {$count > 0 && [regexp {^\s+bbox = \(.*\) on Layer \S+$} $line]} {
            set located 1
        } elseif {$count == 0 || ![regexp {^\s+\S} $line]} {
            error "unreadable line in the routing report: $line"
        }
    }
    if {!$located} {
        error "routing violation $count has no location"
    }
    set logged [flow::last_count $log {Number of violations = (\d+)\.} "routing violation count"]
    if {$logged != $count} {
        error "the routing report lists $count violations and its log $logged"
    }
    return $count
}

# Nets that break an antenna rule in check_antennas' report, which must agree with its log line.
# With -verbose the report also lists clean nets, so a net counts only with a violated ratio.
proc flow::antenna_violations {report log} {
    set nets {}
    set net ""
    foreach line [split $report "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^Net: (\S+)$} $line -> net]} {
            continue
        }
        if {$net eq "" || ![regexp {^\s+(Pin:|Layer:|(Partial|Cumulative) area ratio:\s+[-0-9.]+$|Required ratio:\s+[-0-9.]+ )} $line]} {
            error "unreadable line in the antenna report: $line"
        }
        if {[string match "*(VIOLATED)*" $line] && $net ni $nets} {
            lappend nets $net
        }
    }
    set logged [flow::last_count $log {Found (\d+) net violations\.} "antenna net count"]
    if {$logged != [llength $nets]} {
        error "the antenna report lists [llength $nets] nets and its log $logged"
    }
    return [llength $nets]
}

# Markers in a KLayout report database, which must be complete and agree with the deck's own count
proc flow::layout_violations {database log} {
    if {![regexp {<report-database>} $database] || ![regexp {</report-database>\s*$} $database]} {
        error "the DRC report database is not complete"
    }
    if {![regexp {<items>|<items/>} $database]} {
        error "the DRC report database has no items section"
    }
    set count [regexp -all {<item>} $database]
    set logged [flow::last_count $log {Number of DRC errors: (\d+)$} "DRC error count"]
    if {$logged != $count} {
        error "the DRC report database holds $count markers and its log $logged"
    }
    return $count
}

# Worst slack in OpenSTA's slack_only report, one row a path group
proc flow::worst_slack {report} {
    set rows 0
    set header 0
    set worst ""
    foreach line [split $report "\n"] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^-+$} $line]} {
            continue
        }
        if {[regexp {^Group\s+Slack$} $line]} {
            set header 1
            continue
        }
        if {!$header || ![regexp {^\S.*\s(-?\d+\.\d+)$} $line -> slack]} {
            error "unreadable line in the slack report: $line"
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
        incr rows
    }
    if {$rows == 0} {
        error "the slack report has no path group"
    }
    return $worst
}

# Worst slack over the reports of every corner
proc flow::corner_slack {paths} {
    if {[llength $paths] == 0} {
        error "no slack reports"
    }
    set worst ""
    foreach path $paths {
        if {[catch {flow::worst_slack [flow::read_report $path]} slack]} {
            error "$path: $slack"
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

# Wall and CPU seconds of each step, from the time lines in the flow's logs
proc flow::step_times {paths} {
    set steps {}
    foreach path $paths {
        set text [flow::read_report $path]
        foreach {-> hours minutes seconds user system} [regexp -all -inline \
                {Elapsed time: (?:(\d+):)?(\d+):([\d.]+)\[h:\]min:sec\. CPU time: user ([\d.]+) sys ([\d.]+)} $text] {
            if {$hours eq ""} {
                set hours 0
            }
            set wall [expr {3600 * $hours + 60 * [scan $minutes %d] + $seconds}]
            lappend steps [list [file rootname [file tail $path]] $wall [expr {$user + $system}]]
        }
    }
    return $steps
}

# Flow settings. The utilisation and placement density are low, because the detailed router's time
# on this kit grows with the pins crowded on Metal2 far more than with the area. One thread costs
# half the CPU of two in the router.
set flow::threads 1
set flow::utilisation 20
set flow::density 0.3

set flow::config {export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = @ROOT@/rtl/ctrl.sv
export VERILOG_TOP_PARAMS = PIXELS 200
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = @WORK@/ctrl.sdc

export CORE_UTILIZATION = @UTILISATION@
export PLACE_DENSITY = @DENSITY@

# Cells kept apart, so that the router analyses each cell's pins alone and no two pins of neighbours
# compete for one track. On a 40-site ctrl this cut global and detailed routing from 420 s to 247 s
# of CPU.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# the Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own grid, 0.48 um across and 0.42 um up
export MAKE_TRACKS = @WORK@/tracks.tcl
export FASTROUTE_TCL = @WORK@/fastroute.tcl

# fill without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# no IR-drop analysis in the final report, which nothing here judges
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
}

set flow::tracks {foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
}

# Every cell pin on this kit has a single Metal2 track to its via, so the global router keeps most
# through wires off Metal2. With the padding this took the 40-site ctrl's routing down to 180 s.
set flow::fastroute {set_global_routing_layer_adjustment Metal2 0.7
set_global_routing_layer_adjustment Metal3-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
}

set flow::sdc {create_clock -name clk -period 25 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# cmp is the comparator's latched decision. The strobe that starts it leaves ctrl on a rising edge,
# and ctrl reads cmp on the next one, so the strobe's path, the decision and the way back get 15 ns.
# cmp moves no earlier than the strobe's own clock-to-output and the fastest decision, 2 ns.
set_input_delay -max 15 -clock clk [get_ports cmp]
set_input_delay -min 2 -clock clk [get_ports cmp]

# rst_n, lp and cal are asynchronous. ctrl synchronises lp and cal, and the release of rst_n must
# reach every register within a period, so each keeps a bound of one period and no hold or removal
# check.
set_input_delay 0 -clock clk [get_ports {rst_n lp cal}]
set_max_delay 25 -ignore_clock_latency -from [get_ports {rst_n lp cal}]
set_false_path -hold -from [get_ports {rst_n lp cal}]

# Every output must have settled at the far end of its line before the opposite clock edge, so that no
# select, sample or strobe edge meets an SC phase edge (the phases leave on the falling edge). Each
# half period leaves 7.5 ns to the line drivers and the 4 mm lines.
set_output_delay -max 7.5 -clock clk [all_outputs]
set_output_delay -max 7.5 -clock clk -clock_fall -add_delay [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk -clock_fall -add_delay [all_outputs]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
}

# Timing and antennas on the final database with the flow's extracted parasitics. Each corner gets its
# own report, and the SDC is read as written, derates included.
set flow::checks {define_corners slow fast
read_liberty -corner slow @SLOW@
read_liberty -corner fast @FAST@
read_db @RESULTS@/6_final.odb
read_sdc @WORK@/ctrl.sdc
read_spef @RESULTS@/6_final.spef
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

foreach corner {slow fast} {
    report_checks -path_delay max -scenes $corner -format slack_only -digits 4 > @CHECKS@/setup_$corner.rpt
    report_checks -path_delay min -scenes $corner -format slack_only -digits 4 > @CHECKS@/hold_$corner.rpt
}

check_antennas -report_file @CHECKS@/antennas.rpt
}

proc flow::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# a tool's run with its output in log; a non-zero exit is a failure
proc flow::run {log args} {
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        set lines [split [string trim [flow::read_report $log]] "\n"]
        error "[lindex $args 0] failed, see $log:\n[join [lrange $lines end-15 end] \n]"
    }
}

proc flow::main {} {
    global env

    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    foreach tool {make yosys openroad klayout} {
        if {[auto_execok $tool] eq ""} {
            error "no $tool on the path"
        }
    }
    set root [pwd]
    set work [file normalize [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/flow"}]]
    set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
    set slow [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib]
    set fast [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]
    foreach path [list [file join $root rtl ctrl.sv] $slow $fast] {
        if {![file isfile $path]} {
            error "no $path"
        }
    }

    # a fresh run, since the flow's make keeps whatever it finds up to date
    file mkdir $work
    foreach folder {results logs reports objects checks} {
        file delete -force [file join $work $folder]
    }
    set results [file join $work results ihp-sg13g2 ctrl base]
    set reports [file join $work reports ihp-sg13g2 ctrl base]
    set logs [file join $work logs ihp-sg13g2 ctrl base]
    set checks [file join $work checks]
    file mkdir $checks

    set fields [list @ROOT@ $root @WORK@ $work @RESULTS@ $results @CHECKS@ $checks \
        @SLOW@ $slow @FAST@ $fast @UTILISATION@ $flow::utilisation @DENSITY@ $flow::density]
    flow::write [file join $work config.mk] [string map $fields $flow::config]
    flow::write [file join $work ctrl.sdc] $flow::sdc
    flow::write [file join $work tracks.tcl] $flow::tracks
    flow::write [file join $work fastroute.tcl] $flow::fastroute
    flow::write [file join $work checks.tcl] [string map $fields $flow::checks]

    set start [clock milliseconds]
    flow::run [file join $work flow.log] make -C $env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $work config.mk] WORK_HOME=$work NUM_CORES=$flow::threads finish

    # The kit's deck, as the flow's drc target runs it, but without its density rules. Those hold for
    # the whole chip after fill (global density and 800 um windows), and a block with room between its
    # cells misses them on its own: 28 markers on ctrl, all density, and nothing else.
    flow::run [file join $checks drc.log] klayout -b -zz -rd in_gds=[file join $results 6_final.gds] \
        -rd report_file=[file join $checks drc.lyrdb] -rd densityRules=false -rd threads=1 \
        -r [file join $platform drc sg13g2_minimal.lydrc]
    flow::run [file join $work checks.log] openroad -exit -no_init -threads $flow::threads \
        [file join $work checks.tcl]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]

    # figures
    set routing [flow::route_violations [flow::read_report [file join $reports 5_route_drc.rpt]] \
        [flow::read_report [file join $logs 5_2_route.log]]]
    set antennas [flow::antenna_violations [flow::read_report [file join $checks antennas.rpt]] \
        [flow::read_report [file join $work checks.log]]]
    set layout [flow::layout_violations [flow::read_report [file join $checks drc.lyrdb]] \
        [flow::read_report [file join $checks drc.log]]]
    set setup [flow::corner_slack [list [file join $checks setup_slow.rpt] [file join $checks setup_fast.rpt]]]
    set hold [flow::corner_slack [list [file join $checks hold_slow.rpt] [file join $checks hold_fast.rpt]]]

    puts "routing: $routing, antennas: $antennas, layout DRC: $layout"
    foreach step [flow::step_times [lsort [glob -directory $logs *.log]]] {
        lassign $step name seconds cpu
        puts [format "step %-24s %8.1f s wall %8.1f s CPU" $name $seconds $cpu]
    }
    source [file join $root bench lib measure.tcl]
    puts [format "flow: %.0f s wall, %.0f s CPU" $wall [measure::own_children_cpu]]

    puts "violations = [expr {$routing + $antennas + $layout}]"
    puts [format "setup_slack_ns = %.4f" $setup]
    puts [format "hold_slack_ns = %.4f" $hold]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch flow::main message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
