# DQ data path runs

namespace eval data_path_runs {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # Isolated ones and zeros, runs of two and four, and both edges after a run of one, two and four
    variable pattern {1 0 1 1 0 0 1 1 1 1 0 1 0 0 0 0}
    variable first_bit_ps 700.0
    variable tail_ps 450.0
}

if {![namespace exists ::merged_line]} {
    source [file join [file dirname [file normalize [info script]]] merged_line.tcl]
}

# Write the deck: DRAM driver, channel, pad, receiver, match delay, deskew at its code, both
# samplers on the strobe driver with the spine and the other seven bits' loads
# Seed 0 runs without mismatch on the header as given. A seed above 0 takes the header without its
# own seed, because ngspice keeps the first seed that it reads.
proc data_path_runs::deck {run folder levels {seed 0} {code 0}} {
    variable root
    variable pattern
    variable first_bit_ps
    variable tail_ps
    set vdd [dict get $run values vdd]
    set vddq [dict get $run values vddq]
    set vref [expr {[dict get $levels high_v] / 2.0}]
    set stop_ps [expr {$first_bit_ps + [llength $pattern] * $stimulus::ui_ps + $tail_ps + 4.0 * $code}]

    # Merge the deskew line's idle stages at the code
    lassign [merged_line::write [dict get $run netlist] dq_deskew $code $folder] deskew_file deskew_span

    if {$seed > 0} {
        set text "* DQ data path, corner [dict get $run corner], seed $seed\n"
        append text ".include [bench::seedless_header $run]\n.option seed=$seed\n"
        set mismatch 1
    } else {
        set text "* DQ data path, corner [dict get $run corner]\n"
        append text ".include [dict get $run header]\n"
        set mismatch 0
    }
    append text ".include [dict get $run netlist]\n"
    foreach block {channel match_delay} {
        append text ".include [file join $root spice $block.sp]\n"
    }
    append text ".include $deskew_file\n"
    append text ".param mismatch=$mismatch wire_delay=[bench::wire WIRE_DELAY] wire_sampler=[bench::wire WIRE_SAMPLER]\n"
    append text ".option method=trap abstol=1e-10 klu\n"
    append text "[merged_line::copies [dict get $run netlist] strobe_load 7]\n"
    append text ".include [bench::testbench data_path]\n"

    # Write the sources, a library section each
    set code_nodes {deskew_code0 deskew_code1 deskew_code2 deskew_code3 deskew_code4 deskew_code5 deskew_code6}
    set sections [list reference "vref_source vref_source 0 $vref" \
        dram [dq_driver dq dq_dram $pattern $first_bit_ps $vddq 0] \
        termination [code_source term_enable term_enable $vdd] \
        deskew_code [code_bus deskew_code $code_nodes $code $vdd] \
        strobe "[clock_source clock clock 160 $vdd]\n[clock_source clock_b clock_b 285 $vdd]"]
    set sources ""
    foreach {name lines} $sections {
        append sources ".lib $name\n$lines\n.endl\n"
    }
    bench::write_file [file join $folder data_path_sources.sp] $sources

    # Start every chain at its idle level
    set idle "v(vdd)=$vdd v(vref)=$vref v(bias_p)=[dict get $levels bias_v]"
    append idle " [delay_runs::idle xmatch match_delay $vdd]"
    append idle " [merged_line::idle [delay_runs::idle xdeskew dq_deskew $vdd] xdeskew $deskew_span]"
    append text ".ic $idle\n"

    append text ".control\ntran 1p ${stop_ps}p 0 2p uic\nset wr_singlescale\nset wr_vecnames\nlinearize\n"
    append text "wrdata data_path.txt v(dq_pad) v(vref) v(sampler_d) v(sampler_d_b)\n.endc\n.end\n"
    bench::write_file [file join $folder data_path.sp] $text
}

# Run the path and return its delays from the pad's vref crossing to the sampler input crossing
# Returns rise_delay_ps, fall_delay_ps, rise_fall_difference_ps, spread_ps, and under edges a
# list of {pad_crossing_ps rising delay_ps} for every sent edge.
proc data_path_runs::edges {run folder levels {seed 0} {code 0}} {
    variable root
    variable pattern
    variable first_bit_ps
    file mkdir $folder
    bench::spiceinit $folder
    file delete -force [file join $folder data_path.txt]

    deck $run $folder $levels $seed $code
    bench::ngspice $folder data_path.sp
    if {[catch {exec python3 [file join $root measure data_path_measure.py] \
            --waves [file join $folder data_path.txt] --bits [join $pattern {}] \
            --first-bit-ps $first_bit_ps --ui-ps $stimulus::ui_ps 2>@ stderr} output]} {
        bench::fail "data path measurement: $output"
    }

    set result [dict create edges {}]
    foreach line [split $output "\n"] {
        if {[regexp {^edge = (\S+) ([01]) (\S+) \d+ \d+$} $line -> pad rising delay]} {
            dict lappend result edges [list $pad $rising $delay]
        } elseif {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set result $name $value
        } else {
            bench::fail "data path measurement printed '$line'"
        }
    }
    foreach name {rise_delay_ps fall_delay_ps rise_fall_difference_ps spread_ps} {
        if {![dict exists $result $name]} {
            bench::fail "data path measurement gave no $name"
        }
    }
    if {[llength [dict get $result edges]] < 2} {
        bench::fail "data path measurement gave [llength [dict get $result edges]] edges"
    }
    return $result
}

# Check a seed list: whole numbers of 0 or more, each once, 0 for the run without mismatch
proc data_path_runs::seeds {text} {
    set seeds [split $text ,]
    if {![llength $seeds]} {
        error "no seed given"
    }
    foreach seed $seeds {
        if {![string is integer -strict $seed] || $seed < 0} {
            error "seed '$seed' is not a whole number"
        }
    }
    if {[llength [lsort -unique -integer $seeds]] != [llength $seeds]} {
        error "a seed is given twice in '$text'"
    }
    return $seeds
}

# Return the least, the greatest and the worst (largest in size, with its sign) of seed and value pairs
# The seeds that gave the least and the greatest come back as least_seed and greatest_seed.
proc data_path_runs::extremes {pairs} {
    if {![llength $pairs] || [llength $pairs] % 2} {
        error "extremes need seed and value pairs, got '$pairs'"
    }
    set result {}
    foreach {seed value} $pairs {
        if {![string is double -strict $value]} {
            error "value '$value' of seed $seed is not a number"
        }
        if {![dict exists $result least] || $value < [dict get $result least]} {
            dict set result least $value
            dict set result least_seed $seed
        }
        if {![dict exists $result greatest] || $value > [dict get $result greatest]} {
            dict set result greatest $value
            dict set result greatest_seed $seed
        }
    }
    set least [dict get $result least]
    set greatest [dict get $result greatest]
    dict set result worst [expr {abs($least) > abs($greatest) ? $least : $greatest}]
    return $result
}
