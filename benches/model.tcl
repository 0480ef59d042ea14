#!/usr/bin/env tclsh
# Model bench

set model_here [file dirname [file normalize [info script]]]
source [file join $model_here common.tcl]
source [file join $model_here stimulus.tcl]
foreach model_part {delay_runs sampler_runs receiver_runs strobe_runs data_path_runs} {
    if {![file exists [file join $model_here $model_part.tcl]]} {
        bench::fail "model: benches/$model_part.tcl is missing, so the block runs cannot be made"
    }
    source [file join $model_here $model_part.tcl]
}

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable receiver_seeds {1 2 3 4 5 6 7 8}
    # One aperture run holds the byte's eight rise samplers, each with its own draw, so one seed gives eight mismatch samples
    variable sampler_seeds {1}
    variable strobe_seeds {1 2 3 4}
    variable table_seed 0
    variable strobe_entries 40
    variable deskew_entries 16
    variable fine_entry 1
    variable names {training_clocks centre_error_steps downward_error_steps gate_margin_ps
        margin_1e12_ui rj_ps dj_ps clipped_edges eye_width_ui_model eye_width_isi_ui_model
        eye_height_mv_model vref_v_model strobe_chain_drift_ps setup_margin_ps_model
        hold_margin_ps_model pulse_peak_error_pct pulse_shape_error_pct strobe_run_code
        strobe_insertion_first_ps strobe_insertion_steady_ps strobe_duty_error_first_ps
        strobe_duty_error_steady_ps strobe_duty_error_steady_min_ps strobe_duty_error_steady_max_ps
        trained_strobe_duty_error_steady_ps dq_delay_rise_min_ps dq_delay_rise_max_ps dq_delay_fall_min_ps
        dq_delay_fall_max_ps aperture_setup_rise_ps aperture_hold_rise_ps aperture_setup_fall_ps
        aperture_hold_fall_ps}
}

# Number of block runs at once
# MODEL_JOBS lowers it for development runs on a shared machine. The runs are the same decks
# whatever their number at once, so the figures do not move.
proc model::jobs {} {
    if {![info exists ::env(MODEL_JOBS)] || $::env(MODEL_JOBS) eq ""} {
        return 4
    }
    if {[info exists ::env(SIGNOFF_HEADER)]} {
        bench::fail "model: MODEL_JOBS is for development runs, not for sign-off"
    }
    if {![string is integer -strict $::env(MODEL_JOBS)] || $::env(MODEL_JOBS) < 1} {
        bench::fail "model: MODEL_JOBS must be a positive integer, got '$::env(MODEL_JOBS)'"
    }
    return $::env(MODEL_JOBS)
}

proc model::say {text} {
    bench::say "model: $text"
}

# Start a deck with the corner and the cells
proc model::deck_top {run title blocks} {
    variable root
    set text "$title\n.include [dict get $run header]\n.include [dict get $run netlist]\n"
    foreach block $blocks {
        append text ".include [file join $root spice $block.sp]\n"
    }
    append text ".param mismatch=0 wire_delay=[bench::wire WIRE_DELAY] wire_sampler=[bench::wire WIRE_SAMPLER]\n"
    return $text
}

# Measure the DQ high level, the termination and the bias point
proc model::levels {run folder} {
    set text [deck_top $run "* DQ levels, corner [dict get $run corner]" {channel}]
    bench::write_file [file join $folder levels_sources.sp] \
        "[code_source term_enable term_enable [dict get $run values vdd]]\n"
    append text ".include [bench::testbench model_levels]\n.end\n"
    bench::write_file [file join $folder levels.sp] $text
    set log [bench::ngspice $folder levels.sp 0]
    foreach {name pattern} {high {v\(high_pad\)} current {i\(vterm\)} bias {v\(bias_p\)}} {
        if {![regexp -line "^$pattern = (\[-+0-9.eE\]+)" $log -> value]} {
            bench::fail "model: no $name in [file join $folder levels.log]"
        }
        set found($name) $value
    }
    if {$found(current) <= 0 || $found(high) <= 0} {
        bench::fail "model: the termination carries no current ($found(current) A at $found(high) V)"
    }
    return [dict create high_v $found(high) termination_ohm [expr {$found(high) / $found(current)}] \
        bias_v $found(bias)]
}

# Measure the DQ path delay from the pad to the sampler inputs
# The path runs at deskew code 0 on its real neighbours, and every sent edge is returned under
# edges as {pad_crossing_ps rising delay_ps}.
proc model::dq_path {run folder levels} {
    set path [data_path_runs::edges $run $folder $levels]
    return [dict create dq_rise_delay_ps [dict get $path rise_delay_ps] \
        dq_fall_delay_ps [dict get $path fall_delay_ps] \
        rise_fall_difference_ps [dict get $path rise_fall_difference_ps] edges [dict get $path edges]]
}

# Simulate one DQ bit at the pad to check the model's pulse
proc model::pulse {run folder levels} {
    set vdd [dict get $run values vdd]
    set vref [expr {[dict get $levels high_v] / 2.0}]
    set text [deck_top $run "* DQ pulse at the pad, corner [dict get $run corner]" {channel}]
    set sources ".lib reference\nvref_source vref_source 0 $vref\n.endl\n"
    append sources ".lib dram\n[dq_driver dq dq_dram {1} 300 [dict get $run values vddq] 0]\n.endl\n"
    append sources ".lib termination\n[code_source term_enable term_enable $vdd]\n.endl\n"
    bench::write_file [file join $folder pulse_sources.sp] $sources
    append text ".ic v(vdd)=$vdd v(vref)=$vref v(bias_p)=[dict get $levels bias_v]\n"
    append text ".include [bench::testbench model_pulse]\n.end\n"
    bench::write_file [file join $folder pulse.sp] $text
    bench::ngspice $folder pulse.sp
    return [dict create path [file join $folder pulse.txt] start 300e-12]
}

# Measure the levels, the pulse at the pad and the DQ path, which need the levels
proc model::pads {run folder} {
    set levels [levels $run $folder]
    set pulse [pulse $run $folder $levels]
    set path [dq_path $run $folder $levels]
    return [dict create levels $levels pulse $pulse path $path]
}

# Run block runs side by side, each in its own tclsh
# parts is a list of names and commands, run in that order with at most slots at once, and the
# results come back as a dict by name. The runs share no state, so the CPU is that of running
# them in sequence, and the longest of them sets the wall time.
proc model::side_by_side {folder parts {slots 4}} {
    variable root
    set requests {}
    foreach {name command} $parts {
        set request [file join $folder part_$name.request]
        set result [file join $folder part_$name.result]
        file delete -force $result
        bench::write_file $request $command
        lappend requests "$request $result"
    }
    set script [file join $root benches model.tcl]
    set status [catch {exec sh -c "printf '%s\\n' \"\$1\" | xargs -P $slots -L 1 tclsh '$script' --part" \
        sh [join $requests \n] >@ stdout 2>@ stderr} message]
    set results {}
    foreach {name command} $parts {
        set path [file join $folder part_$name.result]
        if {![file exists $path]} {
            bench::fail "model: the block run $name left no result ($message)"
        }
        dict set results $name [bench::read_file $path]
    }
    if {$status} {
        bench::fail "model: a block run failed: $message"
    }
    return $results
}

# Data path edges as block file lines
proc model::edge_lines {path} {
    set text ""
    foreach edge [dict get $path edges] {
        if {[llength $edge] != 3} {
            bench::fail "model: DQ path edge '$edge' is not {pad_crossing_ps rising delay_ps}"
        }
        lassign $edge crossing rising delay
        if {![string is boolean -strict $rising]} {
            bench::fail "model: DQ path edge '$edge' has no rising flag"
        }
        append text "dq_edge $crossing [expr {$rising ? 1 : 0}] $delay\n"
    }
    if {[dict exists $path rise_fall_difference_ps]} {
        append text "dq_rise_fall_difference_ps [dict get $path rise_fall_difference_ps]\n"
    }
    return $text
}

# Pick the strobe code of the path run before training
# The lane case's centre is predicted from the eye, the data path and the
# nominal delay table, with an insertion from the gate run's pads to the gated
# strobe plus the line's own delay at code 0. The strobe driver is left out of
# that sum, so the run's code lands several steps above the trained one, and the
# model prints both.
proc model::strobe_code {run folder gate} {
    set placement [file join [dict get $run dir] gate_window placement.txt]
    if {![file exists $placement]} {
        bench::fail "model: the gate run left no $placement to time the strobe to the gate output"
    }
    if {[catch {exec python3 -m model.training --predict --blocks [file join $folder blocks_before_strobe.txt] \
            --gate-run $placement --first-rise-ps [dict get $gate first_rise_ps] \
            --vdd [dict get $run values vdd] 2>@ stderr} output]} {
        bench::fail "model: the strobe code prediction failed: $output"
    }
    foreach name {strobe_run_code strobe_insertion_estimate_ps} {
        if {![regexp -line "^$name = (\[-+0-9.eE\]+)$" $output -> value]} {
            bench::fail "model: the strobe code prediction printed no $name"
        }
        dict set result $name $value
    }
    if {![string is integer -strict [dict get $result strobe_run_code]]} {
        bench::fail "model: predicted strobe code '[dict get $result strobe_run_code]' is not a code"
    }
    return $result
}

# Measure every block figure the model needs and write them down
proc model::blocks {run folder} {
    variable receiver_seeds
    variable sampler_seeds
    variable strobe_seeds
    variable table_seed
    variable strobe_entries
    variable deskew_entries
    variable fine_entry
    set corner [dict get $run corner]
    set started [bench::cpu_seconds]

    # Measure the entries at fine 0 and the fine codes of one entry
    foreach {line entries} [list dqs_delay $strobe_entries dq_deskew $deskew_entries] {
        set codes {}
        for {set entry 0} {$entry < $entries} {incr entry} {
            lappend codes [expr {8 * $entry}]
        }
        for {set fine 1} {$fine < 8} {incr fine} {
            lappend codes [expr {8 * $fine_entry + $fine}]
        }
        set table_codes($line) [lsort -integer $codes]
    }

    # Start the longest runs first
    say "$corner: dqs_delay at [llength $table_codes(dqs_delay)] codes, nominal"
    say "$corner: sampler aperture at seeds $sampler_seeds"
    say "$corner: gate taps and window"
    say "$corner: dq_deskew at [llength $table_codes(dq_deskew)] codes, nominal"
    say "$corner: DQ levels and termination, one DQ bit at the pad and the DQ path to the sampler inputs"
    say "$corner: receiver figures at seeds $receiver_seeds"
    set parts [list \
        dqs_delay [list delay_runs::table $run dqs_delay $table_codes(dqs_delay) $table_seed] \
        aperture [list sampler_runs::aperture $run $sampler_seeds] \
        gate [list strobe_runs::gate $run] \
        dq_deskew [list delay_runs::table $run dq_deskew $table_codes(dq_deskew) $table_seed] \
        pads [list model::pads $run $folder] \
        receiver [list receiver_runs::figures $run $receiver_seeds]]
    set jobs [jobs]
    set strobe_runs::path_slots $jobs
    set results [side_by_side $folder $parts $jobs]
    foreach name {aperture gate receiver} {
        set $name [dict get $results $name]
    }
    foreach name {levels pulse path} {
        set $name [dict get $results pads $name]
    }
    set tables [dict create dqs_delay [dict get $results dqs_delay] dq_deskew [dict get $results dq_deskew]]

    set text "# block figures, corner $corner, from ngspice in this run\ncorner $corner\n"
    append text "vddq_v [dict get $run values vddq]\ncscale [dict get $run values cscale]\n"
    append text "termination_ohm [dict get $levels termination_ohm]\n"
    append text "input_cap_ff [dict get $receiver input_cap_ff]\n"
    append text "offset_sigma_mv [dict get $receiver offset_sigma_mv]\n"
    append text "setup_ps [dict get $aperture setup_ps]\nhold_ps [dict get $aperture hold_ps]\n"
    foreach name {setup_rise_ps hold_rise_ps setup_fall_ps hold_fall_ps} {
        if {[dict exists $aperture $name]} {
            append text "$name [dict get $aperture $name]\n"
        }
    }
    append text "dq_rise_delay_ps [dict get $path dq_rise_delay_ps]\n"
    append text "dq_fall_delay_ps [dict get $path dq_fall_delay_ps]\n"
    append text [edge_lines $path]
    foreach {line key} {dqs_delay strobe_delay dq_deskew deskew_delay} {
        dict for {code delays} [dict get $tables $line] {
            append text "$key $code [lindex $delays 0] [lindex $delays 1]\n"
        }
    }
    set taps [dict get $gate tap_ps]
    if {[llength $taps] != 16} {
        bench::fail "model: the gate run gave [llength $taps] tap delays, not 16"
    }
    append text "gate_tap_ps [join $taps { }]\n"
    append text "gate_window_ps [dict get $gate window_low_ps] [dict get $gate window_high_ps]\n"
    if {[dict exists $gate preamble_low_ps] && [dict exists $gate preamble_high_ps]} {
        append text "gate_preamble_ps [dict get $gate preamble_low_ps] [dict get $gate preamble_high_ps]\n"
    }
    bench::write_file [file join $folder blocks_before_strobe.txt] $text

    # Run the strobe path where the lane case should train
    set predicted [strobe_code $run $folder $gate]
    set code [dict get $predicted strobe_run_code]
    say "$corner: strobe path at code $code, predicted from an insertion estimate of\
        [dict get $predicted strobe_insertion_estimate_ps] ps, seeds $strobe_seeds"
    set strobe [strobe_runs::path $run $strobe_seeds $code]
    append text "strobe_run_code $code\n"
    foreach name {insertion_first_ps insertion_steady_ps duty_error_first_ps duty_error_steady_ps
            duty_error_first_min_ps duty_error_first_max_ps duty_error_steady_min_ps duty_error_steady_max_ps} {
        append text "strobe_$name [dict get $strobe $name]\n"
    }
    bench::write_file [file join $folder blocks.txt] $text
    say "$corner: block runs took [format %.0f [expr {[bench::cpu_seconds] - $started}]] CPU s"
    return [dict create blocks [file join $folder blocks.txt] pulse $pulse]
}

# Run the block runs, the eye and the trainer on every skew case
# Returns a dict of the figures, the lane case's trained codes under lane,
# and the printed figure lines under lines.
proc model::run {run} {
    variable root
    variable names
    set here [pwd]
    cd $root
    set folder [file normalize [file join [dict get $run dir] model]]
    file mkdir $folder
    bench::spiceinit $folder
    set trainer [file join $root build logic tb_train.vvp]
    if {![file exists $trainer]} {
        bench::fail "model: $trainer is missing (make logic-build)"
    }
    set measured [blocks $run $folder]

    set status [catch {exec python3 -m model.training --blocks [dict get $measured blocks] \
        --folder $folder --trainer $trainer --pulse [dict get $measured pulse path] \
        --pulse-start [dict get $measured pulse start] 2>@ stderr} output]
    cd $here
    set result [dict create lines $output lane {}]
    foreach line [split $output \n] {
        if {[regexp {^spread_(\w+) = (-?\d+)$} $line -> name value]} {
            dict set result lane $name $value
        } elseif {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    if {$status} {
        bench::print $output
        bench::fail "model: the statistical model or the trainer failed"
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            bench::fail "model: the statistical model printed no $name"
        }
    }
    return $result
}

# Run one block run for model::side_by_side
# Its result is written only when the run ends well.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]
        && [lindex $argv 0] eq "--part"} {
    lassign $argv option request result
    cd $model::root
    set value [uplevel #0 [bench::read_file $request]]
    bench::write_file $result $value
    exit 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set corner [expr {[llength $argv] > 0 ? [lindex $argv 0] : "tt"}]
    set run [bench::setup model $corner]
    cd $model::root
    set started [bench::cpu_seconds]
    set result [model::run $run]
    bench::print [dict get $result lines]
    bench::cost [expr {[bench::cpu_seconds] - $started}]
}
