# Delay line runs

source [file join [file dirname [file normalize [info script]]] merged_line.tcl]

namespace eval delay_runs {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Entry points, code bits, code count, code 0 delay at ss and first-edge codes of each line
    # The strobe's middle first-edge code lies where training lands (about 145 to 190 over the
    # corners) with every fine load switched in.
    # The reference delays grew with the tail stage by the same factor as the lines' code 0 delay,
    # so the pulse timing stays where it was before the tail.
    variable lines {
        dqs_delay {entries 40 bits 9 codes 512 reference 108 first_edge {319 167 0}}
        dq_deskew {entries 16 bits 7 codes 128 reference 100 first_edge {127 63 0}}
    }

    # First-edge run: running pulses at each code, the input low for the idle time (ps), then the pulses after it
    variable first_edge {before 2 after 3 idle 5000}

    # Pulse timing at ss with wire factor 1 (ps), where code 0 takes the reference delay, scaled
    # by the code 0 delay of the run
    # Times of the code changes count from the falling edge at the line's input. The high time
    # keeps a pulse alive through 40 stages. Fine bits change once the falling edge has left the
    # fine stage, entry bits once it has passed the entry gates, and both have settled before the
    # next rising edge reaches them. A change into or out of the saturated codes moves the fine
    # bits with the entry bits, because the limited fine code follows both.
    variable timing {width 80 low 120 fine_change 45 entry_change 70 edge 25 start 200 settle 60}
}

proc delay_runs::pwl {events} {
    set text ""
    foreach {time value} $events { append text " [format %.3fp $time] [format %.4g $value]" }
    return "pwl($text)"
}

# Write one deck: a pulse for every code, the first one twice
# A schedule given instead of codes lists its own pulses ({pulse code}), idle times ({idle ps}),
# during which the input stays low and the code holds, and drains ({drain}), idle times long
# enough for the last pulse to leave the line before the code changes.
proc delay_runs::deck {run dir line codes seed lead base {schedule {}}} {
    variable root
    variable lines
    variable timing
    if {![dict exists $lines $line]} { bench::fail "unknown line $line (dqs_delay or dq_deskew)" }
    set shape [dict get $lines $line]
    set vdd [dict get $run values vdd]
    set wire [bench::wire WIRE_DELAY]
    set scale [expr {$base / [dict get $shape reference]}]
    foreach key {width low fine_change entry_change} { set $key [expr {[dict get $timing $key] * $scale}] }
    set edge [dict get $timing edge]
    set period [expr {$width + $low}]
    set start [dict get $timing start]
    if {[llength $schedule]} {
        set codes {}
        foreach item $schedule {
            lassign $item kind value
            if {$kind eq "pulse"} {
                lappend codes $value
            } elseif {$kind ne "drain" && ($kind ne "idle" || ![string is double -strict $value] || $value <= 0)} {
                bench::fail "schedule item '$item' is none of {pulse code}, {idle ps} and {drain}"
            }
        }
        if {![llength $codes] || [lindex $schedule 0 0] ne "pulse" || [lindex $schedule end 0] ne "pulse"} {
            bench::fail "a schedule must begin and end with a pulse"
        }
    }
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code >= [dict get $shape codes]} {
            bench::fail "$line has no code '$code'"
        }
    }
    set entries [dict get $shape entries]

    # Slots of one period each, with a pulse or with the input held low
    set pulses {}
    set active {}
    if {[llength $schedule]} {
        foreach item $schedule {
            lassign $item kind value
            if {$kind eq "pulse"} {
                lappend pulses $value
                lappend active 1
                continue
            }
            if {$kind eq "drain"} {
                set value [expr {$lead + $width + (150 + min([lindex $pulses end] / 8, $entries - 1) * 25) * $scale}]
            }
            for {set blank 0} {$low + $blank * $period < $value} {incr blank} {
                lappend pulses [lindex $pulses end]
                lappend active 0
            }
        }
    } else {
        # Input pulses in falling code order, the first code's pulse once more ahead as a preamble
        # Every pulse then crosses only stages that the pulse before it has just crossed, as at a
        # running strobe. A stage idle for nanoseconds is slower by about 0.3 ps, which in rising
        # order would have added to every carry.
        set codes [sweep_order $codes $entries]

        # Walk down a drop of more than one entry with filler pulses, so every pulse keeps the same period
        set pulses [list [lindex $codes 0]]
        set previous [expr {min([lindex $codes 0] / 8, $entries - 1)}]
        foreach code $codes {
            set entry [expr {min($code / 8, $entries - 1)}]
            for {set filler [expr {$previous - 1}]} {$filler > $entry} {incr filler -1} {
                lappend pulses [expr {$filler * 8 + $code % 8}]
            }
            lappend pulses $code
            set previous $entry
        }
        set active [lrepeat [llength $pulses] 1]
    }

    # Give an idle slot the same source corners as a pulse, so the time steps around every pulse fall alike
    set events {0 0}
    set rises {}
    set rise $start
    foreach code $pulses on $active {
        if {$on} {
            lappend rises $rise
            lappend events $rise 0 [expr {$rise + $edge}] $vdd [expr {$rise + $width}] $vdd [expr {$rise + $width + $edge}] 0
        } else {
            lappend events $rise 0 [expr {$rise + $edge}] 0 [expr {$rise + $width}] 0 [expr {$rise + $width + $edge}] 0
        }
        set rise [expr {$rise + $period}]
    }

    # Keep the input's corners going after the last pulse
    # ngspice restarts its time step at every source corner, so the error of an edge depends on the
    # corners around it (up to 0.7 ps at ff with 2 ps steps). Without them the pulses still in the
    # line at the end read differently from the same code earlier in the run.
    set last [expr {min([lindex $pulses end] / 8, $entries - 1)}]
    set stop [expr {[lindex $rises end] + $width + $lead + (150 + $last * 25) * $scale + 100}]
    for {} {$rise + $width + $edge < $stop} {set rise [expr {$rise + $period}]} {
        lappend events $rise 0 [expr {$rise + $edge}] 0 [expr {$rise + $width}] 0 [expr {$rise + $width + $edge}] 0
    }

    # Code bits, changed between pulses
    # Every bit source has a corner at both change times of every period up to the end of the run,
    # whether the bit changes there or not, so the time steps fall alike for every pulse.
    set changes [lsort -real [list $fine_change $entry_change]]
    set bits [dict get $shape bits]
    set sources ""
    for {set bit 0} {$bit < $bits} {incr bit} {
        set level [expr {([lindex $pulses 0] >> $bit) & 1}]
        set bit_events [list 0 [expr {$level * $vdd}]]
        for {set index 1} {1} {incr index} {
            set fall [expr {$start + ($index - 1) * $period + $width + $edge / 2.0 + $lead}]
            if {$fall + [lindex $changes end] + 5 >= $stop} { break }
            set new $level
            set at ""
            if {$index < [llength $pulses]} {
                set new [expr {([lindex $pulses $index] >> $bit) & 1}]
                set saturated [expr {[lindex $pulses $index] >= 320 || [lindex $pulses [expr {$index - 1}]] >= 320}]
                set at [expr {$bit < 3 && !($saturated && $line eq "dqs_delay") ? $fine_change : $entry_change}]
            }
            foreach change $changes {
                set value [expr {$change == $at ? $new : $level}]
                lappend bit_events [expr {$fall + $change - 5}] [expr {$level * $vdd}] [expr {$fall + $change + 5}] [expr {$value * $vdd}]
                set level $value
            }
        }
        append sources "vcode$bit code_source$bit 0 [pwl $bit_events]\nrcode$bit code_source$bit code$bit 1k\n"
    }

    # Merge the stages above the deck's highest entry, and the parallel copies of a nominal deck
    set merged [expr {$seed == 0}]
    lassign [merged_line $run $dir $line [top_entry $line $pulses] [expr {$seed > 0}]] line_netlist span

    # Write the supply and input sources, the inverted source of the match delay and the code drivers
    set inputs ".lib input\nvsupply vdd 0 $vdd\nvsource source 0 [pwl $events]\n.endl\n"
    if {$line eq "dq_deskew"} {
        set complement {}
        foreach {time value} $events { lappend complement $time [expr {$vdd - $value}] }
        append inputs ".lib input_b\nvsource_b source_b 0 [pwl $complement]\n.endl\n"
    }
    bench::write_file [file join $dir line_sources.sp] "$inputs.lib codes\n$sources.endl\n"

    set handle [open [file join $dir line.sp] w]
    puts $handle "* $line testbench"
    puts $handle ".include [bench::seedless_header $run]"
    if {$seed > 0} { puts $handle ".option seed=$seed" }
    puts $handle ".param mismatch=[expr {$seed > 0 ? 1 : 0}] wire_delay=$wire wire_sampler=[bench::wire WIRE_SAMPLER]"
    puts $handle ".include [dict get $run netlist]"
    if {$line eq "dq_deskew"} { puts $handle ".include $root/spice/match_delay.sp" }
    puts $handle ".include $line_netlist"
    puts $handle ".include [bench::testbench ${line}_line]"
    puts $handle ".lib [bench::testbench ${line}_loads] [expr {$merged ? "merged" : "separate"}]"

    # Idle levels of the chains
    # The cross-coupled chains settle from the top end only after hundreds of picoseconds, so the
    # transient starts from their idle levels with uic.
    set levels "v(in)=0 v(out)=0 v(out_b)=$vdd [join [merged_line::idle [idle xline $line $vdd] xline $span]]"
    if {$line eq "dq_deskew"} { append levels " v(in_b)=$vdd [idle xmatch match_delay $vdd]" }
    puts $handle ".ic $levels"

    puts $handle ".option abstol=1e-10 klu"
    puts $handle ".control"
    puts $handle "set wr_singlescale"
    # Take the corner's maximum step
    # Against 0.5 ps steps, 2 ps left 0.31 ps rms of error in the steps between codes at ff and
    # 1 ps 0.05 ps. At tt and ss 2 ps moved the steps by 0.10 to 0.17 ps rms against 1 ps.
    puts $handle "tran 1p [format %.0fp $stop] 0 [bench::max_step_ps [dict get $run header]]p uic"
    puts $handle "wrdata line.wave v(in) v(out) v(out_b)"
    set half [expr {$vdd / 2.0}]
    # Count the pulses at in from halfway to the first source edge, because from uic the input
    # driver can lift in to mid-supply in the first picosecond (ff_hot_low) and count as a rise.
    set settled [format %.1fp [expr {$start / 2.0}]]
    puts $handle "meas tran lead trig v(source) val=$half rise=2 targ v(in) val=$half rise=2 td=$settled"
    puts $handle "meas tran base trig v(in) val=$half rise=2 td=$settled targ v(out) val=$half rise=2"
    puts $handle "print lead base"
    puts $handle "rusage"
    puts $handle ".endc\n.end"
    close $handle
    set order {}
    foreach code $pulses on $active {
        if {$on} { lappend order $code }
    }
    if {![llength $schedule]} { set order [lrange $order 1 end] }
    return [list [expr {$start - [dict get $timing settle]}] $order]
}

# Order the codes of a sweep: entries falling, each entry's second-highest code first
# The first pulse through a newly selected entry reads 0.1 to 0.2 ps early on the true edge,
# because the entry tri-state's inner node sat at the rail while its stage was unselected. Taking
# that pulse at a fine-6 code keeps the error out of the carries and the fine span. An entry
# measured at fine 0 and 7 only takes fine 0 first, so its early reading lowers the carry into it.
# Codes above the last entry select no new entry and keep falling order.
proc delay_runs::sweep_order {codes {entries 64}} {
    set groups [dict create]
    foreach code [lsort -integer -decreasing -unique $codes] {
        dict lappend groups [expr {$code / 8 < $entries ? $code / 8 : "saturated$code"}] $code
    }
    set order {}
    dict for {entry group} $groups {
        if {[llength $group] > 1} { set group [concat [lindex $group 1] [lindex $group 0] [lrange $group 2 end]] }
        lappend order {*}$group
    }
    return $order
}

# Node levels of a line with its input low, for a .ic line (path is the instance, as xslice.xstrobe_delay)
proc delay_runs::idle {path line vdd} {
    variable lines
    # Start the buffers' inner nodes at their idle levels too
    # From 0 V an output buffer's inner node lets its output rise for a few picoseconds at the
    # start, which a measurement that counts edges takes as the first pulse.
    if {$line eq "match_delay"} {
        set levels "v($path.start_a)=0 v($path.start_b)=$vdd v($path.xoutput.middle)=$vdd v($path.xoutput_b.middle)=0"
        set stages {1 11}
    } elseif {[dict exists $lines $line]} {
        set levels "v($path.start_a)=0 v($path.start_b)=$vdd v($path.fine_a)=$vdd v($path.fine_b)=0"
        append levels " v($path.spare_b)=0"
        append levels " v($path.entry_t)=0 v($path.entry_c)=$vdd v($path.tail_a)=$vdd v($path.tail_b)=0"
        append levels " v($path.xoutput.middle)=$vdd v($path.xoutput_b.middle)=0"
        set stages [list 0 [expr {[dict get $lines $line entries] - 1}]]
    } else {
        bench::fail "no idle levels for $line"
    }
    for {set stage [lindex $stages 0]} {$stage <= [lindex $stages 1]} {incr stage} {
        append levels [expr {$stage % 2 ? " v($path.a$stage)=$vdd v($path.b$stage)=0" : " v($path.a$stage)=0 v($path.b$stage)=$vdd"}]
    }
    return $levels
}

# Highest entry that a pulse list takes
proc delay_runs::top_entry {line pulses} {
    variable lines
    set top 0
    foreach code $pulses { set top [expr {max($top, min($code / 8, [dict get $lines $line entries] - 1))}] }
    return $top
}

# Estimated cost of a nominal deck of rising codes, in stage-pulses
# A pulse costs the devices of its deck, and a nominal deck keeps the stages up to three above its
# highest entry. The rest of either line's deck costs about as much as 17 stages (a strobe deck up
# to entry 6 took 0.47 of the CPU time of the whole line), and the preamble and the drain at the
# end about as much as three pulses.
proc delay_runs::nominal_cost {line codes} {
    variable lines
    set top [top_entry $line $codes]
    return [expr {([llength $codes] + 3) * (17 + min($top + 4, [dict get $lines $line entries]))}]
}

# Split rising codes into at most count nominal decks of near-equal cost
proc delay_runs::deck_codes {line codes count} {
    return [split_codes $codes $count [list nominal_cost $line]]
}

# Line netlist of a deck up to entry top, and the span of stages merged ({entry first last} or {})
# A seeded deck merges only the idle stages above the entry, with draw-only instances in their
# place, so every device it keeps draws exactly what it draws in the whole line. A nominal deck
# also merges the fine stages and fine loads on the same nets and the loads after the line.
proc delay_runs::merged_line {run dir line top mismatch} {
    variable lines
    if {![dict exists $lines $line]} { bench::fail "unknown line $line (dqs_delay or dq_deskew)" }
    set last [expr {[dict get $lines $line entries] - 1}]
    if {![string is integer -strict $top] || $top < 0 || $top > $last} { bench::fail "$line has no entry $top" }
    set netlist [dict get $run netlist]
    set merged [merged_line::line $netlist $line [expr {$top * 8}]]
    set text [dict get $merged text]
    if {!$mismatch} {
        set text [merged_line::parallel $netlist $text {delay_stage deskew_stage fine_load}]
        append text "\n[merged_line::copies $netlist [expr {$line eq "dqs_delay" ? "strobe_load" : "sampler"}] [expr {$line eq "dqs_delay" ? 8 : 2}]]"
    }
    set path [file join $dir line_merged.sp]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return [list $path [dict get $merged span]]
}

# Estimated cost of a seeded deck of rising codes, in stage-pulses
# A seeded deck keeps its fine stages and loads whole, and the drain of its highest entry costs
# about one eighth of a pulse an entry more.
proc delay_runs::seeded_cost {line codes} {
    variable lines
    set top [top_entry $line $codes]
    return [expr {([llength $codes] + 3.9 + $top / 8.0) * (17 + min($top + 4, [dict get $lines $line entries]))}]
}

# Split rising seeded codes into decks by entry range
# With count 0 the split is the one of one to four decks of near-equal cost that costs least in all.
proc delay_runs::seeded_decks {line codes {count 0}} {
    variable lines
    if {![dict exists $lines $line]} { bench::fail "unknown line $line (dqs_delay or dq_deskew)" }
    if {![llength $codes]} { bench::fail "no seeded codes to split" }
    if {$count > 0} {
        return [split_codes $codes $count [list seeded_cost $line]]
    }
    set best ""
    for {set trial 1} {$trial <= 4} {incr trial} {
        set decks [split_codes $codes $trial [list seeded_cost $line]]
        set cost [tcl::mathop::+ {*}[lmap deck $decks {seeded_cost $line $deck}]]
        if {$best eq "" || $cost < $lowest} {
            set best $decks
            set lowest $cost
        }
    }
    return $best
}

# Split rising codes into at most count decks of near-equal cost, by a cost command taking a code list
# A deck ends where its cost would pass the limit, and the limit is the least that gives the count.
proc delay_runs::split_codes {codes count cost} {
    set low 0.0
    set high [{*}$cost $codes]
    while {$high - $low > 1} {
        set limit [expr {($low + $high) / 2}]
        if {[llength [cut_codes $codes $limit $cost]] > $count} { set low $limit } else { set high $limit }
    }
    return [cut_codes $codes $high $cost]
}

proc delay_runs::cut_codes {codes limit cost} {
    set decks {}
    set deck {}
    foreach code $codes {
        if {[llength $deck] && [{*}$cost [concat $deck $code]] > $limit} {
            lappend decks $deck
            set deck {}
        }
        lappend deck $code
    }
    lappend decks $deck
    return $decks
}

# Latency from the bench source to the line's input and code 0 delay, from a short run
# The run allows 400 ps of latency and estimates the code 0 delay from the wire factor, which
# only sets its stop time.
proc delay_runs::latency {run dir line} {
    file mkdir $dir
    bench::spiceinit $dir
    set guess [expr {[dict get $delay_runs::lines $line reference] * (1 + 0.4 * ([bench::wire WIRE_DELAY] - 1))}]
    deck $run $dir $line {0} 0 400 $guess
    set log [bench::ngspice $dir line.sp]
    set result {}
    foreach name {lead base} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value] || $value <= 0} {
            bench::fail "no $name delay in $dir/line.log"
        }
        lappend result [expr {$value * 1e12}]
    }
    return $result
}

# Measure the deck's pulses into a table
proc delay_runs::measure {run dir codes start} {
    variable root
    set level [expr {[dict get $run values vdd] / 2.0}]
    set table [file join $dir line.table]
    if {[catch {exec python3 [file join $root measure delay_table.py] delays [file join $dir line.wave] $table \
            --level $level --codes [join $codes ,] --start $start --skip 1 2>@stderr} message]} {
        bench::fail "delay_table on $dir: $message"
    }
    set result {}
    foreach line [split [string trim [bench::read_file $table]] "\n"] {
        lassign $line code true complement
        dict set result $code [list $true $complement]
    }
    if {[dict size $result] != [llength $codes]} { bench::fail "$dir: table does not hold every pulse" }
    return $result
}

# Delay table of a line: code -> {true_ps complement_ps}, seed 0 at nominal
proc delay_runs::table {run line codes seed} {
    if {![string is integer -strict $seed] || $seed < 0} { bench::fail "seed must be 0 or a positive integer" }
    if {![llength $codes]} { bench::fail "no codes to measure" }
    set folder [file join [dict get $run dir] delay_runs]
    lassign [latency $run [file join $folder ${line}_latency] $line] lead code0
    set dir [file join $folder ${line}_seed$seed]
    file mkdir $dir
    bench::spiceinit $dir
    lassign [deck $run $dir $line $codes $seed $lead $code0] start order
    bench::say "delay_runs: $line, [llength $order] pulses for [llength [lsort -unique $codes]] codes, seed $seed"
    bench::ngspice $dir line.sp
    set measured [measure $run $dir $order $start]
    set result {}
    foreach code [lsort -integer -unique $codes] { dict set result $code [dict get $measured $code] }
    return $result
}

# Schedule of the first-edge run, codes in falling order
# Each code runs a few pulses, waits with the input low, then runs its pulses after idle. The
# code is set before the idle time, so the first pulse after it enters at a stage whose disabled
# tri-states have idled too.
proc delay_runs::first_edge_schedule {codes} {
    variable first_edge
    set schedule {}
    foreach code [lsort -integer -decreasing -unique $codes] {
        if {[llength $schedule]} { lappend schedule drain }
        for {set pulse 0} {$pulse < [dict get $first_edge before]} {incr pulse} { lappend schedule [list pulse $code] }
        lappend schedule [list idle [dict get $first_edge idle]]
        for {set pulse 0} {$pulse < [dict get $first_edge after]} {incr pulse} { lappend schedule [list pulse $code] }
    }
    return $schedule
}

# Measure the first-edge runs: figure lines of the excess of the first pulse after idle
# Each run holds one code, in the order of codes, and comes with its start time ({dir start ...}).
proc delay_runs::first_edge_measure {run runs codes} {
    variable root
    variable first_edge
    if {[llength $runs] != 2 * [llength $codes]} { bench::fail "first edge: [llength $codes] codes need as many runs" }
    set level [expr {[dict get $run values vdd] / 2.0}]
    set waves {}
    set starts {}
    foreach {dir start} $runs {
        lappend waves [file join $dir line.wave]
        lappend starts $start
    }
    if {[catch {exec python3 [file join $root measure delay_table.py] first-edge {*}$waves \
            --level $level --codes [join $codes ,] --start [join $starts ,] \
            --before [dict get $first_edge before] --after [dict get $first_edge after] 2>@stderr} result]} {
        bench::fail "delay_table on the first-edge runs: $result"
    }
    return $result
}
