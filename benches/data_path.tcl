#!/usr/bin/env tclsh
# DQ data path testbench

source [file join [file dirname [file normalize [info script]]] model.tcl]

# Read the corner and the seeds
# Seed 0 is the path without mismatch. Every other seed draws the 15 mV sigma on every device.
set corner tt
set seeds {0 1 2 3 4}
set code 0
foreach argument $argv {
    if {[regexp {^--seeds=(.*)$} $argument -> list]} {
        if {[catch {data_path_runs::seeds $list} seeds]} {
            bench::fail "data_path: $seeds"
        }
    } elseif {[regexp {^--code=([0-9]+)$} $argument -> code]} {
        scan $code %d code
        if {$code > 127} {
            bench::fail "data_path: deskew code $code is above 127"
        }
    } elseif {[string match -* $argument]} {
        bench::fail "unknown option '$argument' (--seeds=0,1,2,.. or --code=N)"
    } else {
        set corner $argument
    }
}
set run [bench::setup data_path $corner]
set base [file join [dict get $run dir] [expr {$code ? "data_path_code$code" : "data_path"}]]
file mkdir $base
bench::spiceinit $base
bench::say "data_path: corner [dict get $run corner], deskew code $code, seeds [join $seeds {, }], folder $base"

# Measure the DQ levels, then the path at each seed
bench::say "data_path: DQ levels and termination"
set levels [model::levels $run $base]
set differences {}
set spreads {}
foreach seed $seeds {
    set folder [expr {$seed ? [file join $base seed$seed] : $base}]
    bench::say "data_path: DQ from the DRAM driver to the sampler inputs, seed $seed"
    set result [data_path_runs::edges $run $folder $levels $seed $code]
    foreach edge [dict get $result edges] {
        lassign $edge pad rising delay
        bench::say [format "data_path: seed %d, %s edge at %.1f ps, %.2f ps" $seed \
            [expr {$rising ? "rising" : "falling"}] $pad $delay]
    }

    # Print the seed's figures, the old names for the path without mismatch
    set suffix [expr {$seed ? "_seed$seed" : ""}]
    foreach name {rise_delay fall_delay rise_fall_difference spread} {
        bench::figure ${name}${suffix}_ps [format %.4g [dict get $result ${name}_ps]]
    }
    lappend differences $seed [dict get $result rise_fall_difference_ps]
    lappend spreads $seed [dict get $result spread_ps]
}

# Print the extremes over the seeds
set difference [data_path_runs::extremes $differences]
set spread [data_path_runs::extremes $spreads]
bench::figure rise_fall_difference_min_ps [format %.4g [dict get $difference least]]
bench::figure rise_fall_difference_max_ps [format %.4g [dict get $difference greatest]]
bench::figure rise_fall_difference_worst_ps [format %.4g [dict get $difference worst]]
bench::figure spread_max_ps [format %.4g [dict get $spread greatest]]
bench::figure seeds [llength [lsearch -all -not -exact $seeds 0]]
bench::say "data_path: rise-fall difference [format %.3f [dict get $difference least]] ps (seed\
    [dict get $difference least_seed]) to [format %.3f [dict get $difference greatest]] ps (seed\
    [dict get $difference greatest_seed])"
bench::cost [bench::cpu_seconds]
