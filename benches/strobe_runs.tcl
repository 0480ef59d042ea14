# Strobe path block runs

# A read's first DQS_t rise leaves the DRAM at 900 ps, one ck cycle after the earliest that the
# settling of the delay line allows (about 150 ps from its initial conditions). At 650 ps the gate's
# passing window at ss straddled opening 0, so the trainer's last passing setting was (0, 0) and it
# had no half cycle before it to place the gate in.
namespace eval strobe_runs {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable period 250.0
    variable ck_first_rise_ps 150.0
    variable first_rise_ps 900.0
    variable launch_ps 40.0
    variable timing_cycle 1
    variable max_step 2p
    variable other_bits 7
    variable path_slots 4
    variable nodes {dqs_t_pad dqs_c_pad strobe_received strobe_gated gate_open
        strobe_delayed strobe_delayed_b strobe strobe_b xgate.enable_tap_b}
}

# Make a run folder with the run's own ngspice start-up file
proc strobe_runs::folder {run name} {
    return [bench::spiceinit [file join [dict get $run dir] $name]]
}

# Check that the blocks on disk have the interfaces the path needs
proc strobe_runs::check_blocks {} {
    variable root
    set expected {
        dqs_delay {in out out_b code0 code1 code2 code3 code4 code5 code6 code7 code8 vdd vss}
        dqs_gate {strobe_in ck read_enable half tap0 tap1 tap2 tap3 strobe_out gate_open vdd vss}
    }
    foreach {block ports} $expected {
        set path [file join $root spice $block.sp]
        if {![file exists $path]} {
            bench::fail "strobe path: $path is missing"
        }
        if {![regexp -line "^\\.subckt $block (.*)$" [bench::read_file $path] -> found]
                || [string trim $found] ne $ports} {
            bench::fail "strobe path: spice/$block.sp has no subcircuit '$block $ports'"
        }
    }
    set cells {
        dqs_receiver {in_p in_n out gate_open bias_p power_down vdd vss}
        strobe_driver {in in_b strobe strobe_b vdd vss}
        delay_input {in a b vdd vss}
    }
    foreach {cell ports} $cells {
        set path [file join $root build cells $cell.spice]
        if {![file exists $path]} {
            bench::fail "strobe path: $path is missing, run make cells"
        }
        if {![regexp -line "^\\.subckt $cell (.*)$" [bench::read_file $path] -> found]
                || [string trim $found] ne $ports} {
            bench::fail "strobe path: build/cells/$cell.spice has no subcircuit '$cell $ports'"
        }
    }
}

if {![namespace exists ::merged_line]} {
    source [file join [file dirname [file normalize [info script]]] merged_line.tcl]
}

# Return the header without its seed, the cells and the blocks
# line_file is the strobe delay line's file, spice/dqs_delay.sp unless given.
proc strobe_runs::top {run title seed {line_file ""}} {
    variable root
    set text "* $title\n[bench::header_text [dict get $run header]]\n"
    if {$seed > 0} {
        append text ".option seed=$seed\n.param mismatch=1 wire_delay=[bench::wire WIRE_DELAY] wire_sampler=[bench::wire WIRE_SAMPLER]\n"
    } else {
        append text ".param mismatch=0 wire_delay=[bench::wire WIRE_DELAY] wire_sampler=[bench::wire WIRE_SAMPLER]\n"
    }
    append text ".include [dict get $run netlist]\n"
    if {$line_file eq ""} {
        set line_file [file join $root spice dqs_delay.sp]
    }
    foreach block {channel dqs_gate} {
        append text ".include [file join $root spice $block.sp]\n"
    }
    append text ".include $line_file\n"
    append text ".option noopiter abstol=1e-10 method=gear\n"
    return $text
}

# Find the receiver bias operating point
# The path starts from initial conditions, and the bias filter takes nanoseconds to settle.
proc strobe_runs::bias_point {run folder} {
    set text [top $run "Receiver bias operating point" 0]
    append text ".include [bench::testbench receiver_bias_point]\n.end\n"
    bench::write_file [file join $folder bias.sp] $text
    set log [bench::ngspice $folder bias.sp 0]
    if {![regexp -line {^v\(bias_p\) = ([-+0-9.eE]+)} $log -> bias]} {
        bench::fail "strobe path: no bias operating point in [file join $folder bias.log]"
    }
    return $bias
}

# Return the idle state of the gate
# A long idle read_enable leaves these nodes high. From 0 V the tap chain would assert the
# enable for a few hundred ps.
proc strobe_runs::gate_idle {instance vdd} {
    set high {ck_fall enable_half_b stage_dummy enable_tap_b late_b}
    for {set k 1} {$k <= 15} {incr k} {lappend high stage_$k}
    for {set k 1} {$k <= 11} {incr k} {lappend high late_$k}
    for {set k 0} {$k < 8} {incr k} {lappend high xlevel1_$k.join}
    for {set k 0} {$k < 4} {incr k} {lappend high level2_$k}
    lappend high xlevel3_0.join xlevel3_1.join
    foreach flop {xretime_rise xretime_fall} {
        foreach node {clock_b reset_b master_b slave slave_hold slave_stack} {
            lappend high $flop.$node
        }
    }
    foreach node {hold_b strobe_b keep_p strobe_nand closed closed_stack} {lappend high xlatch.$node}
    set lines {}
    foreach node $high {lappend lines ".ic v($instance.$node)=$vdd"}
    return [join $lines \n]
}

# Return the DQS pins for a list of reads
# Each read is a one-cycle preamble (DQS_t low, DQS_c high), cycles strobe cycles and a
# half-cycle postamble. Both pins sit at 0 V outside them.
proc strobe_runs::dqs_sources {first_rises cycles high} {
    set ui $stimulus::ui_ps
    set true_steps {}
    set complement_steps {}
    foreach first $first_rises {
        lappend complement_steps [list [expr {$first - 2 * $ui}] $high]
        for {set k 0} {$k < 2 * $cycles} {incr k} {
            set time [expr {$first + $k * $ui}]
            set rising [expr {$k % 2 == 0}]
            lappend true_steps [list $time [expr {$rising ? $high : 0}]]
            lappend complement_steps [list $time [expr {$rising ? 0 : $high}]]
        }
        lappend complement_steps [list [expr {$first + 2 * $cycles * $ui}] 0]
    }
    set ohm $stimulus::dram_ohm
    return [join [list \
        [stimulus::pwl_source dqs_t dqs_t_dram [stimulus::points strobe_runs 0 $true_steps] $ohm] \
        [stimulus::pwl_source dqs_c dqs_c_dram [stimulus::points strobe_runs 0 $complement_steps] $ohm]] \n]
}

# Write one deck of the whole strobe path in a folder of its own
# options: seed, code, half, tap, reads (first DQS_t rise of each read at the DRAM, ps),
# enables (the ck cycle that launches each read_enable), cycles, stop_ps, max_step, data
# (output file name), stages (all, or gate to end at the delay line's input stage) and
# vectors (extra nodes). The deck's sources file has one name in every deck, so the decks that
# run side by side each take a folder under folder, named after the deck.
proc strobe_runs::path_deck {run folder name bias options} {
    variable period
    variable ck_first_rise_ps
    variable launch_ps
    variable other_bits
    variable nodes
    set vdd [dict get $run values vdd]
    set vddq [dict get $run values vddq]
    set seed [dict get $options seed]
    set cycles [dict get $options cycles]
    set gate_only [expr {[dict get $options stages] eq "gate"}]
    set deck_folder [file join $folder $name]
    bench::spiceinit $deck_folder

    # Merge the line's idle stages at this deck's code
    set line_file ""
    if {!$gate_only} {
        lassign [merged_line::write [dict get $run netlist] dqs_delay [dict get $options code] $folder] line_file
    }

    set text [top $run "Strobe path, $name" $seed $line_file]
    if {!$gate_only} {
        append text "[merged_line::copies [dict get $run netlist] strobe_load $other_bits]\n"
    }
    append text ".ic v(vdd_dqs)=$vdd v(vdd_other)=$vdd v(bias_p)=$bias\n"
    append text "[gate_idle xgate $vdd]\n"
    append text ".include [bench::testbench [expr {$gate_only ? "strobe_gate" : "strobe_path"}]]\n"

    # Write the DRAM strobe and the controller: ck, read_enable and the static codes
    set sources ".lib dram\n"
    if {[llength [dict get $options reads]]} {
        append sources "[dqs_sources [dict get $options reads] $cycles $vddq]\n"
    }
    append sources ".endl\n.lib controller\n[clock_source ck ck $ck_first_rise_ps $vdd]\n"
    set changes {}
    foreach cycle [dict get $options enables] {
        set launch [expr {$ck_first_rise_ps + $cycle * $period + $launch_ps}]
        lappend changes [list $launch $vdd] [list [expr {$launch + $cycles * $period}] 0]
    }
    append sources "[code_source read_enable read_enable 0 $changes]\n"
    append sources "[code_source term_enable term_enable $vdd]\n"
    append sources "[code_source half half [expr {[dict get $options half] * $vdd}]]\n"
    append sources "[code_bus gate_tap {tap0 tap1 tap2 tap3} [dict get $options tap] $vdd]\n"
    set code_nodes {}
    for {set bit 0} {$bit < 9} {incr bit} {lappend code_nodes code$bit}
    append sources "[code_bus strobe_code $code_nodes [dict get $options code] $vdd]\n.endl\n"
    bench::write_file [file join $deck_folder strobe_sources.sp] $sources

    # Probe the gate, or the whole path
    set vectors {}
    foreach node [dict get $options vectors] {lappend vectors v($node)}
    if {$gate_only} {
        foreach node {dqs_t_pad dqs_c_pad strobe_received strobe_gated gate_open xgate.enable_tap_b} {
            lappend vectors v($node)
        }
    } else {
        foreach node $nodes {lappend vectors v($node)}
    }
    return [finish_deck $run $folder $name $text $options $vectors]
}

# Add the run and the output to a deck and write it
proc strobe_runs::finish_deck {run folder name text options vectors} {
    set data [file join $folder [dict get $options data]]
    append text "
.control
set wr_singlescale
set wr_vecnames
tran 1p [dict get $options stop_ps]p 0 [dict get $options max_step] uic
wrdata $data [join $vectors { }]
.endc
.end
"
    bench::write_file [file join $folder $name $name.sp] $text
    return $name.sp
}

# Run decks two at a time, or slots at a time, each in its own folder
proc strobe_runs::run_all {folder decks {slots 2}} {
    bench::ngspice_runs [lmap deck $decks {list [file join $folder [file rootname $deck]] $deck}] $slots
}

# Run the measurement and return its figures as a dict
proc strobe_runs::measure {arguments} {
    variable root
    set command [list python3 [file join $root measure strobe_measure.py] {*}$arguments]
    if {[catch {exec {*}$command 2>@1} report]} {
        bench::say $report
        bench::fail "strobe path: measurement failed"
    }
    set figures [dict create]
    foreach line [split $report \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[string trim $line] ne ""} {
            bench::say "  $line"
        }
    }
    return $figures
}

# Return deck options with the defaults of one nominal read
proc strobe_runs::options {args} {
    variable max_step
    set options [dict create seed 0 code 0 half 0 tap 0 reads {} enables {} cycles 8 \
        stop_ps 1000 max_step $max_step data run.txt stages all vectors {}]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            bench::fail "strobe path: unknown deck option '$key'"
        }
        dict set options $key $value
    }
    return $options
}

# Choose the gate setting for a read
# A two-cycle read at (cycle 0, half 0, tap 0) times the enable's arrival at the gate latch,
# the first received rise and the tap chain. The setting whose arrival leads that rise by the
# nearest to 150 ps, inside the window of passing leads at every corner, is returned as
# {cycle half tap}.
proc strobe_runs::placement {run folder bias first_rise} {
    variable period
    variable ck_first_rise_ps
    lassign [timing $run $folder $bias $first_rise] arrival received taps
    set best {}
    for {set step 0} {$step < 2 * int($first_rise / $period)} {incr step} {
        for {set tap 0} {$tap < 16} {incr tap} {
            set lead [expr {$received - ($arrival + $step * $period / 2.0 + [lindex $taps $tap])}]
            set miss [expr {abs($lead - 150.0)}]
            if {$best eq "" || $miss < [lindex $best 0]} {
                set best [list $miss [expr {$step / 2}] [expr {$step % 2}] $tap $lead]
            }
        }
    }
    lassign $best miss cycle half tap lead
    bench::say "strobe path: gate enable reaches the latch [format %.1f [expr {$arrival - $ck_first_rise_ps - $period}]]\
        ps after its ck edge, read at cycle $cycle half $half tap $tap, [format %.1f $lead] ps ahead of the strobe"
    return [list $cycle $half $tap]
}

# Time a two-cycle read at (cycle 0, half 0, tap 0)
# Returns the enable's arrival at the gate latch and the first received rise in ps, and the
# tap delays read at the tap chain's nodes. The run launches its enable timing_cycle ck cycles
# late, so that the gate opens early in the preamble and the receiver's idle offset is gone
# before the first strobe edge, and returns the arrival of cycle 0 (ck is periodic).
proc strobe_runs::timing {run folder bias first_rise} {
    variable period
    variable ck_first_rise_ps
    variable timing_cycle
    set chain {xgate.enable_half_b}
    for {set tap 1} {$tap < 16} {incr tap} {lappend chain xgate.stage_$tap}
    set deck [path_deck $run $folder placement $bias [options reads $first_rise enables $timing_cycle cycles 2 \
        stop_ps [expr {$first_rise + 2 * $period + 100}] stages gate vectors $chain data placement.txt]]
    run_all $folder [list $deck]
    set figures [measure [list placement --vdd [dict get $run values vdd] \
        --after [expr {$ck_first_rise_ps + 0.75 * $period}] --files [file join $folder placement.txt]]]
    set taps {}
    for {set tap 0} {$tap < 16} {incr tap} {
        lappend taps [dict get $figures tap${tap}_ps]
    }
    set arrival [expr {[dict get $figures enable_arrival_ps] - $timing_cycle * $period}]
    return [list $arrival [dict get $figures first_received_ps] $taps]
}

# Last time a read needs, with room for the strobe code at ss
# The line's code step grows with the wire factor (2.2 ps at ss at factor 1, 2.5 ps at factor 2),
# and a read whose last edge falls past the stop fails its measurement.
proc strobe_runs::read_stop {first_rise cycles code} {
    variable period
    return [expr {$first_rise + $cycles * $period + 250 + 2.0 * [bench::wire WIRE_DELAY] * $code}]
}


# Insertion delay and strobe duty error at one code over the seeds
# Returns insertion_ps and duty_error_ps over every cycle, and the same split into the first
# cycle of the read (insertion_first_ps, duty_error_first_ps) and the later ones
# (insertion_steady_ps, duty_error_steady_ps). Duty errors are the worst, sign kept, and
# insertion delays the mean over the seeds. duty_error_first_min_ps and its _max_ps, and the same of
# steady, are the lowest and highest of the seeds' own worst errors. A seed 0 runs without mismatch. The reads carry two strobe cycles by default, which holds the
# first cycle after the preamble, where the error is largest, at about half the cost of eight.
proc strobe_runs::path {run seeds strobe_code {cycles 2}} {
    variable period
    variable first_rise_ps
    variable path_slots
    check_blocks
    set folder [folder $run strobe_path_code$strobe_code]
    set bias [bias_point $run $folder]
    set first $first_rise_ps
    lassign [placement $run $folder $bias $first] cycle half tap
    set decks {}
    set files {}
    foreach seed $seeds {
        if {![string is integer -strict $seed] || $seed < 0} {
            bench::fail "strobe path: seed '$seed' is not a whole number"
        }
        set name burst_seed$seed
        lappend decks [path_deck $run $folder $name $bias [options seed $seed code $strobe_code \
            half $half tap $tap reads $first enables $cycle cycles $cycles \
            stop_ps [read_stop $first $cycles $strobe_code] data $name.txt]]
        lappend files [file join $folder $name.txt]
    }
    # Run four seeds at once, because nothing else of the bench runs beside them
    run_all $folder $decks $path_slots
    set figures [measure [list burst --vdd [dict get $run values vdd] --first-rise $first \
        --cycles $cycles --period $period --files {*}$files]]
    set found [dict create]
    foreach {key name} {insertion_ps insertion_ps insertion_first_ps insertion_first_ps
            insertion_steady_ps insertion_steady_ps duty_error_ps strobe_duty_error_ps
            duty_error_first_ps strobe_duty_error_first_ps duty_error_steady_ps strobe_duty_error_steady_ps} {
        if {![dict exists $figures $name]} {
            bench::fail "strobe path: the measurement gave no $name"
        }
        dict set found $key [dict get $figures $name]
    }

    # Keep the lowest and highest duty error over the seeds, each seed's own worst with its sign
    foreach cycle {first steady} {
        set values($cycle) {}
    }
    foreach file $files {
        set own [measure [list burst --vdd [dict get $run values vdd] --first-rise $first \
            --cycles $cycles --period $period --files $file]]
        foreach cycle {first steady} {
            if {![dict exists $own strobe_duty_error_${cycle}_ps]} {
                bench::fail "strobe path: the measurement of [file tail $file] gave no strobe_duty_error_${cycle}_ps"
            }
            lappend values($cycle) [dict get $own strobe_duty_error_${cycle}_ps]
        }
    }
    foreach cycle {first steady} {
        dict set found duty_error_${cycle}_min_ps [tcl::mathfunc::min {*}$values($cycle)]
        dict set found duty_error_${cycle}_max_ps [tcl::mathfunc::max {*}$values($cycle)]
    }
    return $found
}

# Gate tap delays and the window of openings that let a read pass
# One run carries twelve one-cycle reads at (cycle 1 + 4 j, half 0, tap 0), each with its
# strobe moved so that the enable reaches the latch X ahead of the first received rise, for X
# from 60 to 280 ps in steps of 20 ps. The tap delays are read at the tap chain's nodes in the
# timing run, and the window is returned in this bench's reference: a setting opens at
# cycle * 250 + half * 125 + tap_ps, ck rises first at ck_first_rise_ps and the strobe's first
# rise leaves the DRAM at first_rise_ps (both returned with the figures).
proc strobe_runs::gate {run} {
    variable period
    variable ck_first_rise_ps
    variable first_rise_ps
    check_blocks
    set folder [folder $run gate_window]
    set bias [bias_point $run $folder]
    set first $first_rise_ps
    lassign [timing $run $folder $bias $first] arrival received taps
    set lead [expr {$received - $arrival}]

    # Place the trial reads
    set trials {60 80 100 120 140 160 180 200 220 240 260 280}
    set reads {}
    set enables {}
    set schedule {}
    set j 0
    foreach x $trials {
        set shift [expr {(1 + 4 * $j) * $period}]
        lappend reads [expr {$first + $shift + $x - $lead}]
        lappend enables [expr {1 + 4 * $j}]
        lappend schedule "[expr {$ck_first_rise_ps + $period + $shift}] $x"
        incr j
    }
    set stop [expr {[lindex $reads end] + 2 * $period}]
    set deck [path_deck $run $folder window $bias [options reads $reads enables $enables cycles 1 \
        stop_ps $stop stages gate data window.txt]]
    bench::write_file [file join $folder schedule.txt] "[join $schedule \n]\n"
    run_all $folder [list $deck]
    set figures [measure [list window --vdd [dict get $run values vdd] \
        --schedule [file join $folder schedule.txt] --files [file join $folder window.txt]]]

    # Turn the passing leads into openings
    set low [expr {$lead - [dict get $figures lead_high_ps]}]
    set high [expr {$lead - [dict get $figures lead_low_ps]}]
    return [dict create tap_ps $taps window_low_ps [format %.1f $low] window_high_ps [format %.1f $high] \
        first_rise_ps $first ck_first_rise_ps $ck_first_rise_ps]
}
