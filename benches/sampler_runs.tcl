# Sampler block runs

if {![namespace exists ::receiver_runs]} {
    source [file join [file dirname [info script]] receiver_runs.tcl]
}

namespace eval sampler_runs {
    variable period 250e-12
    variable edge 20e-12
    variable first_clock 600e-12
    variable warm_cycles 4
    variable gap_cycles 3
    # Samplers under test on each phase
    # Four of each keep the run as costly as eight of one phase, because the fall samplers
    # double the deck's devices: eight of each took 172 against 93 CPU s at ss.
    variable bits 4
    variable step 1.5e-12

    # Data leads and lags over the sampling edge at the sampler pins (ps), largest first
    variable setup_leads {24 2 0 -2 -4 -6}
    variable hold_lags {30 20 17 14 12 10 8 6 4}
}

# Return a PWL that steps between 0 and vdd at the given times, from the given start level
proc sampler_runs::steps {times start_high} {
    variable edge
    set level $start_high
    set points [list 0 [expr {$level ? "{vdd}" : 0}]]
    foreach time [lsort -real $times] {
        set from [expr {$level ? "{vdd}" : 0}]
        set level [expr {!$level}]
        set to [expr {$level ? "{vdd}" : 0}]
        lappend points [format %.6g [expr {$time - $edge / 2}]] $from [format %.6g [expr {$time + $edge / 2}]] $to
    }
    return "pwl([join $points { }])"
}

# Write one aperture deck on the testbench of four samplers a phase
# One run holds four mismatch samples of each phase, and the fall samplers' data comes half a period
# after the rise samplers', so both phases are swept in one run.
proc sampler_runs::deck {run folder name seed mismatch bits clock_times data_times fall_times stop} {
    variable step
    if {$bits != 4} {
        bench::fail "the sampler testbench holds 4 samplers a phase, not $bits"
    }
    set text "* Sampler aperture, $name\n[bench::header_text [dict get $run header]]\n"
    if {$seed ne ""} {
        append text ".option seed=$seed\n"
    }
    append text ".param mismatch=$mismatch wire_delay=[bench::wire WIRE_DELAY] wire_sampler=[bench::wire WIRE_SAMPLER]\n"
    append text ".include [dict get $run netlist]\n"
    append text ".option abstol=1e-10 method=trap\n"

    set falls [lmap time $clock_times {expr {$time + $receiver_runs::unit}}]
    set sources "vclock clock_last 0 [steps [concat $clock_times $falls] 1]\n"
    append sources "vclock_b clock_last_b 0 [steps [concat $clock_times $falls] 0]\n"
    bench::write_file [file join $folder strobe_sources.sp] $sources
    set sources "vdata data_source 0 [steps $data_times 0]\nvdata_b data_source_b 0 [steps $data_times 1]\n"
    append sources "vdata_fall data_fall_source 0 [steps $fall_times 0]\n"
    append sources "vdata_fall_b data_fall_source_b 0 [steps $fall_times 1]\n"
    bench::write_file [file join $folder data_sources.sp] $sources
    append text ".include [bench::testbench sampler_aperture]\n"
    append text ".control
set wr_singlescale
set wr_vecnames
tran [format %.3g $step] [format %.6g $stop] 0 [format %.3g $step] uic
let clock = v(strobe)
let clock_b = v(strobe_b)
let source = v(data_source)
let clock_source = v(clock_last)
let clock_b_source = v(clock_last_b)
"
    set names {clock clock_b source clock_source clock_b_source}
    for {set bit 0} {$bit < $bits} {incr bit} {
        append text "let data$bit = v(d$bit) - v(d_b$bit)\nlet sampled$bit = v(q$bit)\n"
        append text "let data_fall$bit = v(fall_d$bit) - v(fall_d_b$bit)\nlet sampled_fall$bit = v(fall_q$bit)\n"
        lappend names data$bit sampled$bit data_fall$bit sampled_fall$bit
    }
    append text "wrdata $name.txt $names\n.endc\n.end\n"
    bench::write_file [file join $folder $name.sp] $text
}

# Measure the path delays from the sources to the sampler pins, at nominal
proc sampler_runs::calibrate {run folder} {
    variable period
    variable first_clock
    variable bits
    set clock_times {}
    set data_times {}
    for {set cycle 0} {$cycle < 5} {incr cycle} {
        set time [expr {$first_clock + $cycle * $period}]
        lappend clock_times $time
        lappend data_times [expr {$time + $period / 2}]
    }
    set stop [expr {$first_clock + 5 * $period + 100e-12}]
    set fall_times [lmap time $data_times {expr {$time + $period / 2}}]
    deck $run $folder calibration "" 0 $bits $clock_times $data_times $fall_times $stop
    bench::ngspice $folder calibration.sp 1 1
    set command [list python3 [file join $bench::root measure receiver_measure.py] paths \
        [file join $folder calibration.txt] --vdd [dict get $run values vdd] \
        --start [expr {$first_clock + 2 * $period}]]
    if {[catch {exec {*}$command 2>@ stderr} output]} {
        bench::fail "sampler path measurement: $output"
    }
    set delays [dict create]
    foreach line [split $output "\n"] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            bench::fail "sampler path measurement printed '$line'"
        }
        dict set delays $name $value
    }
    return $delays
}

# Return setup and hold of the rise and the fall samplers, setup_ps and hold_ps the worse of both,
# and clock to q, each the worst over both levels and the seeds
proc sampler_runs::aperture {run seeds} {
    variable period
    variable first_clock
    variable warm_cycles
    variable gap_cycles
    variable setup_leads
    variable hold_lags
    variable bits
    if {![llength $seeds]} {
        bench::fail "the sampler aperture needs at least one seed"
    }
    set folder [file join [dict get $run dir] sampler]
    file mkdir $folder
    bench::spiceinit $folder
    foreach path [glob -nocomplain -directory $folder *.txt] {
        file delete $path
    }

    bench::say "sampler: path delays at nominal"
    set delays [calibrate $run $folder]
    set clock_delay [expr {[dict get $delays clock_ps] * 1e-12}]
    set clock_b_delay [expr {[dict get $delays clock_b_ps] * 1e-12}]
    set rise_delay [expr {[dict get $delays data_rise_ps] * 1e-12}]
    set fall_delay [expr {[dict get $delays data_fall_ps] * 1e-12}]

    # Plan the data edges of each cycle: each lead for both levels, then each lag for both levels
    # Every test is followed by a cycle that restores the state the next test needs, so a failed
    # decision never hides the next one. In the setup sweep that cycle holds the data still, and in the
    # hold sweep it moves the data twice, half a cycle either side of its clock.
    set half [expr {$period / 2}]
    set cycles [lrepeat $warm_cycles [list $half]]
    foreach lead $setup_leads {
        set lead [expr {$lead * 1e-12}]
        lappend cycles [list $lead] {} [list $lead] {}
    }
    set setup_cycles [list $warm_cycles [llength $cycles]]

    # Move the data after the last clock of the gap, so the first hold test starts from the other level
    lappend cycles {*}[lrepeat [expr {$gap_cycles - 1}] [list $half]] [list -$half]
    set hold_first [llength $cycles]
    foreach lag $hold_lags {
        set lead [expr {-$lag * 1e-12}]
        lappend cycles [list $lead] [list $half -$half] [list $lead] [list $half -$half]
    }
    set hold_cycles [list $hold_first [llength $cycles]]
    lappend cycles [list $half]

    # Place the source edges so that each lead holds at the pins at nominal
    set clock_times {}
    set data_times {}
    set rising 1
    set cycle 0
    foreach edges $cycles {
        set clock [expr {$first_clock + $cycle * $period}]
        lappend clock_times $clock
        foreach lead $edges {
            set path [expr {$rising ? $rise_delay : $fall_delay}]
            lappend data_times [expr {$clock + $clock_delay - $lead - $path}]
            set rising [expr {!$rising}]
        }
        incr cycle
    }
    # Move the fall samplers' data with their clock, half a period and the strobe_b difference later
    set fall_times [lmap time $data_times {expr {$time + $period / 2 + $clock_b_delay - $clock_delay}}]
    set stop [expr {$first_clock + [llength $cycles] * $period + $period / 2 + 50e-12}]
    set windows {}
    foreach {first last} [concat $setup_cycles $hold_cycles] {
        lappend windows [expr {$first_clock + ($first - 0.5) * $period}] [expr {$first_clock + ($last - 0.5) * $period}]
    }

    set tables {}
    foreach seed $seeds {
        bench::say "sampler: aperture sweep, seed $seed"
        deck $run $folder seed_$seed $seed 1 $bits $clock_times $data_times $fall_times $stop
        bench::ngspice $folder seed_$seed.sp 1 1
        lappend tables [file join $folder seed_$seed.txt]
    }

    set command [list python3 [file join $bench::root measure receiver_measure.py] aperture {*}$tables \
        --bits $bits --vdd [dict get $run values vdd] --period $period \
        --tests [expr {2 * [llength $setup_leads]}] [expr {2 * [llength $hold_lags]}] \
        --setup-window {*}[lrange $windows 0 1] --hold-window {*}[lrange $windows 2 3]]
    if {[catch {exec {*}$command 2>@ stderr} output]} {
        bench::fail "sampler aperture measurement: $output"
    }
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            bench::fail "sampler aperture measurement printed '$line'"
        }
        dict set figures $name $value
    }
    foreach name {setup_rise_ps hold_rise_ps setup_fall_ps hold_fall_ps setup_ps hold_ps clock_to_q_ps} {
        if {![dict exists $figures $name]} {
            bench::fail "sampler aperture measurement gave no $name"
        }
    }
    return $figures
}
