#!/usr/bin/env tclsh
# Entry decoder testbench

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] delay_runs.tcl]

namespace eval entry_decoder {
    variable cells {code_limit entry_predecode entry_select entry_driver fine_select}

    # Slot of a code in ps, by process, line and the kind of bit that changed into it
    # The codes run in Gray order, so one bit changes a slot. A slot's second reading comes at
    # least a tenth after every select has settled within a tenth of the supply, as measured at
    # wire factor 2: strobe line fine 41, 30 and 23 ps and entry 121, 92 and 73 ps at ss, tt and
    # ff, deskew line fine 16, 14 and 12 ps and entry 66, 52 and 44 ps. The strobe line's fine
    # selects pass through code_limit.
    variable slots {
        SS {dqs_delay {fine 50 entry 140} dq_deskew {fine 25 entry 80}}
        TT {dqs_delay {fine 40 entry 110} dq_deskew {fine 25 entry 65}}
        FF {dqs_delay {fine 35 entry 90} dq_deskew {fine 20 entry 55}}
    }

    # Power-up time and code edges in ps, and the time before a slot's end of its second reading
    # The time step is the corner's own, as in the delay-line runs. Steps of 5 ps stopped some
    # runs with "timestep too small" at a code node.
    variable timing {start 150 edge 5 settle 5}
}

# Write the deck of one line's decoding cells, wired as the line wires them, and its slot list
proc entry_decoder::deck {run dir line} {
    variable cells
    variable timing
    variable slots
    set vdd [dict get $run values vdd]
    set shape [dict get $delay_runs::lines $line]
    set entries [dict get $shape entries]
    set slot [dict get $slots [bench::process [dict get $run header]] $line]

    # Take the decoding instances from the line's netlist
    set pins {}
    set instances {}
    foreach text [split [bench::read_file [file join $delay_runs::root spice $line.sp]] "\n"] {
        set words [regexp -all -inline {\S+} $text]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $line} {
            set pins [lsearch -all -inline -regexp [lrange $words 2 end] {^code\d+$}]
        } elseif {[string match -nocase x* [lindex $words 0]] && [lindex $words end] in $cells} {
            lappend instances [join $words]
        }
    }
    if {[llength $pins] != [dict get $shape bits]} {
        bench::fail "$line.sp: [llength $pins] code pins, expected [dict get $shape bits]"
    }
    set selects [lsearch -all -regexp $instances {entry_select$}]
    if {[llength $selects] != $entries} { bench::fail "$line.sp: [llength $selects] entry selects, expected $entries" }

    # Codes in Gray order, a longer slot after a change of an entry bit
    set codes {}
    set ends {}
    set changes {}
    set time [dict get $timing start]
    set total [dict get $shape codes]
    for {set index 0} {$index < $total} {incr index} {
        set code [expr {$index ^ ($index >> 1)}]
        set changed [expr {$index == 0 ? $code : $code ^ [lindex $codes end]}]
        if {$index > 0} { lappend changes $time }
        set time [expr {$time + ($changed < 8 && $index > 0 ? [dict get $slot fine] : [dict get $slot entry])}]
        lappend codes $code
        lappend ends $time
    }
    set stop $time

    # Write the decoding cells as a subcircuit, then the supply, fine and code drivers
    bench::write_file [file join $dir ${line}_decoder.sp] \
        ".subckt ${line}_decoder [join $pins] fine_a fine_b vdd vss\n[join $instances \n]\n.ends\n"
    set sources "vsupply vdd 0 $vdd\n"
    append sources "vfine_a fine_source_a 0 $vdd\nrfine_a fine_source_a fine_a 1k\nvfine_b fine_source_b 0 0\nrfine_b fine_source_b fine_b 1k\n"
    set edge [dict get $timing edge]
    for {set bit 0} {$bit < [llength $pins]} {incr bit} {
        set level [expr {([lindex $codes 0] >> $bit) & 1}]
        set events [list 0 [expr {$level * $vdd}]]
        foreach code [lrange $codes 1 end] at $changes {
            set new [expr {($code >> $bit) & 1}]
            if {$new != $level} {
                lappend events $at [expr {$level * $vdd}] [expr {$at + $edge}] [expr {$new * $vdd}]
                set level $new
            }
        }
        append sources "vcode$bit code_source$bit 0 [delay_runs::pwl $events]\nrcode$bit code_source$bit code$bit 1k\n"
    }
    bench::write_file [file join $dir decoder_sources.sp] $sources

    set handle [open [file join $dir decoder.sp] w]
    puts $handle "* $line entry decoder testbench"
    puts $handle ".include [dict get $run header]"
    puts $handle ".param mismatch=0 wire_delay=[bench::wire WIRE_DELAY] wire_sampler=[bench::wire WIRE_SAMPLER]"
    puts $handle ".include [dict get $run netlist]"
    puts $handle ".include [bench::testbench entry_decoder_$line]"

    set names {}
    for {set entry 0} {$entry < $entries} {incr entry} { lappend names select$entry select${entry}_b }
    for {set bit 0} {$bit < 3} {incr bit} { lappend names fine_select$bit fine_select${bit}_b }
    lappend names entry_t entry_c
    puts $handle ".option abstol=1e-10 klu"
    puts $handle ".control"
    puts $handle "set wr_singlescale"
    puts $handle "tran 1p [format %.0fp $stop] 0 [bench::max_step_ps [dict get $run header]]p uic"
    puts $handle "wrdata decoder.wave [join [lmap name $names { string cat "v(xdecoder." $name ")" }]]"
    puts $handle "rusage"
    puts $handle ".endc\n.end"
    close $handle

    set handle [open [file join $dir slots] w]
    foreach code $codes end $ends { puts $handle "$code [format %.4e [expr {$end * 1e-12}]]" }
    close $handle
    return $names
}

set corner [expr {$argc > 0 ? [lindex $argv 0] : "tt"}]
bench::tools {ngspice python3}
set run [bench::setup entry_decoder $corner]
bench::say "entry_decoder: corner [dict get $run corner], folder [dict get $run dir]"

# Write both lines' decks and run them together
set dirs {}
set names [dict create]
foreach line {dqs_delay dq_deskew} {
    set dir [file join [dict get $run dir] $line]
    file mkdir $dir
    bench::spiceinit $dir
    dict set names $line [entry_decoder::deck $run $dir $line]
    lappend dirs $dir
}
bench::say "entry_decoder: running [join [dict keys $names] {, }]"
bench::ngspice_runs [lmap dir $dirs {list $dir decoder.sp}]

# Read every code's selects
set total 0
foreach line [dict keys $names] dir $dirs {
    set shape [dict get $delay_runs::lines $line]
    if {[catch {exec python3 [file join $delay_runs::root measure entry_decoder.py] \
            [file join $dir decoder.wave] [file join $dir slots] --names [join [dict get $names $line] ,] \
            --entries [dict get $shape entries] --codes [dict get $shape codes] --vdd [dict get $run values vdd] \
            --settle [dict get $entry_decoder::timing settle] --prefix $line 2>@stderr} result]} {
        bench::fail "entry_decoder on $line: $result"
    }
    bench::print $result
    if {![regexp -line "^${line}_wrong_codes = (\\d+)$" $result -> wrong]} { bench::fail "no count of wrong codes for $line" }
    incr total $wrong
    bench::say "entry_decoder: $line read at [dict get $shape codes] codes"
}
bench::figure wrong_codes $total
bench::cost [bench::cpu_seconds]
