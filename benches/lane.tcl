#!/usr/bin/env tclsh
# Lane bench

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $here stimulus.tcl]
foreach part {delay_runs strobe_runs merged_line} {
    if {![file exists [file join $here $part.tcl]]} {
        bench::fail "benches/$part.tcl is missing, so the lane deck cannot be written"
    }
    source [file join $here $part.tcl]
}

namespace eval lane {
    variable seed 1
    variable prbs_seed 0x7f
    variable history 8
    variable trailing 1
    variable skew_ps -40.0
    variable earliest_driven_ps 150.0
    variable ck_first_rise_ps
    variable launch_ps
    variable tail_ps 600.0
    variable aperture_seeds {1}
    variable aperture_names {setup_rise_ps hold_rise_ps setup_fall_ps hold_fall_ps}
    variable other_bits 7
    # One idle read of one burst at each of these mismatch seeds finds the seed with the largest
    # steady strobe duty error among the lane's own draws.
    variable duty_seeds {2 3 4}
    variable duty_seed_bursts 1
}

# Read the arguments
set corner tt
set development_codes ""
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments argument]
    switch -- $argument {
        --codes {
            set arguments [lassign $arguments development_codes]
        }
        default {
            set corner $argument
        }
    }
}
if {$development_codes eq "" && [info exists ::env(LANE_CODES)]} {
    set development_codes $::env(LANE_CODES)
}
set signoff [info exists ::env(SIGNOFF_HEADER)]
if {$signoff && $development_codes ne ""} {
    bench::fail "development codes are refused under sign-off; the lane takes its codes from the model"
}
foreach name {LANE_FOLDER LANE_SLICE LANE_NETLIST LANE_MISMATCH LANE_APERTURE LANE_READS LANE_BURSTS LANE_TOLERANCE
        LANE_DUTY_SEEDS} {
    if {$signoff && [info exists ::env($name)]} {
        bench::fail "$name is a development setting and is refused under sign-off"
    }
}

set run [bench::setup [expr {[info exists ::env(LANE_FOLDER)] ? "lane/$::env(LANE_FOLDER)" : "lane"}] $corner]
set corner [dict get $run corner]
set dir [dict get $run dir]
set vdd [dict get $run values vdd]
set vddq [dict get $run values vddq]
set root $bench::root
cd $root
set started [bench::cpu_seconds]
set script_started [clock seconds]
set reads [expr {[info exists ::env(LANE_READS)] ? $::env(LANE_READS) : 4}]
if {![string is integer -strict $reads] || $reads < 2} {
    bench::fail "the lane needs at least 2 reads, one from each start, got LANE_READS '$reads'"
}
set bursts [expr {[info exists ::env(LANE_BURSTS)] ? $::env(LANE_BURSTS) : 2}]
if {[info exists ::env(LANE_DUTY_SEEDS)]} {
    set lane::duty_seeds $::env(LANE_DUTY_SEEDS)
}
foreach seed $lane::duty_seeds {
    if {![string is integer -strict $seed] || $seed < 1 || $seed == $lane::seed || [llength [lsearch -all $lane::duty_seeds $seed]] > 1} {
        bench::fail "LANE_DUTY_SEEDS takes distinct seeds from 1 other than $lane::seed, got '$lane::duty_seeds'"
    }
}
set tolerance [expr {[info exists ::env(LANE_TOLERANCE)] ? $::env(LANE_TOLERANCE) : "fast"}]
set slice_deck [file normalize [expr {[info exists ::env(LANE_SLICE)] ? $::env(LANE_SLICE) : [file join $root spice slice.sp]}]]
set netlist [file normalize [expr {[info exists ::env(LANE_NETLIST)] ? $::env(LANE_NETLIST) : [dict get $run netlist]}]]
set mismatch [expr {[info exists ::env(LANE_MISMATCH)] ? $::env(LANE_MISMATCH) : 1}]
if {!$mismatch && [llength $lane::duty_seeds]} {
    bench::say "lane: mismatch is off, so the reads at seeds [join $lane::duty_seeds {, }] are left out"
    set lane::duty_seeds {}
}
set jobs [expr {[info exists ::env(LANE_JOBS)] ? $::env(LANE_JOBS) : $reads + [llength $lane::duty_seeds]}]
set wire_delay [bench::wire WIRE_DELAY]
set wire_sampler [bench::wire WIRE_SAMPLER]

set header [bench::seedless_header $run]

# Take a 1 ps step on the fast models
# At 2 ps two ff reads stopped with "timestep too small" where the DQ receiver output fell to its
# idle level after the burst, under KLU and sparse alike. A 1 ps step ran them for about 17 % more CPU.
set max_step_ps [bench::max_step_ps $header]
bench::say "lane: maximum time step $max_step_ps ps"

# Codes from the model, or development codes
# The transistor DQ is bit 0 of the spread skew case (-40 ps), so the lane
# takes strobe_code, deskew_code_0 and the gate setting of that case.
proc lane::from_model {run} {
    set path [file join $bench::root benches model.tcl]
    if {![file exists $path]} {
        bench::fail "benches/model.tcl is missing, so the lane has no trained codes"
    }
    if {[catch {uplevel #0 [list source $path]} message]} {
        bench::fail "benches/model.tcl does not load: $message"
    }
    if {[info commands ::model::run] eq ""} {
        bench::fail "benches/model.tcl defines no model::run, so the lane has no trained codes"
    }
    set result [::model::run $run]
    if {![dict exists $result lane]} {
        bench::fail "model::run returned no trained codes of the spread skew case"
    }
    set trained [dict get $result lane]
    set codes {}
    foreach {key name} {strobe_code strobe_code deskew_code deskew_code_0 gate_cycle gate_cycle
            gate_half gate_half gate_tap gate_tap} {
        if {![dict exists $trained $name] || ![string is integer -strict [dict get $trained $name]]} {
            bench::fail "model::run gave no $name of the spread skew case (got '$trained')"
        }
        dict set codes $key [dict get $trained $name]
    }
    foreach name {eye_width_isi_ui_model eye_width_ui_model eye_height_mv_model
            setup_margin_ps_model hold_margin_ps_model} {
        if {![dict exists $result $name] || ![string is double -strict [dict get $result $name]]} {
            bench::fail "model::run gave no $name, so the model cannot be compared with the transistors"
        }
    }
    return [dict create codes $codes model $result]
}

set model_arguments {}
if {$development_codes ne ""} {
    set codes {}
    foreach key {strobe_code deskew_code gate_cycle gate_half gate_tap} {
        if {[catch {dict get $development_codes $key} value] || ![string is integer -strict $value]} {
            bench::fail "development codes need an integer $key, got '$development_codes'"
        }
        dict set codes $key $value
    }
    set code_source "development codes, not trained"
} else {
    set trained [lane::from_model $run]
    set codes [dict get $trained codes]
    set model_result [dict get $trained model]
    # Compare widths with the model's interference-only eye, because the
    # transistor run has no jitter source. The eye with the assumed DJ is printed beside it.
    foreach {option name} {--model-width-ui eye_width_isi_ui_model --model-width-dj-ui eye_width_ui_model
            --model-height-mv eye_height_mv_model --model-setup-ps setup_margin_ps_model
            --model-hold-ps hold_margin_ps_model} {
        lappend model_arguments $option [dict get $model_result $name]
    }
    set code_source "trained on the model, spread skew case bit 0"

    # Print the model's strobe-path duty errors under names of their own, because the lane measures its own
    bench::print [regsub -all -line {^(strobe_duty_error_(?:first|steady)(?:_min|_max)?_ps) =} \
        [dict get $model_result lines] {model_\1 =}]
}
bench::say "lane $corner: strobe code [dict get $codes strobe_code], deskew code [dict get $codes deskew_code],\
    gate cycle [dict get $codes gate_cycle] half [dict get $codes gate_half] tap [dict get $codes gate_tap] ($code_source)"

# Setup and hold of each sampler at this corner
# The model's block runs measure them with sampler_runs::aperture in this same
# script, so their figures are read back from its block file of this run.
set blocks_file [file join $dir model blocks.txt]
if {[info exists ::env(LANE_APERTURE)]} {
    if {[llength $::env(LANE_APERTURE)] != 4} {
        bench::fail "LANE_APERTURE takes four numbers ([join $lane::aperture_names {, }]), got '$::env(LANE_APERTURE)'"
    }
    foreach name $lane::aperture_names value $::env(LANE_APERTURE) {
        dict set sampler_aperture $name $value
    }
    set aperture_source "development figures from LANE_APERTURE"
} elseif {[info exists model_result]} {
    if {![file exists $blocks_file] || [file mtime $blocks_file] < $script_started} {
        bench::fail "the model wrote no block file $blocks_file in this run, so the samplers' own apertures are unknown"
    }
    set text [bench::read_file $blocks_file]
    foreach name $lane::aperture_names {
        if {![regexp -line "^$name (\\S+)\$" $text -> value]} {
            bench::fail "the model's block file $blocks_file holds no $name, so that sampler's own aperture is unknown"
        }
        dict set sampler_aperture $name $value
    }
    set aperture_source "sampler_runs::aperture in the model's block runs of this run"
} else {
    if {![llength [info commands ::sampler_runs::aperture]]} {
        set path [file join $root benches sampler_runs.tcl]
        if {![file exists $path]} {
            bench::fail "benches/sampler_runs.tcl is missing, so the sampler's own setup and hold are unknown"
        }
        uplevel #0 [list source $path]
    }
    set aperture [::sampler_runs::aperture $run $lane::aperture_seeds]
    foreach name $lane::aperture_names {
        if {![dict exists $aperture $name]} {
            bench::fail "sampler_runs::aperture gave no $name"
        }
        dict set sampler_aperture $name [dict get $aperture $name]
    }
    set aperture_source "sampler_runs::aperture, seeds $lane::aperture_seeds"
}
dict for {name value} $sampler_aperture {
    if {![string is double -strict $value]} {
        bench::fail "sampler $name must be a number, got '$value'"
    }
}
bench::say "lane $corner: sampler setup and hold [join [lmap {name value} $sampler_aperture {format "%s %.2f" $name $value}] {, }] ($aperture_source)"

# Take the controller timing of the gate runs
# The trained gate_cycle counts ck cycles in the strobe path runs' own
# reference, so the lane keeps their ck phase and read_enable launch, places
# its first compared DQS_t rise a whole number of ck cycles after theirs, and
# launches read_enable that many cycles later.
foreach name {period ck_first_rise_ps first_rise_ps launch_ps} {
    if {![info exists strobe_runs::$name]} {
        bench::fail "benches/strobe_runs.tcl sets no $name, so the gate timing of the lane is unknown"
    }
}
set lane::ck_first_rise_ps $strobe_runs::ck_first_rise_ps
set lane::launch_ps $strobe_runs::launch_ps

# Find the operating points
# The run starts from initial conditions (uic), because the cross-coupled
# delay chains and the latches have no unique operating point. The bias nodes
# settle in nanoseconds through their filter capacitors, so they start at
# their operating points. DQ is driven high and low through the driver,
# channel and termination of this corner to place vref at its mid-swing.
bench::write_file [file join $dir levels_sources.sp] "[code_source term_enable term_enable $vdd]\n"
set handle [open [file join $dir levels.sp] w]
puts $handle "Venra lane operating points, corner $corner"
puts $handle ".include $header"
puts $handle ".include [dict get $run netlist]"
puts $handle ".include [file join $root spice channel.sp]"
puts $handle ".param mismatch=0 wire_delay=$wire_delay wire_sampler=$wire_sampler"
puts $handle ".include [bench::testbench lane_levels]\n.end"
close $handle
set log [bench::ngspice $dir levels.sp 0]
foreach name {bias_p high_pad low_pad} {
    if {![regexp -line "^v\\($name\\) = (\[-+0-9.eE\]+)" $log -> value]} {
        bench::fail "no operating point of $name in [file join $dir levels.log]"
    }
    set point($name) $value
}
set bias_p $point(bias_p)
set vref [expr {($point(high_pad) + $point(low_pad)) / 2.0}]
bench::figure dq_high_v [format %.4f $point(high_pad)]
bench::figure dq_low_v [format %.4f $point(low_pad)]
bench::figure vref_v [format %.4f $vref]
bench::say "lane $corner: receiver bias at [format %.4f $bias_p] V"

# Pattern: PRBS7 in reads of seamless bursts, half of them from an idle DQ
# A seamless read drives the history bits that precede it in the stream and
# the bit that follows it, so every compared bit and both its edges see the
# ISI of one unbroken stream. An odd read starts from an idle DQ instead: the
# DRAM driver is off and the termination holds DQ at 0 V until the read's
# preamble, as after any gap between reads.
set count [expr {16 * $bursts}]
set cycle_shift 0
while {$strobe_runs::first_rise_ps + $cycle_shift * $strobe_runs::period - $lane::history * $stimulus::ui_ps
        < $lane::earliest_driven_ps} {
    incr cycle_shift
}
set first_compared_ps [expr {$strobe_runs::first_rise_ps + $cycle_shift * $strobe_runs::period}]
set lane::first_driven_ps [expr {$first_compared_ps - $lane::history * $stimulus::ui_ps}]
# Leave room after the last bit for the strobe code's delay at ss and the word clock.
set stop_ps [expr {$first_compared_ps + ($count + $lane::trailing) * $stimulus::ui_ps + $lane::tail_ps
    + 2.0 * [dict get $codes strobe_code]}]
set read_cycle [expr {[dict get $codes gate_cycle] + $cycle_shift}]

# Turn the DRAM's DQ driver on with the DQS preamble, one strobe cycle ahead of
# bit 0, driving low. The line is at 0 V already, so bit 0 is the first edge it sees.
set lane::idle_enable_ps [expr {$first_compared_ps + $lane::skew_ps - 2.0 * $stimulus::ui_ps}]
proc lane::start {index} {
    return [expr {$index % 2 ? "idle" : "seamless"}]
}

# Power the receivers down between reads
# A read from idle drops power_down in the middle of the preamble, 2.5 ck cycles after the launch
# of a read_enable trained to gate_cycle 0, so (2.5 - gate_cycle) cycles after the lane's own
# read_enable. The preamble sits at a fixed time after ck cycle 0, while read_enable moves with
# the trained gate_cycle. power_down rises again two ck cycles after the burst's last cycle, past
# the postamble. A seamless read keeps the receivers on.
namespace eval lane {
    variable power_down_fall_cycles 2.5
    variable power_down_rise_cycles 2
}
proc lane::power_down_source {start vdd bursts stop} {
    global read_cycle codes
    variable ck_first_rise_ps
    variable launch_ps
    variable power_down_fall_cycles
    variable power_down_rise_cycles
    if {$start ne "idle"} {
        return [code_source power_down power_down 0]
    }
    set base [expr {$ck_first_rise_ps + ($read_cycle - [dict get $codes gate_cycle]) * $strobe_runs::period + $launch_ps}]
    set fall [expr {$base + $power_down_fall_cycles * $strobe_runs::period}]
    set rise [expr {$fall + (8 * $bursts + $power_down_rise_cycles) * $strobe_runs::period}]
    if {$rise > $stop - 100} {
        bench::fail "power_down would rise at [format %.0f $rise] ps, too near the read's end at [format %.0f $stop] ps"
    }
    return [code_source power_down power_down $vdd [list [list $fall 0] [list $rise $vdd]]]
}

# Return the initial levels of the receivers' power-down nodes
# From 0 V the tail gates and charge stores would pull the biases down by tens of mV, which
# take nanoseconds to recover, so they start where the read's first power_down level holds them.
proc lane::power_down_ic {start vdd bias} {
    if {$start eq "idle"} {
        set levels [list power_down $vdd awake 0 tail_gate $vdd comp 0]
    } else {
        set levels [list power_down 0 awake $vdd tail_gate $bias comp $bias]
    }
    set text ".ic v(power_down)=[dict get $levels power_down]"
    foreach receiver {xdq_receiver xdqs_receiver} {
        foreach node {awake tail_gate comp} {
            append text " v(xslice.$receiver.$node)=[dict get $levels $node]"
        }
    }
    return $text
}

# Bits driven in one read of the PRBS7 stream
# Read 3 starts at the first 01 of its stretch instead, so that the fall sampler takes the first 1
# after an idle DQ, which read 1 (001) gives the rise sampler.
proc lane::read_bits {index count} {
    variable prbs_seed
    variable history
    variable trailing
    if {$index != 3} {
        return [prbs7_read $prbs_seed $count $index $history $trailing]
    }
    set period [prbs7 $prbs_seed 127]
    set first [expr {$index * $count}]
    for {set shift 0} {$shift < 127} {incr shift} {
        set position [expr {$first + $shift}]
        if {[lindex $period [expr {$position % 127}]] == 0 && [lindex $period [expr {($position + 1) % 127}]] == 1} {
            break
        }
    }
    return [prbs7_read $prbs_seed 1 [expr {$first + $shift}] $history [expr {$count - 1 + $trailing}]]
}

# Deck of one read, at the lane's own seed and burst count unless others are given
proc lane::write_deck {path driven start {seed ""} {bursts ""}} {
    global corner root header run wire_delay wire_sampler vdd vddq bias_p vref
    global codes stop_ps first_compared_ps read_cycle slice_deck tolerance netlist mismatch max_step_ps merged
    if {$seed eq ""} {
        set seed $lane::seed
    }
    if {$bursts eq ""} {
        set bursts $::bursts
    }
    set stop [expr {$stop_ps - 16 * ($::bursts - $bursts) * $stimulus::ui_ps}]
    variable skew_ps
    variable first_driven_ps
    variable ck_first_rise_ps
    variable idle_enable_ps

    set deck [open $path w]
    puts $deck "Venra lane, PRBS7 through the channel, corner $corner"
    puts $deck ".option seed=$seed"
    puts $deck ".include $header"
    puts $deck ".include $netlist"
    foreach block {channel match_delay dq_deskew dqs_delay dqs_gate deserializer} {
        if {[dict exists $merged $block]} {
            puts $deck ".include [lindex [dict get $merged $block] 0]"
        } else {
            puts $deck ".include [file join $root spice $block.sp]"
        }
    }
    puts $deck [merged_line::copies $netlist strobe_load $lane::other_bits]
    puts $deck ".include $slice_deck"
    puts $deck ".param mismatch=$mismatch wire_delay=$wire_delay wire_sampler=$wire_sampler"
    # Integrate with the trapezoidal rule. Gear stalled some ff reads for an
    # hour where the trapezoidal rule took ten minutes, with the same figures.
    if {$tolerance eq "fast"} {
        puts $deck ".option method=trap abstol=1e-10 klu"
    } else {
        puts $deck ".option method=trap"
    }

    # Write the read's sources: reference, DRAM drivers and controller
    set sources ".lib reference\nvref_source vref_source 0 [format %.6f $vref]\n.endl\n.lib dram\n"
    if {$start eq "idle"} {
        append sources "[dq_driver dq dq_dram $driven $first_driven_ps $vddq $skew_ps $idle_enable_ps]\n"
    } else {
        append sources "[dq_driver dq dq_dram $driven $first_driven_ps $vddq $skew_ps]\n"
    }
    append sources "[dqs_driver dqs_t dqs_c dqs_t_dram dqs_c_dram $bursts $first_compared_ps $vddq]\n.endl\n"
    append sources ".lib controller\n[clock_source ck ck $ck_first_rise_ps $vdd]\n"
    append sources "[read_enable_source read_enable read_enable $ck_first_rise_ps $read_cycle [expr {8 * $bursts}] $vdd \
        $lane::launch_ps]\n"
    append sources "[code_source half half [expr {[dict get $codes gate_half] * $vdd}]]\n"
    append sources "[code_source term_enable term_enable $vdd]\n"
    append sources "[power_down_source $start $vdd $bursts $stop]\n"
    set strobe_nodes {}
    for {set i 0} {$i < 9} {incr i} {
        lappend strobe_nodes strobe_code$i
    }
    set deskew_nodes {}
    for {set i 0} {$i < 7} {incr i} {
        lappend deskew_nodes deskew_code$i
    }
    append sources "[code_bus gate_tap {gate_tap0 gate_tap1 gate_tap2 gate_tap3} [dict get $codes gate_tap] $vdd]\n"
    append sources "[code_bus strobe_code $strobe_nodes [dict get $codes strobe_code] $vdd]\n"
    append sources "[code_bus deskew_code $deskew_nodes [dict get $codes deskew_code] $vdd]\n.endl\n"
    bench::write_file [file join [file dirname $path] lane_sources.sp] $sources

    # Start the supplies, the reference and the bias nodes at their levels
    puts $deck ".ic v(vdd_dq)=$vdd v(vdd_dqs)=$vdd v(vdd_other)=$vdd v(vref)=[format %.6f $vref]"
    puts $deck ".ic v(xslice.bias_dq)=$bias_p v(xslice.bias_dqs)=$bias_p"
    puts $deck [power_down_ic $start $vdd $bias_p]
    # Start the gate in its idle state, because from all nodes at 0 V its tap
    # chain can assert the enable for a few hundred ps.
    puts $deck [strobe_runs::gate_idle xslice.xgate $vdd]
    # Start the delay chains at their idle levels, because from the supply ramp
    # they settle from the top for about 700 ps at ss.
    foreach {path line} {xslice.xstrobe_delay dqs_delay xslice.xdeskew dq_deskew xslice.xmatch match_delay} {
        set span [expr {[dict exists $merged $line] ? [lindex [dict get $merged $line] 1] : {}}]
        puts $deck ".ic [merged_line::idle [delay_runs::idle $path $line $vdd] $path $span]"
    }
    puts $deck ".include [bench::testbench lane]"
    puts $deck "\n.control"
    puts $deck "tran 1p ${stop}p 0 ${max_step_ps}p uic"
    set probes {
        sampler_d xslice.sampler_d sampler_d_b xslice.sampler_d_b receiver_in dq_pad receiver_vref vref
        q_rise xslice.q_rise q_fall xslice.q_fall sample_rise xslice.xdeserializer.sample_rise
        load xslice.xdeserializer.load
        termination_v dq_pad strobe xslice.strobe strobe_b xslice.strobe_b gate_open xslice.gate_open
        strobe_received xslice.strobe_received strobe_gated xslice.strobe_gated
        strobe_delayed xslice.strobe_delayed strobe_delayed_b xslice.strobe_delayed_b dq_received xslice.dq_received
        dq_received_b xslice.dq_received_b dq_matched xslice.dq_matched dq_matched_b xslice.dq_matched_b
    }
    foreach {name node} $probes {
        puts $deck "let $name = v($node)"
    }
    puts $deck "let i_vdd_dq = i(vdd_dq)"
    puts $deck "let i_vdd_dqs = i(vdd_dqs)"
    puts $deck "let termination_i = i(vterm)"
    puts $deck "let power_down = v(power_down)"
    puts $deck "let dqs_in = v(dqs_t_pad) - v(dqs_c_pad)"
    puts $deck "set wr_singlescale"
    puts $deck "set wr_vecnames"
    puts $deck "linearize"
    set vectors {word0 word1 word2 word3 word4 word5 word6 word7 word_first word_clock i_vdd_dq i_vdd_dqs termination_i}
    foreach {name node} $probes {
        lappend vectors $name
    }
    lappend vectors power_down dqs_in
    puts $deck "wrdata lane.txt [join $vectors { }]"
    puts $deck "rusage time totiter traniter tranpoints trancuriters"
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
}

# Merge the delay lines' idle stages at the read's codes
set merged {}
foreach {line key} {dqs_delay strobe_code dq_deskew deskew_code} {
    dict set merged $line [merged_line::write $netlist $line [dict get $codes $key] $dir]
    set span [lindex [dict get $merged $line] 1]
    if {[llength $span]} {
        bench::say "lane $corner: $line stages [lindex $span 1] to [lindex $span 2] merged above entry [lindex $span 0]"
    }
}

# Write the sources without breakpoints
# The block runs above keep theirs. At ss the PWL and PULSE corners cost a read about a tenth of
# its CPU in restarted steps, and without them its edges moved by 0.15 ps at most.
set stimulus::breakpoints 0

# Write one folder per read
set folders {}
set reads_given {}
for {set index 0} {$index < $reads} {incr index} {
    set folder [file join $dir read$index]
    file mkdir $folder
    file delete -force [file join $folder lane.txt] [file join $folder lane.log]
    bench::spiceinit $folder
    set driven [lane::read_bits $index $count]
    set start [lane::start $index]
    if {$start eq "idle"} {
        set driven [lreplace $driven 0 [expr {$lane::history - 1}] {*}[lrepeat $lane::history 0]]
    }
    set handle [open [file join $folder bits.txt] w]
    puts $handle [join $driven \n]
    close $handle
    lane::write_deck [file join $folder lane.sp] $driven $start
    lappend folders $folder
    lappend reads_given [file join $folder lane.txt]:[file join $folder bits.txt]:$start
}

# Write one idle read at each duty seed, on the first burst of read 1's bits
set seed_count [expr {16 * $lane::duty_seed_bursts}]
set seed_runs {}
foreach seed $lane::duty_seeds {
    set folder [file join $dir seed$seed]
    file mkdir $folder
    file delete -force [file join $folder lane.txt] [file join $folder lane.log]
    bench::spiceinit $folder
    set driven [prbs7_read $lane::prbs_seed $seed_count [expr {$count / $seed_count}] $lane::history $lane::trailing]
    set driven [lreplace $driven 0 [expr {$lane::history - 1}] {*}[lrepeat $lane::history 0]]
    bench::write_file [file join $folder bits.txt] "[join $driven \n]\n"
    lane::write_deck [file join $folder lane.sp] $driven idle $seed $lane::duty_seed_bursts
    lappend folders $folder
    lappend seed_runs --seed-run $seed:[file join $folder lane.txt]:[file join $folder bits.txt]:idle
}

# Run the reads side by side
bench::say "lane $corner: [expr {$reads * $count}] PRBS7 bits (seed $lane::prbs_seed) in $reads reads of $bursts bursts,\
    the even reads seamless after $lane::history history bits from [format %.0f $lane::first_driven_ps] ps,\
    the odd ones from an idle DQ driven from [format %.0f $lane::idle_enable_ps] ps, read_enable in ck cycle $read_cycle, DQ skew $lane::skew_ps ps, [expr {$mismatch ? "mismatch seed $lane::seed" : "mismatch off"}],\
    [format %.1f [expr {$stop_ps / 1000.0}]] ns a read, [expr {[llength $lane::duty_seeds] ? "one idle read of $lane::duty_seed_bursts burst at each of seeds [join $lane::duty_seeds {, }]," : ""}] $jobs at once"
set status [bench::ngspice_runs [lmap folder $folders {list $folder lane.sp}] $jobs]
foreach folder $folders {
    set text [bench::read_file [file join $folder lane.log]]
    if {![file exists [file join $folder lane.txt]]} {
        bench::fail "ngspice wrote no waveform table in $folder"
    }
    set solver unknown
    regexp -line {Using (\S+)[^\n]*as Direct Linear Solver} $text -> solver
    set read_cpu unknown
    regexp -line {Total analysis time \(seconds\) = ([0-9.]+)} $text -> read_cpu
    set iterations unknown
    regexp -line {Transient iterations = ([0-9]+)} $text -> iterations
    set points unknown
    regexp -line {Transient timepoints = ([0-9]+)} $text -> points
    bench::say "lane $corner: [file tail $folder] done, solver $solver, analysis $read_cpu s, $iterations iterations over $points time points"
}
if {$status} {
    bench::fail "a lane read failed"
}

# Figures
foreach key {strobe_code deskew_code gate_cycle gate_half gate_tap} {
    bench::figure $key [dict get $codes $key]
}
bench::print "lane codes from: $code_source"
bench::print "receiver eye: v(dq_pad) against v(vref); sampler eye: v(xslice.sampler_d) against v(xslice.sampler_d_b)"
set command [list python3 -m measure.lane_measure {*}$reads_given --vdd $vdd \
    --first-bit [expr {($lane::first_driven_ps + $lane::skew_ps) * 1e-12}] \
    --history $lane::history --trailing $lane::trailing --seed $lane::seed {*}$seed_runs]
# Ask for the first 1 after idle on both samplers where read 3 gives the fall sampler its own
if {$reads >= 4} {
    lappend command --idle-first-both
}
foreach name $lane::aperture_names {
    lappend command --sampler-[string map {_ps "" _ -} $name]-ps [dict get $sampler_aperture $name]
}
lappend command {*}$model_arguments
if {[catch {exec {*}$command 2>@ stderr} output]} {
    bench::print $output
    bench::fail "lane measurement failed"
}
bench::print $output
bench::cost [expr {[bench::cpu_seconds] - $started}]
