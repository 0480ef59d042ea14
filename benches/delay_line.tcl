#!/usr/bin/env tclsh
# Delay line testbench

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] delay_runs.tcl]

# Read arguments
set line ""
set corner tt
set full 0
set short 0
foreach argument $argv {
    switch -glob -- $argument {
        --full { set full 1 }
        --short { set short 1 }
        -* { bench::fail "unknown option $argument" }
        default {
            if {$line eq ""} { set line $argument } else { set corner $argument }
        }
    }
}
if {![dict exists $delay_runs::lines $line]} {
    bench::fail "usage: delay_line.tcl dqs_delay|dq_deskew ?corner? ?--full|--short?"
}
if {$full && $short} { bench::fail "--full and --short exclude each other" }
bench::tools {ngspice python3}
bench::pdk_root

set shape [dict get $delay_runs::lines $line]
set entries [dict get $shape entries]
set codes_total [dict get $shape codes]
set wire [bench::wire WIRE_DELAY]
set tag [expr {$wire == 1 ? "" : "_wire$wire"}]
set run [bench::setup delay_line/$line$tag[expr {$full ? "_full" : ($short ? "_short" : "")}] $corner]
set corner [dict get $run corner]
# Sign-off takes four seeds, because eight cost about 10,000 CPU s a corner for both lines. --full takes eight.
set seeds [expr {$full ? {1 2 3 4 5 6 7 8} : {1 2 3 4}}]
if {$short} { set seeds {} }
set jobs 7
set parallel $jobs

# Take fewer processes on a shared machine while designing
# The decks stay those of sign-off, which keeps its own count, so the override is refused there.
if {[info exists ::env(DELAY_JOBS)] && $::env(DELAY_JOBS) ne ""} {
    if {[info exists ::env(SIGNOFF_HEADER)]} { bench::fail "DELAY_JOBS is for development runs, not for sign-off" }
    if {![string is integer -strict $::env(DELAY_JOBS)] || $::env(DELAY_JOBS) < 1} {
        bench::fail "DELAY_JOBS must be a positive integer, got '$::env(DELAY_JOBS)'"
    }
    set parallel $::env(DELAY_JOBS)
}
bench::say "delay_line: $line at $corner, wire factor $wire, in [dict get $run dir]"

# Codes of each run
# Entries above the last one act as its largest code, so the default run takes each of them at
# fine 0 and fine 7 only. --full takes every code at every seed.
set nominal_codes {}
for {set code 0} {$code < $codes_total} {incr code} {
    set entry [expr {$code / 8}]
    set fine [expr {$code % 8}]
    if {$full || $entry <= $entries || $fine == 0 || $fine == 7} { lappend nominal_codes $code }
}
set middle [expr {$entries / 2}]
set seeded_codes {}
if {$full} {
    set seeded_codes $nominal_codes
} else {
    for {set code 0} {$code < $entries * 8} {incr code} {
        set entry [expr {$code / 8}]
        set fine [expr {$code % 8}]
        if {($fine == 7 && $entry < $entries - 1) || ($fine == 0 && $entry > 0) || $entry == $middle} {
            lappend seeded_codes $code
        }
    }
}

# Take a sample of the nominal codes in one deck for --short
# The first two entries and the next code, the middle entry with both its carries, the last entry
# with the carry into it and, where the line has them, the first and last saturated codes. The
# steps, carries and reversals are then those of the sampled codes only, and no seed is run.
if {$short} {
    set last [expr {min($codes_total, $entries * 8) - 1}]
    set nominal_codes {}
    for {set code 0} {$code <= 16} {incr code} { lappend nominal_codes $code }
    for {set code [expr {$middle * 8 - 1}]} {$code <= $middle * 8 + 8} {incr code} { lappend nominal_codes $code }
    for {set code [expr {$last - 8}]} {$code <= $last} {incr code} { lappend nominal_codes $code }
    if {$last + 1 < $codes_total} { lappend nominal_codes [expr {$last + 1}] [expr {$codes_total - 1}] }
    set nominal_codes [lsort -integer -unique $nominal_codes]
    set parallel [expr {min($parallel, 2)}]
    bench::say "delay_line: --short takes [llength $nominal_codes] codes at nominal in one run beside the first-edge run, and no mismatch seeds"
}

# Split the nominal sweep into decks of near-equal cost so that each batch of runs ends together
set decks {}
set chunks [expr {$full ? 3 * $jobs : ($short ? 1 : $jobs)}]
foreach codes [delay_runs::deck_codes $line $nominal_codes $chunks] {
    lappend decks [list nominal_[llength $decks] 0 $codes sweep]
}

# Split each seed into decks by entry range, each merging the idle stages above its highest entry
# --full takes four decks a seed, so a run that is stopped early leaves whole decks. The
# seeded decks run longest first, so the decks of one batch end near together.
if {[llength $seeds]} {
    set seed_decks [delay_runs::seeded_decks $line $seeded_codes [expr {$full ? 4 : 0}]]
    set costs {}
    foreach codes $seed_decks { lappend costs [delay_runs::seeded_cost $line $codes] }
    set order [lsort -real -decreasing -indices $costs]
    foreach part $order {
        foreach seed $seeds {
            set name seed$seed[expr {[llength $seed_decks] > 1 ? "_$part" : ""}]
            lappend decks [list $name $seed [lindex $seed_decks $part] sweep]
        }
    }
    set ranges [lmap codes $seed_decks {format %d-%d [expr {[lindex $codes 0] / 8}] [expr {[lindex $codes end] / 8}]}]
    bench::say "delay_line: each seed runs entries [join $ranges {, }] in [expr {[llength $ranges] > 1 ? "[llength $ranges] decks" : "one deck"}]"
}

# Add the first-edge runs at nominal, one a code, which end with the seeds' batch
# Each run then merges the stages above its own code's entry.
set first_codes [lsort -integer -decreasing [dict get $shape first_edge]]
foreach code $first_codes {
    lappend decks [list first_edge_$code 0 [list $code] first_edge]
}
bench::say "delay_line: [llength $nominal_codes] codes at nominal, [llength $seeded_codes] codes at each of [llength $seeds] seeds,\
    first edge after idle at codes [join $first_codes {, }], [llength $decks] runs"

# Write every deck, timed from the latency to the line's input
lassign [delay_runs::latency $run [file join [dict get $run dir] latency] $line] lead base
bench::say "delay_line: source to line input [format %.1f $lead] ps, code 0 [format %.1f $base] ps"
set starts {}
foreach deck $decks {
    lassign $deck name seed codes kind
    set dir [file join [dict get $run dir] $name]
    file mkdir $dir
    bench::spiceinit $dir
    set schedule [expr {$kind eq "first_edge" ? [delay_runs::first_edge_schedule $codes] : {}}]
    lassign [delay_runs::deck $run $dir $line $codes $seed $lead $base $schedule] start order
    dict set starts $name [list $start $order]
}

# Run the decks a few at a time and measure each batch as it ends
set nominal_tables {}
set seeded_tables [dict create]
set first_edge_dirs {}
for {set index 0} {$index < [llength $decks]} {incr index $parallel} {
    set batch [lrange $decks $index [expr {$index + $parallel - 1}]]
    set dirs {}
    set names {}
    foreach deck $batch {
        lappend dirs [file join [dict get $run dir] [lindex $deck 0]]
        lappend names [lindex $deck 0]
    }
    bench::say "delay_line: running [join $names {, }]"
    bench::ngspice_runs [lmap dir $dirs {list $dir line.sp}]
    bench::say "delay_line: finished [join $names {, }] at [format %.0f [bench::cpu_seconds]] CPU s"

    foreach deck $batch {
        lassign $deck name seed codes kind
        set dir [file join [dict get $run dir] $name]
        lassign [dict get $starts $name] start order
        if {$kind eq "first_edge"} {
            lappend first_edge_dirs $dir $start
            continue
        }
        delay_runs::measure $run $dir $order $start
        if {$seed == 0} { lappend nominal_tables [file join $dir line.table] } else { dict lappend seeded_tables $seed [file join $dir line.table] }
        bench::say "delay_line: measured $name, [llength $codes] codes end to end"
    }
}

# Figures
# The default run requires every code up to the first saturated entry. Codes above the last entry
# decode to its fine 7, so they are checked against that code and left out of the steps.
set required [expr {$full ? $codes_total : min($codes_total, ($entries + 1) * 8)}]
set completeness [expr {$short ? {} : [list --codes $required]}]
if {[catch {exec python3 [file join $delay_runs::root measure delay_table.py] figures --nominal {*}$nominal_tables \
        --seeded {*}[lmap seed [dict keys $seeded_tables] {join [dict get $seeded_tables $seed] ,}] {*}$completeness --last [expr {$entries * 8 - 1}] 2>@stderr} result]} {
    bench::fail "delay_table: $result"
}
bench::print $result
if {[llength $first_edge_dirs] != 2 * [llength $first_codes]} { bench::fail "the first-edge runs did not all end" }
bench::print [delay_runs::first_edge_measure $run $first_edge_dirs $first_codes]
bench::say "delay_line: measured the first pulse after idle at [llength $first_codes] codes"
bench::figure wire_factor $wire
bench::figure codes_nominal [llength $nominal_codes]
bench::figure codes_seeded [expr {[llength $seeded_codes] * [llength $seeds]}]
if {$short} {
    bench::say "delay_line: --short ran no mismatch seed, so its step, carries and reversals are those of the nominal line at the sampled codes"
    bench::figure seeds 0
}
bench::cost [bench::cpu_seconds]
