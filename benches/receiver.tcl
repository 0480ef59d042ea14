#!/usr/bin/env tclsh
# Receiver testbench

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] receiver_runs.tcl]

set corner [expr {$argc > 0 ? [lindex $argv 0] : "tt"}]
set run [bench::setup receiver $corner]
bench::say "receiver: corner [dict get $run corner], folder [dict get $run dir]"

# Run the blocks at eight seeds
set figures [receiver_runs::figures $run {1 2 3 4 5 6 7 8}]

# Move vdd_dq and vdd_dqs apart by 35 and 70 mV either way
set supply [receiver_runs::supply_difference $run {-70 -35 35 70}]

# Wake both receivers from power-down from a whole preamble ahead of the first DQS edge down to an eighth of one
set wake [receiver_runs::wake $run {250 187.5 125 62.5 31.25}]

# Print the figures
dict for {name value} [dict merge $figures $supply $wake] {
    bench::figure $name [format %.4g $value]
}
bench::cost [bench::cpu_seconds]
