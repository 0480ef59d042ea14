#!/usr/bin/env tclsh
# DQ data path testbench

source [file join [file dirname [file normalize [info script]]] model.tcl]

set corner [expr {$argc > 0 ? [lindex $argv 0] : "tt"}]
set run [bench::setup data_path $corner]
set folder [file join [dict get $run dir] data_path]
file mkdir $folder
bench::spiceinit $folder
bench::say "data_path: corner [dict get $run corner], folder $folder"

# Measure the DQ levels, then the path at deskew code 0
bench::say "data_path: DQ levels and termination"
set levels [model::levels $run $folder]
bench::say "data_path: DQ from the DRAM driver to the sampler inputs"
set result [data_path_runs::edges $run $folder $levels]

# Print the figures
foreach edge [dict get $result edges] {
    lassign $edge pad rising delay
    bench::say [format "data_path: %s edge at %.1f ps, %.2f ps" [expr {$rising ? "rising" : "falling"}] $pad $delay]
}
foreach name {rise_delay_ps fall_delay_ps rise_fall_difference_ps spread_ps} {
    bench::figure $name [format %.4g [dict get $result $name]]
}
bench::cost [bench::cpu_seconds]
