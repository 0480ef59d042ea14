#!/usr/bin/env tclsh
# Crossed-corner runs of the block benches

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval crossed {
    variable root $bench::root
    variable runs [file join $root build crossed_corners]

    # Benches of the study
    # slots is the number of ngspice processes a bench runs at once, and single_peak marks a bench
    # that runs them side by side only once, so that once it has reached them it holds only those
    # still alive. corners limits a bench to the corners named (every corner when absent), skip
    # leaves a corner out with the reason printed at start-up, and cpu gives the CPU seconds of one
    # run at the locked corners where the results file holds no earlier figure of the same command.
    # A crossing takes the figure of its nearest locked corner. expect names figures that a run must
    # print with exactly these values, so that a bench which ignores its seed option fails.
    # The seeded delay lines are priced from sign-off (clean-clone run of c24cf7b), the short ones
    # at tt halfway between ss and ff, and the deserializer at 8 times its nominal run at tt
    # (240 CPU s for both ends of the strobe delay), scaled to ss and ff as the delay lines scale.
    variable benches {
        receiver        {slots 1 command {benches/receiver.tcl CORNER} cpu {tt 91 ss 117 ff 113}}
        sampler         {slots 1 command {benches/sampler.tcl CORNER} cpu {tt 144 ss 148 ff 149}}
        dqs_gate        {slots 2 command {benches/dqs_gate.tcl CORNER} single_peak 1 cpu {tt 192 ss 224 ff 221}}
        strobe_path     {slots 2 command {benches/strobe_path.tcl CORNER --seeds=1} cpu {tt 1456 ss 1480 ff 1482}
                         skip {ff_passive_high {its last run lay between ff and tt in every figure but the driver's 0.5 ps duty share}}}
        dqs_delay       {slots 7 command {benches/delay_line.tcl dqs_delay CORNER} corners {ss ff ss_cold ff_hot_low}
                         cpu {tt 2038 ss 2460 ff 2835}}
        dqs_delay_short {slots 2 command {benches/delay_line.tcl dqs_delay CORNER --short} expect {seeds 0}
                         corners {tt ss ff ss_passive_low ff_passive_high vddq_high vddq_low} cpu {tt 740 ss 676 ff 809}}
        dq_deskew       {slots 7 command {benches/delay_line.tcl dq_deskew CORNER} corners {ss ff ss_cold ff_hot_low}
                         cpu {tt 640 ss 782 ff 1015}}
        dq_deskew_short {slots 2 command {benches/delay_line.tcl dq_deskew CORNER --short} expect {seeds 0}
                         corners {tt ss ff ss_passive_low ff_passive_high vddq_high vddq_low} cpu {tt 350 ss 321 ff 376}}
        data_path       {slots 1 command {benches/data_path.tcl CORNER --seeds=0,1,2,3,4} expect {seeds 4}
                         cpu {tt 88 ss 88 ff 91}}
        deserializer    {slots 2 command {benches/deserializer.tcl CORNER --seeds=1,2,3,4,5,6,7,8} expect {seeds 8}
                         cpu {tt 1920 ss 2300 ff 2900}}
    }

    # Locked corner nearest to each crossing
    variable nearest {
        ss_cold ss  ff_hot_low ff  ss_passive_low ss  ff_passive_high ff  vddq_high tt  vddq_low tt
    }

    variable results_header "bench,corner,figure,value,nearest_corner,nearest_value,status,detail"
}

# Quote one CSV field
proc crossed::field {text} {
    if {[regexp {[",\n]} $text]} {
        return "\"[string map {\" \"\" \n { }} $text]\""
    }
    return $text
}

# Split one CSV line into its fields
proc crossed::fields {line} {
    set result {}
    set current ""
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $line $index]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $line [expr {$index + 1}]] eq "\""} {
                    append current "\""
                    incr index
                } else {
                    set quoted 0
                }
            } else {
                append current $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend result $current
            set current ""
        } else {
            append current $char
        }
    }
    if {$quoted} {
        error "unterminated quote in '$line'"
    }
    lappend result $current
    return $result
}

# Read the figures of a run from its stdout
# Lines of the form name = number are figures. Any other line is report text and stays in the
# stdout file, but a name = value line whose value is no number fails the run.
proc crossed::figures {text} {
    set figures {}
    foreach line [split $text "\n"] {
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "figure $name is not a number: '$value'"
        }
        if {[dict exists $figures $name]} {
            error "figure $name printed twice"
        }
        dict set figures $name $value
    }
    if {![dict size $figures]} {
        error "no figure on stdout"
    }
    return $figures
}

# Give the error of a failed run from its stderr
proc crossed::error_of {text status} {
    set lines [lsearch -all -inline -not -regexp [split $text "\n"] {^\s*$}]
    set found [lsearch -all -inline -regexp $lines {(?i)error|fail}]
    set line [expr {[llength $found] ? [lindex $found end] : [lindex $lines end]}]
    if {$line eq ""} {
        set line "no message on stderr"
    }
    return "exit status $status: [string trim $line]"
}

# Read the rows of an earlier results file, keyed by bench and corner
proc crossed::read_results {path} {
    variable results_header
    set rows [dict create]
    if {![file exists $path]} {
        return $rows
    }
    foreach line [split [bench::read_file $path] "\n"] {
        if {$line eq "" || [string match #* $line] || $line eq $results_header} {
            continue
        }
        set row [fields $line]
        if {[llength $row] != 8} {
            bench::fail "$path: expected 8 fields, found [llength $row] in '$line'"
        }
        lassign $row bench corner figure value nearest_corner nearest_value status detail
        dict lappend rows [list $bench $corner] [list $figure $value $status $detail]
    }
    return $rows
}

# Write every row, with the same figure at the nearest locked corner beside each crossing
proc crossed::write_results {path rows} {
    variable results_header
    variable nearest
    set lines [list "# Generated by make crossed-corners (tclsh benches/crossed_corners.tcl); each row names the run that made it" \
        $results_header]
    foreach key [lsort [dict keys $rows]] {
        lassign $key bench corner
        set reference {}
        set locked ""
        if {[dict exists $nearest $corner]} {
            set locked [dict get $nearest $corner]
            if {[dict exists $rows [list $bench $locked]]} {
                foreach entry [dict get $rows [list $bench $locked]] {
                    lassign $entry figure value status
                    if {$status eq "ok"} {
                        dict set reference $figure $value
                    }
                }
            }
        }
        foreach entry [dict get $rows $key] {
            lassign $entry figure value status detail
            set near_value [expr {[dict exists $reference $figure] ? [dict get $reference $figure] : ""}]
            set row [list $bench $corner $figure $value $locked $near_value $status $detail]
            lappend lines [join [lmap item $row {field $item}] ,]
        }
    }
    file mkdir [file dirname $path]
    set handle [open $path.new w]
    puts $handle [join $lines "\n"]
    close $handle
    file rename -force $path.new $path
}

# Return the command line of a bench at a corner, as run from the top of the tree
proc crossed::command {bench corner} {
    variable benches
    return "tclsh [string map [list CORNER $corner] [dict get $benches $bench command]]"
}

# Return the runs of the benches and corners given, in order, bench by bench or corner by corner
# A bench leaves out the corners outside its own list and those it skips.
proc crossed::plan {bench_names corner_names {order bench}} {
    variable benches
    set queue {}
    foreach outer [expr {$order eq "bench" ? $bench_names : $corner_names}] {
        foreach inner [expr {$order eq "bench" ? $corner_names : $bench_names}] {
            lassign [expr {$order eq "bench" ? [list $outer $inner] : [list $inner $outer]}] bench corner
            set shape [dict get $benches $bench]
            if {[dict exists $shape corners] && $corner ni [dict get $shape corners]} {
                continue
            }
            if {[dict exists $shape skip] && [dict exists [dict get $shape skip] $corner]} {
                continue
            }
            lappend queue [list $bench $corner]
        }
    }
    return $queue
}

# Return the skipped runs among the benches and corners given, as bench, corner and reason
proc crossed::skipped {bench_names corner_names} {
    variable benches
    set found {}
    foreach bench $bench_names {
        set shape [dict get $benches $bench]
        if {![dict exists $shape skip]} {
            continue
        }
        dict for {corner reason} [dict get $shape skip] {
            if {$corner in $corner_names} {
                lappend found [list $bench $corner $reason]
            }
        }
    }
    return $found
}

# Estimate the CPU seconds of the runs from the results file's cpu_s rows and the bench table
# A row counts only where its detail names the same command. Returns the total, the runs priced
# from earlier results, those priced from the table, and each run's price in queue order.
proc crossed::estimate {queue rows} {
    variable benches
    variable nearest
    set total 0.0
    set earlier 0
    set table 0
    set prices {}
    foreach job $queue {
        lassign $job bench corner
        set price ""
        if {[dict exists $rows $job]} {
            foreach entry [dict get $rows $job] {
                lassign $entry figure value status detail
                if {$figure eq "cpu_s" && $status eq "ok" && [string first "[command $bench $corner] in " $detail] == 0} {
                    set price $value
                }
            }
        }
        if {$price ne ""} {
            incr earlier
        } else {
            set locked [expr {[dict exists $nearest $corner] ? [dict get $nearest $corner] : $corner}]
            set price [dict get $benches $bench cpu $locked]
            incr table
        }
        set total [expr {$total + $price}]
        lappend prices $price
    }
    return [list $total $earlier $table $prices]
}

# Keep the earlier rows that today's table would make, and drop those of changed commands
proc crossed::current {rows} {
    variable benches
    set kept [dict create]
    dict for {key entries} $rows {
        lassign $key bench corner
        if {![dict exists $benches $bench]} {
            continue
        }
        set prefix "[command $bench $corner] in "
        set same [lsearch -all -inline -glob -index 3 $entries "$prefix*"]
        if {[llength $same] == [llength $entries]} {
            dict set kept $key $entries
        }
    }
    return $kept
}

# Name the source of the tree: its commit, and whether it has local changes
proc crossed::tree_source {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        return "no git commit"
    }
    set changed [catch {exec git -C $root diff --quiet HEAD}]
    return "commit $commit[expr {$changed ? " with local changes" : ""}]"
}

# Paths of the files of one run
proc crossed::run_files {bench corner} {
    variable runs
    variable root
    set base [file join $runs $bench $corner]
    set shown $base
    if {[string first "$root/" $base] == 0} {
        set shown [string range $base [string length "$root/"] end]
    }
    return [dict create bench $bench base $base peaked 0 stdout [file join $base stdout.txt] stderr [file join $base stderr.txt] \
        status [file join $base status.txt] source [file join $base source.txt] start [clock seconds] \
        command "[command $bench $corner] in $shown"]
}

# Start one run in the background and return the paths of its files
# The bench gets its corner through the sign-off variables, so that it works in this run's own
# folder and takes the crossing's header whatever corners the bench itself knows.
proc crossed::start {bench corner source} {
    variable root
    variable benches
    set values [bench::corner_values $corner]
    set files [run_files $bench $corner]
    set base [dict get $files base]
    file delete -force $base
    set dir [file join $base run]
    lassign [bench::corner_files $dir $corner $values] header netlist
    bench::write_file [dict get $files source] "$source\n"
    set ::env(SIGNOFF_CORNER) $corner
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) $netlist
    foreach key {vdd temp rscale cscale vddq} {
        set ::env(SIGNOFF_[string toupper $key]) [dict get $values $key]
    }
    set arguments [lrange [command $bench $corner] 1 end]
    set script {cd "$0" && tclsh "$@" > "$OUT_FILE" 2> "$ERR_FILE"; echo $? > "$STATUS_FILE.part" && mv "$STATUS_FILE.part" "$STATUS_FILE"}
    set ::env(OUT_FILE) [dict get $files stdout]
    set ::env(ERR_FILE) [dict get $files stderr]
    set ::env(STATUS_FILE) [dict get $files status]
    exec sh -c $script $root {*}$arguments &
    return $files
}

# Count the ngspice processes working under a folder
proc crossed::live {folder} {
    set count 0
    foreach entry [glob -nocomplain -directory /proc {[0-9]*}] {
        if {[catch {
            set name [string trim [bench::read_file [file join $entry comm]]]
            set cwd [file readlink [file join $entry cwd]]
        }]} {
            continue
        }
        if {$name eq "ngspice" && [string first "$folder/" "$cwd/"] == 0} {
            incr count
        }
    }
    return $count
}

# Processes a running job holds
proc crossed::held {job files} {
    variable benches
    set shape [dict get $benches [lindex $job 0]]
    if {![dict exists $shape single_peak] || ![dict get $files peaked]} {
        return [dict get $shape slots]
    }
    return [live [dict get $files base]]
}

# Collect a finished run into its rows
# Every row's detail starts with the command and its folder and ends with the tree's source.
proc crossed::collect {files} {
    set read {path {expr {[file exists $path] ? [bench::read_file $path] : ""}}}
    set status [string trim [apply $read [dict get $files status]]]
    set out [apply $read [dict get $files stdout]]
    set err [apply $read [dict get $files stderr]]
    set source [string trim [apply $read [dict get $files source]]]
    if {$source eq ""} {
        set source "source unknown"
    }
    set command [dict get $files command]
    if {![string is integer -strict $status]} {
        return [list [list "" "" failed "$command, $source: status file holds '$status', not an exit status"]]
    }
    if {$status != 0} {
        return [list [list "" "" failed "$command, $source: [error_of $err $status]"]]
    }
    if {[catch {figures $out} found]} {
        return [list [list "" "" failed "$command, $source: $found"]]
    }
    variable benches
    set shape [dict get $benches [dict get $files bench]]
    if {[dict exists $shape expect]} {
        dict for {name value} [dict get $shape expect] {
            if {![dict exists $found $name]} {
                return [list [list "" "" failed "$command, $source: no figure $name, expected $value"]]
            }
            if {[dict get $found $name] != $value} {
                return [list [list "" "" failed "$command, $source: $name = [dict get $found $name], expected $value"]]
            }
        }
    }
    set rows {}
    dict for {name value} $found {
        lappend rows [list $name $value ok "$command, $source"]
    }
    return $rows
}

# Read the options
proc crossed::main {argv} {
    variable benches
    variable runs
    variable root
    set bench_names [dict keys $benches]
    set corner_names [concat {tt ss ff} [dict keys $bench::crossings]]
    set slots 7
    set order bench
    set collect 0
    set results [file join $root doc crossed_corners.csv]
    foreach argument $argv {
        if {[regexp {^--benches=(.+)$} $argument -> list]} {
            set bench_names [split $list ,]
        } elseif {[regexp {^--corners=(.+)$} $argument -> list]} {
            set corner_names [split $list ,]
        } elseif {[regexp {^--slots=([0-9]+)$} $argument -> slots]} {
        } elseif {[regexp {^--order=(bench|corner)$} $argument -> order]} {
        } elseif {$argument eq "--collect"} {
            set collect 1
        } elseif {$argument eq "--plan"} {
            set collect plan
        } elseif {[regexp {^--results=(.+)$} $argument -> results]} {
        } elseif {[regexp {^--runs=(.+)$} $argument -> runs]} {
            set runs [file normalize $runs]
        } else {
            bench::fail "unknown argument '$argument' (--benches=a,b --corners=c,d --slots=N --order=bench|corner\
                --results=FILE --runs=FOLDER --collect --plan)"
        }
    }
    foreach corner $corner_names {
        bench::corner_values $corner
    }
    if {$slots < 1} {
        bench::fail "--slots must be at least 1"
    }
    foreach name $bench_names {
        if {![dict exists $benches $name]} {
            bench::fail "unknown bench '$name' ([join [dict keys $benches] {, }])"
        }
    }
    set queue [plan $bench_names $corner_names $order]
    foreach job $queue {
        set need [dict get $benches [lindex $job 0] slots]
        if {$need > $slots} {
            bench::fail "[lindex $job 0] runs $need ngspice processes at once, more than --slots=$slots"
        }
    }

    # Gather the finished runs only, with --collect
    set rows [current [read_results $results]]
    if {$collect eq "1"} {
        foreach job $queue {
            set files [run_files {*}$job]
            if {[file exists [dict get $files status]]} {
                dict set rows $job [collect $files]
                bench::say "crossed_corners: collected [lindex $job 0] at [lindex $job 1]"
            } else {
                bench::say "crossed_corners: [lindex $job 0] at [lindex $job 1] has no finished run, earlier rows kept"
            }
        }
        write_results $results $rows
        return 0
    }

    # Print the plan and its cost, and stop there with --plan
    lassign [estimate $queue $rows] cpu earlier table prices
    if {$collect eq "plan"} {
        foreach job $queue price $prices {
            bench::print [format "run = %s %s %.0f %s" {*}$job $price [command {*}$job]]
        }
    }
    set source [tree_source]
    bench::say [format "crossed_corners: %d runs, estimated %.0f CPU s (at least %.1f h of wall time on %d processes; %d runs priced from\
        earlier results, %d from the bench table), up to %d ngspice processes, %s, results in %s" [llength $queue] $cpu \
        [expr {$cpu / 3600.0 / $slots}] $slots $earlier $table $slots $source $results]
    foreach skip [skipped $bench_names $corner_names] {
        bench::say "crossed_corners: [lindex $skip 0] is not run at [lindex $skip 1]: [lindex $skip 2]"
    }
    if {$collect eq "plan"} {
        return 0
    }
    bench::tools {tclsh ngspice python3}
    bench::pdk_root
    bench::wire WIRE_DELAY
    bench::wire WIRE_SAMPLER

    # Run the queue in order, each run as soon as the processes it needs are free
    set running {}
    set failed 0
    while {[llength $queue] || [dict size $running]} {
        set busy 0
        dict for {key files} $running {
            if {[live [dict get $files base]] >= [dict get $benches [lindex $key 0] slots]} {
                dict set running $key peaked 1
            }
            incr busy [held $key [dict get $running $key]]
        }
        while {[llength $queue]} {
            set job [lindex $queue 0]
            set need [dict get $benches [lindex $job 0] slots]
            if {$busy + $need > $slots} {
                break
            }
            bench::say "crossed_corners: start [lindex $job 0] at [lindex $job 1]"
            dict set running $job [start {*}$job $source]
            incr busy $need
            set queue [lrange $queue 1 end]
        }

        # Collect the runs that ended and rewrite the results file
        after 5000
        dict for {job files} $running {
            if {![file exists [dict get $files status]]} {
                continue
            }
            set found [collect $files]
            set rows [current [read_results $results]]
            dict set rows $job $found
            dict unset running $job
            set seconds [expr {[clock seconds] - [dict get $files start]}]
            if {[lindex $found 0 2] eq "failed"} {
                incr failed
                bench::say "crossed_corners: [lindex $job 0] at [lindex $job 1] FAILED after $seconds s: [lindex $found 0 3]"
            } else {
                bench::say "crossed_corners: [lindex $job 0] at [lindex $job 1] gave [llength $found] figures in $seconds s"
            }
            write_results $results $rows
        }
    }

    bench::say "crossed_corners: done, $failed failed runs, results in $results"
    return [expr {$failed ? 1 : 0}]
}

# Run only when started as a script, so that the tests can source the procedures
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    exit [crossed::main $argv]
}
