#!/usr/bin/env tclsh
# Logic bench

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval logic {
    variable root $bench::root
    variable sources {rtl/read_fifo.sv rtl/trainer.sv rtl/venra_logic.sv}
    variable benches {tb_train tb_reset}
    # cases that are also trained with the downward sweep, as glob patterns
    variable downward {spread mixed skew_* stress_*}
    # cases that are also run on the synthesised netlist, as glob patterns
    variable gate_level {mixed}
    # highest strobe code the trainer programs, 40 taps of 8 fine codes
    variable top_code 319
    variable case_keys {strobe_delay 512 deskew_delay 128 window 16 gate_tap 16 gate_window 2 expect_timeout 1}
    variable misses_file [file join $root tests cases logic misses.txt]
    # case the reset test trains on, with a reset pulsed in flight
    variable reset_case mixed
}

proc logic::matches {patterns name} {
    foreach pattern $patterns {
        if {[string match $pattern $name]} {
            return 1
        }
    }
    return 0
}

# Compile both testbenches into dir, from the RTL or from a netlist
proc logic::build {dir {netlist ""}} {
    variable root
    variable sources
    variable benches
    bench::tools {iverilog vvp}
    file mkdir $dir
    set suffix [expr {$netlist eq "" ? "" : "_gates"}]
    set design [expr {$netlist eq "" ? [lmap file $sources {file join $root $file}] : [list $netlist]}]
    foreach name $benches {
        set output [file join $dir $name$suffix.vvp]
        file delete -force $output
        set command [list iverilog -g2012 -Wall -Wno-timescale -I [file join $root tb] -o $output]
        if {$netlist ne ""} {
            lappend command -DGATE_LEVEL
        }
        lappend command [file join $root tb $name.sv] {*}$design
        bench::say "building $name$suffix"
        if {[catch {exec {*}$command 2>@1} message]} {
            bench::fail "iverilog failed on $name$suffix:\n$message"
        }
        if {![file exists $output]} {
            bench::fail "iverilog wrote no $output"
        }
    }
}

# Synthesise the RTL to Yosys gates and return the netlist
proc logic::synthesise {dir} {
    variable root
    variable sources
    bench::tools yosys
    set netlist [file join $dir venra_logic_synth.v]
    set log [file join $dir synth.log]
    file delete -force $netlist
    set files [join [lmap file $sources {file join $root $file}]]
    bench::say "synthesising venra_logic"
    if {[catch {exec yosys -q -l $log -p "read_slang $files; synth -top venra_logic -flatten; write_verilog -noattr $netlist" 2>@1} message]} {
        bench::fail "yosys failed (see $log):\n$message"
    }
    if {![file exists $netlist]} {
        bench::fail "yosys wrote no $netlist"
    }
    return $netlist
}

# Run one testbench and return {result reason clocks codes}; result is pass, fail or crash
# codes holds the trained strobe_code and deskew_code_0 to 7 that the testbench printed.
proc logic::run {vvp arguments} {
    set status [catch {exec vvp -n $vvp {*}$arguments 2>@1} output]
    set result crash
    set reason "no result line"
    set clocks ""
    set codes {}
    foreach line [split $output \n] {
        if {[regexp {^training_clocks = (\d+)$} $line -> value]} {
            set clocks $value
        }
        if {[regexp {^(strobe_code|deskew_code_[0-7]) = (\d+)$} $line -> name value]} {
            dict set codes $name $value
        }
        if {[regexp {^case = pass$} $line]} {
            set result pass
            set reason ""
        } elseif {[regexp {^case = fail \((.*)\)$} $line -> text]} {
            set result fail
            set reason $text
        } elseif {[regexp {^case = } $line]} {
            set result crash
            set reason "unparsed result '$line'"
        }
    }
    if {$status && $result ne "crash"} {
        set result crash
        set reason "vvp exited with an error: [string range $output end-300 end]"
    }
    return [list $result $reason $clocks $codes]
}

# Read a case file into a dict of integer lists keyed like the file
proc logic::read_case {path} {
    variable case_keys
    if {[catch {bench::read_file $path} text]} {
        error "cannot read case file $path"
    }
    set tokens {}
    foreach line [split $text \n] {
        if {![string match "#*" [string trimleft $line]]} {
            lappend tokens {*}[regexp -all -inline {\S+} $line]
        }
    }

    # Walk the keys in any order until end
    set found {}
    set position 0
    set ended 0
    while {$position < [llength $tokens]} {
        set key [lindex $tokens $position]
        incr position
        if {$key eq "end"} {
            set ended 1
            break
        }
        if {![dict exists $case_keys $key]} {
            error "$path: unknown key or stray value '$key'"
        }
        if {[dict exists $found $key]} {
            error "$path: key $key appears twice"
        }
        set values {}
        while {$position < [llength $tokens]} {
            set token [lindex $tokens $position]
            if {$token eq "end" || [dict exists $case_keys $token]} {
                break
            }
            if {![regexp {^[+-]?[0-9]{1,12}$} $token]} {
                error "$path: $key value [llength $values] ('$token') is not an integer"
            }
            # scan reads decimal where expr would take a leading 0 for octal
            lappend values [scan $token %d]
            incr position
        }
        if {[llength $values] != [dict get $case_keys $key]} {
            error "$path: $key has [llength $values] values, expected [dict get $case_keys $key]"
        }
        dict set found $key $values
    }

    # Check that nothing is missing and nothing follows end
    if {!$ended} {
        error "$path: no end line"
    }
    if {$position != [llength $tokens]} {
        error "$path: values after end"
    }
    foreach key [dict keys $case_keys] {
        if {![dict exists $found $key]} {
            error "$path: missing key $key"
        }
    }
    foreach key {strobe_delay deskew_delay gate_tap} {
        if {[lindex [dict get $found $key] 0] != 0} {
            error "$path: $key is not relative to its code 0"
        }
    }
    if {[dict get $found expect_timeout] ni {0 1}} {
        error "$path: expect_timeout is not 0 or 1"
    }
    return $found
}

# Return the fractional strobe code whose delay is delay_fs, from the nearest code among
# codes 0 to top_code and its neighbour on the side of delay_fs
proc logic::code_position {strobe delay_fs} {
    variable top_code
    set nearest 0
    for {set code 1} {$code <= $top_code} {incr code} {
        if {abs([lindex $strobe $code] - $delay_fs) < abs([lindex $strobe $nearest] - $delay_fs)} {
            set nearest $code
        }
    }
    set here [lindex $strobe $nearest]
    if {$delay_fs >= $here && $nearest < $top_code && [lindex $strobe $nearest+1] > $here} {
        return [expr {$nearest + double($delay_fs - $here) / ([lindex $strobe $nearest+1] - $here)}]
    }
    if {$delay_fs < $here && $nearest > 0 && $here > [lindex $strobe $nearest-1]} {
        return [expr {$nearest - double($here - $delay_fs) / ($here - [lindex $strobe $nearest-1])}]
    }
    return [expr {double($nearest)}]
}

# Judge the trained strobe against the middle of the common window, in time and in codes
# tables holds strobe_delay, deskew_delay and window as read_case gives them, and codes holds
# strobe_code and deskew_code_0 to 7. The common window of the deskewed bits is taken over
# the delays the strobe reaches at codes 0 to top_code. The error is given in fs, in mean
# strobe steps over those codes (time_steps) and in codes from the middle's position
# interpolated in the strobe table (error_codes). Returns a dict of error_fs, step_fs,
# time_steps, error_codes, error_steps (the larger of the two, signed), low_fs, high_fs and
# miss, which is 1 when either error is over one step.
proc logic::centre {tables codes} {
    variable top_code
    foreach key {strobe_delay deskew_delay window} {
        if {![dict exists $tables $key]} {
            error "no $key table"
        }
    }
    set strobe [dict get $tables strobe_delay]
    set deskew [dict get $tables deskew_delay]
    set window [dict get $tables window]
    if {[llength $strobe] <= $top_code || [llength $window] != 16} {
        error "strobe table of [llength $strobe] codes or [llength $window] window edges"
    }
    foreach name {strobe_code deskew_code_0 deskew_code_1 deskew_code_2 deskew_code_3 deskew_code_4 \
            deskew_code_5 deskew_code_6 deskew_code_7} {
        if {![dict exists $codes $name] || ![regexp {^[0-9]+$} [dict get $codes $name]]} {
            error "the trainer gave no $name"
        }
    }
    set code [scan [dict get $codes strobe_code] %d]
    if {$code >= [llength $strobe]} {
        error "strobe code $code is outside the table"
    }
    set span [expr {[lindex $strobe $top_code] - [lindex $strobe 0]}]
    if {$span <= 0} {
        error "the strobe table does not rise from code 0 to $top_code"
    }
    for {set index 1} {$index <= $top_code} {incr index} {
        if {[lindex $strobe $index] < [lindex $strobe $index-1]} {
            error "the strobe table falls at code $index"
        }
    }

    # Narrow the reachable delays to every deskewed bit's window
    set reach [lrange $strobe 0 $top_code]
    set low [tcl::mathfunc::min {*}$reach]
    set high [tcl::mathfunc::max {*}$reach]
    for {set bit 0} {$bit < 8} {incr bit} {
        set deskew_code [scan [dict get $codes deskew_code_$bit] %d]
        if {$deskew_code >= [llength $deskew]} {
            error "deskew code $deskew_code of bit $bit is outside the table"
        }
        set shift [lindex $deskew $deskew_code]
        set low [expr {max($low, [lindex $window [expr {2 * $bit}]] + $shift)}]
        set high [expr {min($high, [lindex $window [expr {2 * $bit + 1}]] + $shift)}]
    }
    if {$low > $high} {
        error "the trained deskew codes leave no common window the strobe can reach"
    }

    # Compare in integers: twice the error against twice the mean step
    set twice [expr {2 * [lindex $strobe $code] - $low - $high}]
    set time_steps [expr {$twice * $top_code / (2.0 * $span)}]
    set error_codes [expr {$code - [code_position $strobe [expr {($low + $high) / 2.0}]]}]
    set error_steps [expr {abs($error_codes) > abs($time_steps) ? $error_codes : $time_steps}]
    return [dict create error_fs [expr {$twice / 2.0}] step_fs [expr {double($span) / $top_code}] \
        time_steps $time_steps error_codes $error_codes error_steps $error_steps low_fs $low high_fs $high \
        miss [expr {abs($twice) * $top_code > 2 * $span || abs($error_codes) > 1}]]
}

# Describe a judged centre: the larger error first, then each measure
proc logic::describe_centre {centre} {
    return "centre [format %+.3f [dict get $centre error_steps]] steps\
        ([format %+.3f [dict get $centre time_steps]] in time, [format %+.3f [expr {[dict get $centre error_fs] / 1000.0}]] ps\
        of a [format %.3f [expr {[dict get $centre step_fs] / 1000.0}]] ps mean step,\
        [format %+.3f [dict get $centre error_codes]] in codes)"
}

# Read the listed centre misses into a dict of run name and listed error in steps
# A row is the run's name, then its signed centre error in steps as the bench prints it.
proc logic::read_misses {path} {
    if {[catch {bench::read_file $path} text]} {
        error "cannot read the list of centre misses $path"
    }
    set misses {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match "#*" [lindex $words 0]]} {
            continue
        }
        set steps [lindex $words end]
        set name [join [lrange $words 0 end-1]]
        if {$name eq "" || ![string is double -strict $steps]} {
            error "$path:$number: expected a run name and its centre error in steps"
        }
        if {abs($steps) <= 1} {
            error "$path:$number: $name is listed at $steps steps, which is no miss"
        }
        if {[dict exists $misses $name]} {
            error "$path:$number: $name is listed twice"
        }
        dict set misses $name $steps
    }
    return $misses
}

# Judge one run's centre and return {result reason}
# A miss over one step fails unless it is listed, and a listed run must miss by its listed figure.
proc logic::judge_centre {name result reason centre misses} {
    set steps [format %+.3f [dict get $centre error_steps]]
    set text [describe_centre $centre]
    set listed [dict exists $misses $name]
    if {[dict get $centre miss]} {
        if {!$listed} {
            return [list fail [string trimleft "$reason; $text from the window middle, over one step" "; "]]
        }
        set expected [format %+.3f [dict get $misses $name]]
        if {$expected ne $steps} {
            return [list fail [string trimleft "$reason; $text, listed as a miss at $expected steps" "; "]]
        }
        if {$result eq "pass"} {
            return [list miss "$text, listed"]
        }
        return [list $result $reason]
    }
    if {$listed} {
        return [list fail [string trimleft "$reason; $text, within one step but listed as a miss" "; "]]
    }
    return [list $result $reason]
}

# Count failures, crashes and listed misses over {name result reason clocks centre} rows and find
# the longest training and the largest centre errors
proc logic::summarise {rows} {
    set summary [dict create failures 0 crashes 0 listed_misses 0 cases 0 worst_clocks 0 worst_name "" \
        centred 0 worst_steps 0 worst_steps_name "" worst_ps 0 worst_ps_name "" worst_codes 0 worst_codes_name ""]
    foreach row $rows {
        lassign $row name result reason clocks centre
        dict incr summary cases
        if {$result ni {pass fail crash miss}} {
            error "unknown result '$result' of $name"
        }
        if {$result in {fail crash}} {
            dict incr summary failures
        }
        if {$result eq "crash"} {
            dict incr summary crashes
        }
        if {$result eq "miss"} {
            dict incr summary listed_misses
        }
        if {$clocks ne "" && $clocks > [dict get $summary worst_clocks]} {
            dict set summary worst_clocks $clocks
            dict set summary worst_name $name
        }
        if {$centre eq ""} {
            continue
        }
        dict incr summary centred
        set first [expr {[dict get $summary centred] == 1}]
        set steps [expr {abs([dict get $centre error_steps])}]
        set ps [expr {abs([dict get $centre error_fs]) / 1000.0}]
        set codes [expr {abs([dict get $centre error_codes])}]
        if {$first || $steps > [dict get $summary worst_steps]} {
            dict set summary worst_steps $steps
            dict set summary worst_steps_name $name
        }
        if {$first || $codes > [dict get $summary worst_codes]} {
            dict set summary worst_codes $codes
            dict set summary worst_codes_name $name
        }
        if {$first || $ps > [dict get $summary worst_ps]} {
            dict set summary worst_ps $ps
            dict set summary worst_ps_name $name
        }
    }
    return $summary
}

proc logic::main {arguments} {
    variable root
    variable downward
    variable gate_level
    variable misses_file
    variable reset_case

    if {[llength $arguments] > 1 || ([llength $arguments] == 1 && $arguments ne "--build")} {
        bench::fail "usage: tclsh benches/logic.tcl \[--build\]"
    }

    # Build where other benches expect the testbenches, or in the sign-off folder
    if {$arguments eq "--build"} {
        build [file join $root build logic]
        return
    }
    set started [bench::cpu_seconds]
    set dir [file join $root build logic]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
    }
    if {[catch {read_misses $misses_file} misses]} {
        bench::fail $misses
    }
    build $dir
    build $dir [synthesise $dir]

    # List every run: each case upward, some downward and on gates, then the reset test
    set files [lsort [glob -nocomplain -directory [file join $root tests cases logic] *.case]]
    if {![llength $files]} {
        bench::fail "no case files in tests/cases/logic"
    }
    set train [file join $dir tb_train.vvp]
    set runs {}
    foreach file $files {
        set name [file rootname [file tail $file]]
        lappend runs [list $name $train [list +case=$file] $file]
        if {[matches $downward $name]} {
            lappend runs [list "$name down" $train [list +case=$file +down] $file]
        }
        if {[matches $gate_level $name]} {
            lappend runs [list "$name gates" [file join $dir tb_train_gates.vvp] [list +case=$file +down] $file]
        }
    }
    set names [lmap run $runs {lindex $run 0}]
    foreach pattern [concat $downward $gate_level] {
        if {![llength [lsearch -all -glob $names "$pattern *"]]} {
            bench::fail "no case file matches $pattern"
        }
    }
    foreach name [dict keys $misses] {
        if {$name ni $names} {
            bench::fail "[file tail $misses_file] lists '$name', which is no run of this bench"
        }
    }
    set reset_file [file join $root tests cases logic $reset_case.case]
    if {![file exists $reset_file]} {
        bench::fail "reset case $reset_case has no case file"
    }
    lappend runs [list reset [file join $dir tb_reset.vvp] [list +case=$reset_file] ""]
    lappend runs [list "reset gates" [file join $dir tb_reset_gates.vvp] [list +case=$reset_file] ""]

    # Run them all and judge each trained centre in time and in codes
    set rows {}
    set tables {}
    foreach item $runs {
        lassign $item name vvp arguments file
        lassign [run $vvp $arguments] result reason clocks codes
        set centre ""
        if {$result eq "pass" && $file ne ""} {
            if {![dict exists $tables $file]} {
                if {[catch {read_case $file} values]} {
                    set values [list error $values]
                }
                dict set tables $file $values
            }
            set values [dict get $tables $file]
            if {[dict exists $values error]} {
                set result fail
                set reason "centre not judged: [dict get $values error]"
            } elseif {[dict get $values expect_timeout] == 0} {
                if {[catch {centre $values $codes} centre]} {
                    set result fail
                    set reason "centre not judged: $centre"
                    set centre ""
                }
            }
        }
        if {$centre ne ""} {
            lassign [judge_centre $name $result $reason $centre $misses] result reason
        }

        set note [expr {$clocks ne "" ? " ($clocks clocks)" : ""}]
        if {$result eq "pass" && $centre ne ""} {
            bench::say "case $name: pass$note, [describe_centre $centre]"
        } elseif {$result eq "pass"} {
            bench::say "case $name: pass$note"
        } elseif {$result eq "miss"} {
            bench::say "case $name: listed miss$note: $reason"
        } else {
            bench::say "case $name: $result$note: $reason"
        }
        lappend rows [list $name $result $reason $clocks $centre]
    }

    # Give no centre figure when no run trained, and fail then unless failures already say why
    set summary [summarise $rows]
    if {![dict get $summary centred] && ![dict get $summary failures]} {
        bench::fail "no run gave a trained centre to judge"
    }
    bench::say "longest training: [dict get $summary worst_name]"
    bench::figure training_clocks_max [dict get $summary worst_clocks]
    if {[dict get $summary centred]} {
        bench::say "largest centre error in steps: [dict get $summary worst_steps_name],\
            in ps: [dict get $summary worst_ps_name], in codes: [dict get $summary worst_codes_name]"
        bench::figure centre_error_steps [format %.3f [dict get $summary worst_steps]]
        bench::figure centre_error_codes [format %.3f [dict get $summary worst_codes]]
        bench::figure centre_error_ps [format %.3f [dict get $summary worst_ps]]
    }
    bench::figure failures [dict get $summary failures]
    bench::figure listed_misses [dict get $summary listed_misses]
    bench::figure cases [dict get $summary cases]
    bench::cost [expr {[bench::cpu_seconds] - $started}]
    if {[dict get $summary crashes]} {
        bench::fail "[dict get $summary crashes] run(s) crashed or printed no result"
    }
}

# Run only when called as a script, so a test can source the procs
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    logic::main $argv
}
