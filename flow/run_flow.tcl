#!/usr/bin/env tclsh
# Logic through the OpenROAD flow

source [file join [file dirname [file normalize [info script]]] synth_timing.tcl]

namespace eval flow {
    variable root $bench::root
    variable config flow/config.mk
    variable target route
    variable design venra_logic
    # Flow corner, then its Liberty corner and the SDC's timing_corner
    variable corners {slow SS fast FF}
    # Path groups, with the worst path of all beside the synthesis groups
    variable setup_groups [dict merge {all {}} $timing::groups]
    variable hold_groups [dict merge {all {}} $timing::hold_groups]
}

# Return the flow's result, log and report folders under a work folder
proc flow::folders {work} {
    variable design
    set folders {}
    foreach kind {results logs reports} {
        dict set folders $kind [file join $work $kind asap7 $design base]
    }
    return $folders
}

# Run the stock flow up to detailed routing in a fresh work folder
proc flow::build {work} {
    variable root
    variable config
    variable target
    timing::need {make openroad yosys}
    timing::platform
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]

    # Keep a calling make's variables out of the flow's own make
    set command [list env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
        make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root $config] WORK_HOME=$work $target]
    bench::say "running the OpenROAD flow to $target in $work"
    set status [catch {exec {*}$command > $log 2>@1} message options]
    if {$status} {
        bench::fail "the flow failed (see $log):\n[string range $message end-2000 end]"
    }
    set results [dict get [folders $work] results]
    if {![file exists [file join $results 5_route.odb]]} {
        bench::fail "the flow wrote no [file join $results 5_route.odb] (see $log)"
    }
}

# Return the violation count that detailed routing ended with, failing on a
# log that does not end in a count
proc flow::route_violations {log} {
    set count ""
    foreach line [split $log \n] {
        if {[regexp {^\s*(\[ERROR|Error)} $line]} {
            error "detailed routing reported an error: [string trim $line]"
        }
        if {[regexp {Number of violations\s*=\s*(\S+?)\.?\s*$} $line -> value]} {
            if {![string is integer -strict $value] || $value < 0} {
                error "unparsed violation line '[string trim $line]'"
            }
            set count $value
        }
    }
    if {$count eq ""} {
        error "no violation count in the detailed routing log"
    }
    if {![regexp {Complete detail routing} $log]} {
        error "detailed routing did not complete"
    }
    return $count
}

# Return the net antenna violations that check_antennas found after routing
proc flow::antenna_violations {log} {
    set counts [regexp -all -inline {Found (\d+) net violations} $log]
    if {![llength $counts]} {
        error "no antenna check in the detailed routing log"
    }
    return [lindex $counts end]
}

# Return the routing and antenna violations left after detailed routing,
# failing on a missing or unparsed log
proc flow::routing {work} {
    set route_log [file join [dict get [folders $work] logs] 5_2_route.log]
    if {![file readable $route_log]} {
        error "the flow left no $route_log"
    }
    set log [bench::read_file $route_log]
    if {[catch {list [route_violations $log] [antenna_violations $log]} counts]} {
        error "$counts (see $route_log)"
    }
    lassign $counts routing antennas
    bench::say "detailed routing ended with $routing violations and $antennas antenna violations"
    return [expr {$routing + $antennas}]
}

# Extract the routed design's parasitics with the platform's rules
proc flow::extract {work} {
    set results [dict get [folders $work] results]
    set spef [file join $work venra_logic.spef]
    set rules [file join [timing::platform] rcx_patterns.rules]
    set lines [list \
        "read_db [file join $results 5_route.odb]" \
        "define_process_corner -ext_model_index 0 X" \
        "extract_parasitics -ext_model_file $rules" \
        "write_spef $spef" \
        exit]
    run_openroad $work extract $lines
    if {![file exists $spef]} {
        bench::fail "extraction wrote no $spef"
    }
    return $spef
}

# Time the routed design at one corner, with only that corner's cells loaded
proc flow::analyse {work spef corner} {
    variable root
    variable setup_groups
    variable hold_groups
    set results [dict get [folders $work] results]
    set lines {}
    foreach file [dict values [timing::liberty $corner]] {
        lappend lines "read_liberty $file"
    }
    lappend lines "read_db [file join $results 5_route.odb]"
    lappend lines "set timing_corner $corner" "read_sdc [file join $root $timing::sdc]"
    lappend lines "read_spef $spef" "set_propagated_clock \[all_clocks\]"
    lappend lines {*}[timing::derate_lines]
    lappend lines "report_checks -path_delay max -format full -digits 1 > [file join $work worst_setup_$corner.txt]"
    lappend lines "report_checks -path_delay min -format full -digits 1 > [file join $work worst_hold_$corner.txt]"
    lappend lines {*}[timing::group_lines $setup_groups $hold_groups]
    lappend lines [derate_lines]
    lappend lines exit
    return [run_openroad $work timing_$corner $lines]
}

# Return OpenSTA lines that print the data delay of the worst late and early
# register path, with the derate and again without it
proc flow::derate_lines {} {
    return {
proc data_delay {path_end} {
    set points [get_property $path_end points]
    return [expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points 0] arrival]}]
}
set derate_ends {}
foreach {check delay} {late max early min} {
    set path_end [lindex [find_timing_paths -path_delay $delay -from [all_registers -edge_triggered]\
        -to [all_registers -edge_triggered -data_pins] -sort_by_slack] 0]
    lappend derate_ends $check $delay [get_property $path_end startpoint] [get_property $path_end endpoint]\
        [data_delay $path_end]
}
set_timing_derate -late 1.0
set_timing_derate -early 1.0
foreach {check delay startpoint endpoint derated} $derate_ends {
    set path_end [lindex [find_timing_paths -path_delay $delay -from $startpoint -to $endpoint] 0]
    puts "timing_derate $check $derated [data_delay $path_end]"
}
}
}

# Return the derate in percent that the arrivals of a report show, the
# smaller of the late and the early one
proc flow::derate_pct {report} {
    set derates {}
    foreach line [split $report \n] {
        if {![regexp {^timing_derate (\S+) (.*)$} $line -> check rest]} {
            continue
        }
        lassign $rest derated plain
        set number {^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$}
        if {$check ni {late early} || [llength $rest] != 2 || ![regexp $number $derated]
                || ![regexp $number $plain] || $plain <= 0} {
            error "unparsed derate line '$line'"
        }
        set ratio [expr {$derated / $plain}]
        dict set derates $check [expr {$check eq "late" ? 100.0 * ($ratio - 1.0) : 100.0 * (1.0 - $ratio)}]
    }
    foreach check {late early} {
        if {![dict exists $derates $check]} {
            error "no $check derate in the timing report"
        }
    }
    return [tcl::mathfunc::min {*}[dict values $derates]]
}

# Run one OpenROAD script in the work folder and return its log
proc flow::run_openroad {work name lines} {
    set script [file join $work $name.tcl]
    timing::write_file $script [join $lines \n]\n
    set log [file join $work $name.log]
    bench::say "running $name"
    set command [list openroad -no_init -no_splash -threads 1 -exit $script]
    if {[catch {exec {*}$command > $log 2>@1} message options]} {
        bench::fail "openroad failed on $name (see $log):\n$message"
    }
    set text [bench::read_file $log]
    if {[regexp -line {^\[ERROR.*$} $text line]} {
        bench::fail "openroad: '$line' (see $log)"
    }
    return $text
}

# Return the worst setup and hold slack over every group of one corner's
# report, then each group's setup and hold path
proc flow::slacks {report} {
    variable setup_groups
    variable hold_groups
    set setup [timing::parse $report [dict keys $setup_groups]]
    set hold [timing::parse $report [dict keys $hold_groups] timing_hold]
    set worst_setup [tcl::mathfunc::min {*}[lmap {group path} $setup {lindex $path 0}]]
    set worst_hold [tcl::mathfunc::min {*}[lmap {group path} $hold {lindex $path 0}]]
    return [list $worst_setup $worst_hold $setup $hold]
}

proc flow::main {arguments} {
    variable root
    variable corners
    if {[llength $arguments]} {
        bench::fail "usage: tclsh benches/flow.tcl"
    }
    set work [file join $root build flow route]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work [file join $::env(SIGNOFF_DIR) route]
    }

    build $work
    if {[catch {routing $work} violations]} {
        bench::fail $violations
    }

    # Time each corner in its own session
    set spef [extract $work]
    set figures {}
    set derates {}
    foreach {name corner} $corners {
        bench::say "timing the routed design at the $name corner with a $timing::derate_pct % derate"
        set report [analyse $work $spef $corner]
        if {[catch {slacks $report} slacks]} {
            bench::fail "$slacks (see [file join $work timing_$corner.log])"
        }
        lassign $slacks setup hold setup_paths hold_paths
        foreach {check paths} [list setup $setup_paths hold $hold_paths] {
            foreach {group path} $paths {
                bench::say "  $name $check $group: [lindex $path 0] ps, [join [lrange $path 2 3] { to }]"
            }
        }
        lappend figures setup_slack_${name}_ps $setup hold_slack_${name}_ps $hold
        if {[catch {derate_pct $report} derate]} {
            bench::fail "$derate (see [file join $work timing_$corner.log])"
        }
        bench::say "  $name derate: [format %.2f $derate] %"
        lappend derates $derate
    }

    foreach {name value} $figures {
        bench::figure $name [format %.1f $value]
    }
    bench::figure route_violations $violations
    bench::figure derate_pct [format %.2f [tcl::mathfunc::min {*}$derates]]
    bench::cost [bench::cpu_seconds]
}

# Run only when called as a script, so a test can source the procs
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    flow::main $argv
}
