#!/usr/bin/env tclsh
# Delay line testbench

set root [file dirname [file dirname [file normalize [info script]]]]

proc say {text} {
    puts stderr "delay_line: $text"
    flush stderr
}

set children {}

proc fail {text} {
    global children
    say "error: $text"
    foreach child $children {
        if {![catch {open $child} handle]} {
            catch {exec kill [string trim [read $handle]]}
            close $handle
        }
    }
    exit 1
}

# Read arguments
set line ""
set corner tt
set full 0
foreach argument $argv {
    switch -glob -- $argument {
        --full { set full 1 }
        -* { fail "unknown option $argument" }
        default {
            if {$line eq ""} { set line $argument } else { set corner $argument }
        }
    }
}

array set lines {
    dqs_delay {taps 40 bits 9 load 4 outputs {out}}
    dq_deskew {taps 16 bits 7 load 2 outputs {out out_b}}
}
if {![info exists lines($line)]} {
    fail "usage: delay_line.tcl dqs_delay|dq_deskew ?corner? ?--full?"
}
array set setup $lines($line)
set fine_count 8
set codes_total [expr {$setup(taps) * $fine_count}]
set seeds {1 2 3 4 5 6 7 8}
set cells {delay_stage fine_load tap_mux tap_select tap_buffer delay_input delay_buffer}

set wire 1
if {[info exists env(WIRE_DELAY)] && $env(WIRE_DELAY) ne ""} { set wire $env(WIRE_DELAY) }
if {![string is double -strict $wire] || $wire <= 0} { fail "WIRE_DELAY must be a positive number" }

# Corner header and cells
if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
array set corners {
    tt {TT 0.70 25 1.0 1.0 0.50}
    ss {SS 0.665 105 1.2 1.2 0.475}
    ff {FF 0.735 0 0.8 0.8 0.525}
}
if {[info exists env(SIGNOFF_HEADER)] && $env(SIGNOFF_HEADER) ne ""} {
    foreach name {SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists env($name)]} { fail "$name is not set" }
    }
    set corner $env(SIGNOFF_CORNER)
    set vdd $env(SIGNOFF_VDD)
    set work $env(SIGNOFF_DIR)
    # Copy the header without its seed, because ngspice keeps the first seed option it reads.
    if {[catch {open $env(SIGNOFF_HEADER)} handle]} { fail "cannot read $env(SIGNOFF_HEADER)" }
    set header ""
    foreach text [split [read $handle] "\n"] {
        if {[regexp -nocase {^\s*\.options?\s} $text]} {
            regsub -all -nocase {\mseed\s*=\s*\S+} $text "" text
            if {[string trim $text] in {.option .options}} { continue }
        }
        append header "$text\n"
    }
    close $handle
    set netlist ".include \"$env(SIGNOFF_NETLIST)\"\n"
    if {[catch {open $env(SIGNOFF_NETLIST)} handle]} { fail "cannot read $env(SIGNOFF_NETLIST)" }
    set listed [read $handle]
    close $handle
    foreach cell $cells {
        if {[string first "/$cell.spice" $listed] < 0} {
            append netlist ".include \"$root/build/cells/$cell.spice\"\n"
        }
    }
} else {
    if {![info exists corners($corner)]} { fail "unknown corner $corner" }
    lassign $corners($corner) process vdd temp rscale cscale vddq
    set models "$env(PDK_ROOT)/asap7/models/ngspice/7nm_$process.pm"
    if {![file exists $models]} { fail "no model file $models" }
    set header ".include \"$models\"\n.temp $temp\n.param vdd=$vdd\n.param rscale=$rscale\n.param cscale=$cscale\n.param vddq=$vddq"
    set netlist ""
    foreach cell $cells {
        append netlist ".include \"$root/build/cells/$cell.spice\"\n"
    }
    set tag [expr {$wire == 1 ? "" : "_wire$wire"}]
    set work [file join $root build delay_line $line$tag $corner]
}
foreach cell $cells {
    if {![file exists "$root/build/cells/$cell.spice"]} { fail "netlist build/cells/$cell.spice is missing" }
}
file mkdir $work
set init [open [file join $work .spiceinit] w]
puts $init "set num_threads=1\nset ng_nomodcheck\nosdi $env(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi"
close $init
set level [expr {$vdd / 2.0}]
say "$line at $corner, wire factor $wire, in $work"

# Write one deck
proc pwl {events} {
    set text ""
    foreach {time value} $events { append text " [format %.4gp $time] [format %.4g $value]" }
    return "pwl($text)"
}

proc deck {name seed mismatch body control} {
    global work header netlist root line wire
    set handle [open [file join $work $name.sp] w]
    puts $handle "* $line testbench, $name"
    puts $handle $header
    puts $handle ".option seed=$seed"
    puts $handle ".param mismatch=$mismatch wire_delay=$wire"
    puts $handle $netlist
    puts $handle ".include \"$root/spice/$line.sp\""
    puts $handle $body
    puts $handle ".control\n$control\n.endc\n.end"
    close $handle
}

# Bench circuit around the line
proc circuit {input code_sources} {
    global line setup
    set body "vsupply vdd 0 {vdd}\n"
    append body "* input through a bench inverter pair\n"
    append body "vsource source 0 $input\n"
    append body "rsource source drive 100\n"
    append body "Nd1 drive_b drive vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.015,1)}\n"
    append body "Nd2 drive_b drive 0 0 nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.015,1)}\n"
    append body "Nd3 in drive_b vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.015,1)}\n"
    append body "Nd4 in drive_b 0 0 nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.015,1)}\n"
    append body "* codes through a resistor\n"
    set pins ""
    for {set bit 0} {$bit < $setup(bits)} {incr bit} {
        append body "vcode$bit code_source$bit 0 [lindex $code_sources $bit]\n"
        append body "rcode$bit code_source$bit code$bit 1k\n"
        append pins " code$bit"
    }
    append body "xline in $setup(outputs)$pins vdd 0 $line\n"
    append body "* chain levels with the input low\n"
    append body "* The cross-coupled chains have no unique operating point and gmin stepping fails at some seeds, so\n"
    append body "* the transient starts from these levels with uic instead.\n"
    set levels ".ic v(in)=0 v(drive_b)=\{vdd\} v(xline.start_a)=0 v(xline.start_b)=\{vdd\} v(xline.fine_a)=\{vdd\} v(xline.fine_b)=0"
    for {set k 0} {$k <= $setup(taps)} {incr k} {
        append levels [expr {$k % 2 ? " v(xline.a$k)=\{vdd\} v(xline.b$k)=0" : " v(xline.a$k)=0 v(xline.b$k)=\{vdd\}"}]
    }
    for {set k 0} {$k < $setup(taps)} {incr k} {
        append levels " v(xline.tap$k)=0 v(xline.tapb$k)=\{vdd\}"
    }
    append body "$levels\n"
    append body "* next stage loads\n"
    foreach output $setup(outputs) {
        append body "Nl1$output load_$output $output vdd vdd pmos_rvt l=20n nfin=$setup(load) delvtrand={mismatch*agauss(0,0.015,1)}\n"
        append body "Nl2$output load_$output $output 0 0 nmos_rvt l=20n nfin=$setup(load) delvtrand={mismatch*agauss(0,0.015,1)}\n"
        append body "cl$output load_$output 0 {0.3f*cscale}\n"
    }
    return $body
}

# Run decks, two at a time, and check every log
proc run_decks {names} {
    global work waiting running
    set waiting $names
    set running 0
    while {[llength $waiting] || $running} {
        while {$running < 2 && [llength $waiting]} {
            set name [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            set pipe [open "|sh -c {cd '$work' && { ngspice -b $name.sp > $name.log 2>&1 & echo \$! > $name.pid; wait \$!; echo \$? > $name.rc; }}" r]
            lappend ::children [file join $work $name.pid]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list finished $pipe $name]
            incr running
            say "started $name"
        }
        vwait running
    }
}

proc finished {pipe name} {
    global running
    read $pipe
    if {![eof $pipe]} { return }
    fconfigure $pipe -blocking 1
    catch {close $pipe}
    check_log $name
    say "finished $name"
    incr running -1
}

proc check_log {name} {
    global work
    set handle [open [file join $work $name.rc]]
    set code [string trim [read $handle]]
    close $handle
    if {$code ne "0"} { fail "ngspice exit $code on $name, see $work/$name.log" }
    set handle [open [file join $work $name.log]]
    set log [read $handle]
    close $handle
    foreach pattern {abort error singular {timestep too small} failed} {
        if {[regexp -nocase -line "^.*$pattern.*$" $log match]} {
            fail "$name: [string trim $match]"
        }
    }
    if {![string match "*done $name*" $log]} { fail "$name: simulation did not complete" }
}

proc python {args} {
    global root
    if {[catch {exec python3 [file join $root model delay_table.py] {*}$args 2>@stderr} result]} {
        fail "delay_table: $result"
    }
    return $result
}

# Pulse train of one run
# Every pulse carries its own fine code, which changes while the input is low and no edge is
# in the fine stage. A tap code changes only after the previous pulse has left the output and
# before the next one reaches its tap, which needs the selected taps in falling order: the
# newly selected tap and every tree node on its path are then low.
set edge 25.0
set guess [dict get {tt 10 ss 14 ff 8} $corner]
set guess [expr {$guess * (1 + 0.4 * ($wire - 1))}]
set width [expr {6 * $guess}]
# First edge after the uic start has settled the tree and the fine loads
set start [expr {40 + 6 * $guess}]

proc code_events {events bit value at} {
    global edge
    set previous [lindex $events end]
    if {$value == $previous} { return $events }
    return [concat $events [list [expr {$at - $edge / 2.0}] $previous [expr {$at + $edge / 2.0}] $value]]
}

proc train {fines selected {timing {}}} {
    global start width edge vdd guess setup
    set period [expr {15 * $guess}]
    if {[dict exists $timing period]} { set period [dict get $timing period] }
    set events [list 0 0]
    set bit_events {}
    for {set bit 0} {$bit < $setup(bits)} {incr bit} {
        set code [expr {[lindex $selected 0] * 8 + [lindex $fines 0]}]
        lappend bit_events [list 0 [expr {(($code >> $bit) & 1) * $vdd}]]
    }
    set index 0
    foreach fine $fines tap $selected {
        set rise [expr {$start + $index * $period}]
        lappend events $rise 0 [expr {$rise + $edge}] $vdd [expr {$rise + $width}] $vdd [expr {$rise + $width + $edge}] 0
        if {$index > 0} {
            set fine_at [expr {$rise - ($period - $width - $edge) / 2.0 + $guess}]
            set previous [lindex $selected [expr {$index - 1}]]
            if {$tap != $previous && ![dict exists $timing tap_at]} {
                fail "no time set to change the tap from $previous to $tap"
            }
            set tap_at [expr {[dict exists $timing tap_at] ? [dict get $timing tap_at] : 0}]
            set code [expr {$tap * 8 + $fine}]
            for {set bit 0} {$bit < $setup(bits)} {incr bit} {
                set at [expr {$bit < 3 ? $fine_at : $tap_at}]
                lset bit_events $bit [code_events [lindex $bit_events $bit] $bit [expr {(($code >> $bit) & 1) * $vdd}] $at]
            }
        }
        incr index
    }
    set stop [expr {$rise + $width + $edge + ($setup(taps) + 14) * $guess * 1.1}]
    if {[dict exists $timing stop]} { set stop [dict get $timing stop] }
    set sources {}
    foreach list $bit_events { lappend sources [pwl $list] }
    return [list [pwl $events] $sources $stop]
}

proc run_deck {name seed mismatch fines selected nodes {timing {}}} {
    global setup step
    lassign [train $fines $selected $timing] input sources stop
    set vectors "v(in) v([lindex $setup(outputs) 0])"
    if {$nodes} {
        for {set k 0} {$k < $setup(taps)} {incr k} { append vectors " v(xline.[expr {$k % 2 ? "a" : "b"}]$k)" }
    }
    # Save from 20 ps on, because the uic start settles through the threshold in the first picoseconds.
    set control "set wr_singlescale\ntran ${step}p [format %.0fp $stop] 20p uic\n"
    append control "wrdata $name.wave $vectors\nrusage\necho done $name\n"
    deck $name $seed $mismatch [circuit $input $sources] $control
}

# Compose one run's table from its chain nodes
proc compose {name fines selected} {
    global work level setup
    python taps [file join $work $name.wave] [file join $work $name.table] --tree [file join $work $name.tree] \
        --level $level --fines [join $fines ,] --selected [join $selected ,] --taps $setup(taps) --inverted
}

proc read_delays {path} {
    set delays {}
    set handle [open $path]
    foreach text [split [string trim [read $handle]] "\n"] {
        lassign $text code rise fall
        dict set delays $code [list $rise $fall]
    }
    close $handle
    return $delays
}

# Time a seeded carry run from the nominal delays
# The tap code changes midway between the first pulse leaving the output and the second reaching
# its tap node, with 50 ps on either side for the code edge, the select buffers and mismatch.
proc carry_timing {tap} {
    global work start width edge guess setup
    set delays [read_delays [file join $work nominal.table]]
    set tree_rise 0.0
    set tree_fall 0.0
    set trees [read_delays [file join $work nominal.tree]]
    dict for {code entry} $trees {
        set tree_rise [expr {$tree_rise + [lindex $entry 0] / [dict size $trees]}]
        set tree_fall [expr {$tree_fall + [lindex $entry 1] / [dict size $trees]}]
    }
    set out_fall [lindex [dict get $delays [expr {($tap + 1) * 8}]] 1]
    set node_rise [expr {[lindex [dict get $delays [expr {$tap * 8 + 7}]] 0] - $tree_rise}]
    set last_fall [expr {[lindex [dict get $delays [expr {$setup(taps) * 8 - 1}]] 1] - $tree_fall}]
    set end_fall [expr {max($last_fall, [lindex [dict get $delays [expr {$tap * 8 + 7}]] 1])}]
    set period [expr {max(15 * $guess, $width + $out_fall - $node_rise + 100)}]
    set leave [expr {$start + $width + $edge / 2.0 + $out_fall}]
    set arrive [expr {$start + $period + $edge / 2.0 + $node_rise}]
    return [dict create period $period tap_at [expr {($leave + $arrive) / 2.0}] \
        stop [expr {$start + $period + $width + $edge + $end_fall + 3 * $guess}]]
}

# Runs
# Nominal: one run at every fine code with the chain node of every tap recorded and the middle
# tap through the tree. Seeds: fine 0 and fine 7 with every chain node recorded, and the carry
# from (tap, 7) to (tap + 1, 0) end to end through the tree, at the taps where the two paths part
# highest in the tree. Every other code is composed from its chain node and the delay from the
# selected tap's node to the output in the same run. The chain node is timed ahead of its tap
# buffer, because the buffer's own delay depends on whether the tree loads it.
set step 1
set all_fines {0 1 2 3 4 5 6 7}
set middle [expr {$setup(taps) / 2}]
set carries [dict get {
    dqs_delay {31 15 7 23 3 38 19 0}
    dq_deskew {7 3 11 1 5 9 13 14}
} $line]
set runs {}
if {$full} {
    for {set tap 0} {$tap < $setup(taps)} {incr tap} {
        set same [lrepeat 8 $tap]
        run_deck nominal_$tap 1 0 $all_fines $same 0
        lappend runs [list nominal_$tap nominal $all_fines $same]
        foreach seed $seeds {
            run_deck seed${seed}_$tap $seed 1 $all_fines $same 0
            lappend runs [list seed${seed}_$tap seed$seed $all_fines $same]
        }
    }
    say "full sweep: [llength $runs] runs, every code end to end at nominal and [llength $seeds] seeds"
    set names {}
    foreach run $runs { lappend names [lindex $run 0] }
    run_decks $names
} else {
    set same [lrepeat 8 $middle]
    run_deck nominal 1 0 $all_fines $same 1
    lappend runs [list nominal nominal $all_fines $same]
    say "nominal run, then [llength $seeds] seeds timed from it"
    run_decks nominal
    compose nominal $all_fines $same
    set seed_runs {}
    foreach seed $seeds tap $carries {
        set selected [list [expr {$tap + 1}] $tap]
        run_deck seed$seed $seed 1 {0 7} $selected 1 [carry_timing $tap]
        lappend runs [list seed$seed seed$seed {0 7} $selected]
        lappend seed_runs seed$seed
    }
    run_decks $seed_runs
}

# Tables
set groups {}
set trees {}
set measured {}
foreach run $runs {
    lassign $run name group fines selected
    set codes {}
    foreach fine $fines tap $selected { lappend codes [expr {$tap * $fine_count + $fine}] }
    set table [file join $work $name.table]
    if {$full} {
        python delays [file join $work $name.wave] $table --level $level --codes [join $codes ,]
    } else {
        if {$name ne "nominal"} { compose $name $fines $selected }
        lappend trees [file join $work $name.tree]
    }
    dict lappend groups $group $table
    lappend measured "$group: [join $codes { }]"
}
foreach text $measured { say "through the tree, $text" }
if {!$full} { say "every other code is composed from its chain node and its run's tree delay" }

# Merge the tables of each group
set tables {}
set entries 0
dict for {group files} $groups {
    set merged [file join $work $group.merged]
    set out [open $merged w]
    foreach file $files {
        set handle [open $file]
        puts -nonewline $out [read $handle]
        close $handle
    }
    close $out
    lappend tables $merged
    incr entries [llength [split [string trim [read [set handle [open $merged]]]] "\n"]]
    close $handle
}
set result [python figures {*}$tables --codes $codes_total --fine $fine_count {*}[expr {$full ? {} : [list --trees {*}$trees]}]]
set through 0
foreach run $runs { incr through [llength [lindex $run 2]] }

# CPU seconds of this script and every simulation
set handle [open /proc/self/stat]
set stat [read $handle]
close $handle
set fields [split [string trim [string range $stat [expr {[string last ")" $stat] + 2}] end]]]
set ticks [expr {[lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]}]
puts $result
puts "codes_through_tree = $through"
puts "codes_composed = [expr {$entries - $through}]"
puts [format "cpu_s = %.1f" [expr {$ticks / 100.0}]]
