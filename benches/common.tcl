# Bench helpers shared by the Venra benches

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable started_ms [clock milliseconds]

    # Corners of the specification, for runs outside sign-off
    variable corners {
        tt {process TT vdd 0.70  temp 25  rscale 1.0 cscale 1.0 vddq 0.50}
        ss {process SS vdd 0.665 temp 105 rscale 1.2 cscale 1.2 vddq 0.475}
        ff {process FF vdd 0.735 temp 0   rscale 0.8 cscale 0.8 vddq 0.525}
    }

    # Crossed corners inside the specification's ranges, for make crossed-corners only
    variable crossings {
        ss_cold         {process SS vdd 0.665 temp 0   rscale 1.2 cscale 1.2 vddq 0.475}
        ff_hot_low      {process FF vdd 0.665 temp 105 rscale 0.8 cscale 0.8 vddq 0.475}
        ss_passive_low  {process SS vdd 0.665 temp 105 rscale 0.8 cscale 0.8 vddq 0.475}
        ff_passive_high {process FF vdd 0.735 temp 0   rscale 1.2 cscale 1.2 vddq 0.525}
        vddq_high       {process TT vdd 0.665 temp 25  rscale 1.0 cscale 1.0 vddq 0.525}
        vddq_low        {process TT vdd 0.735 temp 25  rscale 1.0 cscale 1.0 vddq 0.475}
    }
}

proc bench::say {text} {
    puts stderr $text
    flush stderr
}

proc bench::figure {name value} {
    puts "$name = $value"
    flush stdout
}

# Print a measurement's own lines, figures among them
proc bench::print {text} {
    puts $text
    flush stdout
}

proc bench::fail {text} {
    puts stderr "error: $text"
    exit 1
}

# Set up the run: corner values, run folder, header and cell netlist
proc bench::setup {name corner} {
    variable root
    if {[info exists ::env(SIGNOFF_HEADER)]} {
        set corner $::env(SIGNOFF_CORNER)
        set values [dict create vdd $::env(SIGNOFF_VDD) temp $::env(SIGNOFF_TEMP) \
            rscale $::env(SIGNOFF_RSCALE) cscale $::env(SIGNOFF_CSCALE) vddq $::env(SIGNOFF_VDDQ)]
        set dir $::env(SIGNOFF_DIR)
        set header $::env(SIGNOFF_HEADER)
        set netlist $::env(SIGNOFF_NETLIST)
    } else {
        set values [corner_values $corner]
        set dir [file join $root build $name $corner]
        lassign [corner_files $dir $corner $values] header netlist
    }
    spiceinit $dir
    return [dict create corner $corner dir $dir header $header netlist $netlist values $values]
}

# Look up a corner of the specification or a crossed corner
proc bench::corner_values {corner} {
    variable corners
    variable crossings
    set known [dict merge $corners $crossings]
    if {![dict exists $known $corner]} {
        fail "unknown corner '$corner' ([join [dict keys $known] {, }])"
    }
    return [dict get $known $corner]
}

# Return the kit's folder
proc bench::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)
}

# Fail unless every tool named is on the path
proc bench::tools {names} {
    foreach tool $names {
        if {[auto_execok $tool] eq ""} {
            fail "missing tool: $tool"
        }
    }
}

# Write the header and cell netlist of a corner, as sign-off gives them
proc bench::corner_files {dir corner values} {
    variable root
    file mkdir $dir
    set header [file join $dir header.spice]
    set handle [open $header w]
    puts $handle "* $corner"
    puts $handle ".include [pdk_root]/asap7/models/ngspice/7nm_[dict get $values process].pm"
    puts $handle ".temp [dict get $values temp]"
    foreach key {vdd rscale cscale vddq} {
        puts $handle ".param $key=[dict get $values $key]"
    }
    close $handle
    set cells [lsort [glob -nocomplain -directory [file join $root build cells] *.spice]]
    if {![llength $cells]} {
        fail "no cell netlists in build/cells (run make cells)"
    }
    set netlist [file join $dir cells.spice]
    set handle [open $netlist w]
    foreach cell $cells {
        puts $handle ".include $cell"
    }
    close $handle
    return [list $header $netlist]
}

# Write the ngspice start-up file of a run folder
proc bench::spiceinit {dir} {
    file mkdir $dir
    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set ng_nomodcheck"
    puts $handle "set norefvalue"
    puts $handle "osdi [pdk_root]/asap7/models/osdi/bsimcmg.osdi"
    close $handle
    return $dir
}

# Return the header without its seed and mismatch settings
# ngspice keeps the first seed option it reads, so a seed left in the header would make every seed
# of a bench alike. A mismatch parameter there is dropped for the same reason.
proc bench::header_text {header} {
    set kept {}
    foreach line [split [read_file $header] \n] {
        if {[regexp -nocase {^\s*\.options?\s} $line]} {
            regsub -all -nocase {\mseed\s*=\s*\S+} $line "" line
            if {[regexp -nocase {^\s*\.options?\s*$} $line]} {
                continue
            }
        }
        if {[regexp -nocase {^\s*\.param\s+mismatch\s*=} $line]} {
            continue
        }
        lappend kept $line
    }
    return [join $kept \n]
}

# Write the header without its seed into the run folder and return its path
# Runs of one bench can write it side by side, so each writes its own copy and renames it.
proc bench::seedless_header {run} {
    set path [file join [dict get $run dir] header_noseed.spice]
    set handle [open $path.[pid] w]
    puts $handle [header_text [dict get $run header]]
    close $handle
    file rename -force $path.[pid] $path
    return $path
}

# Return the path of a testbench deck in spice/testbench
proc bench::testbench {name} {
    variable root
    return [file join $root spice testbench $name.sp]
}

# Read a wire factor from the environment
# Sign-off sets WIRE_DELAY and WIRE_SAMPLER from its configuration and the Makefile from its own
# defaults, so a bench run without them fails instead of guessing.
proc bench::wire {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set (the wire factor of the delay-line or sampler cells)"
    }
    set value $::env($name)
    if {![string is double -strict $value] || $value <= 0} {
        fail "$name must be a positive number, got '$value'"
    }
    return $value
}

# Return the ASAP7 process (SS, TT or FF) that a header loads
proc bench::process {header} {
    if {![regexp {7nm_(SS|TT|FF)\.pm} [read_file $header] -> process]} {
        fail "no ASAP7 process in $header"
    }
    return $process
}

# Maximum time step of a run in ps
# ngspice holds the step at its maximum through every edge. The fast models' edges take about
# 4 ps, so at 2 ps their delays carry about 0.3 ps rms of error and two ff lane reads stopped
# with "timestep too small"; the other corners keep 2 ps for CPU.
proc bench::max_step_ps {header} {
    if {[process $header] eq "FF"} {
        return 1
    }
    return 2
}

# Run one ngspice deck in its folder and fail on any sign of a bad run
# analyses is "any" (at least one must finish), 0 (none needed) or the exact count. With stepping
# set, a singular matrix is allowed while gmin or source stepping seeks an operating point.
proc bench::ngspice {dir deck {analyses any} {stepping 0}} {
    set log [file rootname $deck].log
    set status [catch {exec sh -c "cd '$dir' && ngspice -b '$deck' > '$log' 2>&1"} message]
    if {$status} {
        fail "ngspice failed on $deck: see [file join $dir $log]"
    }
    set text [read_file [file join $dir $log]]
    check_log [file join $dir $log] $text $analyses $stepping
    return $text
}

# Run decks side by side, slots at a time (all at once for 0), and check every log
# runs holds a folder and a deck for each run. Returns 1 when an ngspice process exited with an error.
proc bench::ngspice_runs {runs {slots 0} {analyses any}} {
    if {$slots < 1} {
        set slots [llength $runs]
    }
    set failed 0
    for {set first 0} {$first < [llength $runs]} {incr first $slots} {
        set batch [lrange $runs $first [expr {$first + $slots - 1}]]
        set script {}
        foreach run $batch {
            lassign $run dir deck
            append script "(cd '$dir' && ngspice -b '$deck' > '[file rootname $deck].log' 2>&1) & pids=\"\$pids \$!\"\n"
        }
        append script {for pid in $pids; do wait $pid || status=1; done; exit ${status:-0}}
        if {[catch {exec sh -c $script}]} {
            set failed 1
        }
        foreach run $batch {
            lassign $run dir deck
            set log [file join $dir [file rootname $deck].log]
            if {![file exists $log]} {
                fail "ngspice left no log for $deck in $dir"
            }
            check_log $log [read_file $log] $analyses
        }
    }
    return $failed
}

proc bench::check_log {path text {analyses any} {stepping 0}} {
    set patterns {{[Aa]bort} {[Ee]rror[: ]} {[Tt]imestep too small} {simulation interrupted}}
    if {!$stepping} {
        lappend patterns {singular matrix}
    }
    foreach pattern $patterns {
        if {[regexp -line -- $pattern $text line]} {
            fail "ngspice: '[string trim $line]' (see $path)"
        }
    }

    # Check that each singular matrix lies inside the steps or just ahead of them
    if {$stepping} {
        set lines [lsearch -all -inline -not -regexp [split $text "\n"] {^\s*$}]
        set inside 0
        foreach line $lines index [lsearch -all -regexp $lines .*] {
            if {[regexp {Starting .*stepping} $line]} {
                set inside 1
            } elseif {[regexp {stepping (completed|failed)} $line]} {
                set inside 0
            } elseif {[regexp {singular matrix} $line] && !$inside} {
                set next [lsearch -start $index -not -inline -regexp $lines {singular matrix}]
                if {![regexp {Starting .*stepping} $next]} {
                    fail "ngspice: '[string trim $line]' outside an operating point (see $path)"
                }
            }
        }
    }

    set finished [regexp -all {No\. of Data Rows} $text]
    if {$analyses eq "any"} {
        if {!$finished} {
            fail "ngspice finished no analysis (see $path)"
        }
    } elseif {$analyses > 0 && $finished != $analyses} {
        fail "ngspice finished $finished of $analyses analyses (see $path)"
    }
}

proc bench::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc bench::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# CPU seconds of this process and its children so far
proc bench::cpu_seconds {} {
    set fields [split [string trim [read_file /proc/[pid]/stat]]]
    set ticks [expr {[lindex $fields 13] + [lindex $fields 14] + [lindex $fields 15] + [lindex $fields 16]}]
    return [expr {$ticks / 100.0}]
}

# Print the cost of the bench: CPU seconds given, wall seconds since the bench started
proc bench::cost {cpu} {
    variable started_ms
    figure cpu_s [format %.1f $cpu]
    figure wall_s [format %.1f [expr {([clock milliseconds] - $started_ms) / 1000.0}]]
}
