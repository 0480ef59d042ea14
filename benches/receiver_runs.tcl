# Receiver block runs

namespace eval receiver_runs {
    variable unit 125e-12
    variable ramp 31.25e-12
    variable pattern {1 0 1 0 1 1 0 0 1 1 1 0 0 1 0 0}
    variable idle_bits 2
    variable preamble_bits 2
    variable burst_bits 16
    variable postamble_bits 1
    variable tail_bits 6
}

# Return the header without any seed, then the cells
proc receiver_runs::top {run title mismatch seed {options {}}} {
    set text "* $title\n[bench::header_text [dict get $run header]]\n"
    if {$seed ne ""} {
        append text ".option seed=$seed\n"
    }
    append text ".param mismatch=$mismatch wire_delay=[bench::wire WIRE_DELAY] wire_sampler=[bench::wire WIRE_SAMPLER]\n"
    append text ".include [dict get $run netlist]\n"
    append text ".option abstol=1e-10 $options\n"
    return $text
}

# Return a PWL of 0 and 1 bits with the DRAM driver's edges
proc receiver_runs::pwl {bits high} {
    variable unit
    variable ramp
    set level 0
    set time 0.0
    set points [list 0 0]
    foreach bit $bits {
        if {$bit != $level} {
            lappend points [format %.5g $time] [expr {$level ? $high : 0}]
            lappend points [format %.5g [expr {$time + $ramp}]] [expr {$bit ? $high : 0}]
            set level $bit
        }
        set time [expr {$time + $unit}]
    }
    return "pwl([join $points { }])"
}

# Return the DQ and DQS bit streams of one burst and its timing
proc receiver_runs::streams {{idle ""}} {
    variable unit
    variable pattern
    variable idle_bits
    variable preamble_bits
    variable burst_bits
    variable postamble_bits
    variable tail_bits
    set idle_count [expr {$idle eq "" ? $idle_bits : $idle}]

    # Build the DQ and DQS bit streams
    set dq [lrepeat [expr {$idle_count + $preamble_bits}] 0]
    set strobe_t [lrepeat $idle_count 0]
    set strobe_c [lrepeat $idle_count 0]
    lappend strobe_t {*}[lrepeat $preamble_bits 0]
    lappend strobe_c {*}[lrepeat $preamble_bits 1]
    for {set bit 0} {$bit < $burst_bits} {incr bit} {
        lappend dq [lindex $pattern [expr {$bit % [llength $pattern]}]]
        lappend strobe_t [expr {$bit % 2 == 0}]
        lappend strobe_c [expr {$bit % 2 == 1}]
    }
    lappend strobe_t {*}[lrepeat $postamble_bits 0] {*}[lrepeat $tail_bits 0]
    lappend strobe_c {*}[lrepeat $postamble_bits 1] {*}[lrepeat $tail_bits 0]
    lappend dq {*}[lrepeat [expr {$postamble_bits + $tail_bits}] 0]
    set burst_start [expr {($idle_count + $preamble_bits) * $unit}]
    set burst_stop [expr {$burst_start + $burst_bits * $unit}]
    set stop [expr {[llength $dq] * $unit}]

    # Open the gate in the middle of the preamble and close it in the postamble, as the gate does
    set open [expr {($idle_count + $preamble_bits / 2.0) * $unit}]
    set close [expr {$burst_stop + 0.5 * $unit}]
    set gate "pwl(0 {vdd} [format %.5g $open] {vdd} [format %.5g [expr {$open + 20e-12}]] 0\
        [format %.5g $close] 0 [format %.5g [expr {$close + 20e-12}]] {vdd})"
    return [dict create dq $dq strobe_t $strobe_t strobe_c $strobe_c gate $gate \
        burst_start $burst_start burst_stop $burst_stop stop $stop bits $burst_bits]
}

# Write the burst sources of a deck, a library section each: the DQ, DQS_t and DQS_c drivers and the gate input
proc receiver_runs::burst_sources {folder streams} {
    set text ".lib dq\nvdq_drive dq_source 0 [pwl [dict get $streams dq] {vddq}]\n.endl\n"
    append text ".lib dqs_t\nvt_drive t_source 0 [pwl [dict get $streams strobe_t] {vddq}]\n.endl\n"
    append text ".lib dqs_c\nvc_drive c_source 0 [pwl [dict get $streams strobe_c] {vddq}]\n.endl\n"
    append text ".lib gate\nvgate gate_source 0 [dict get $streams gate]\n.endl\n"
    bench::write_file [file join $folder burst_sources.sp] $text
}

# Write the nominal deck: burst transient, termination I-V and input capacitance
proc receiver_runs::nominal_deck {run folder} {
    set streams [streams]
    dict with streams {}

    burst_sources $folder $streams
    set text [top $run "Receiver bursts, termination and input capacitance" 0 ""]
    append text ".include [bench::testbench receiver_bursts]
.control
set wr_singlescale
set wr_vecnames
tran 0.5p [format %.5g $stop] 0 1p
let dq_in = v(dq_pad) - v(vref)
let dq_out = v(dq_out)
let dqs_in = v(dqs_t_pad) - v(dqs_c_pad)
let dqs_out = v(dqs_out)
let gate = v(gate_open)
let dq_current = -i(vdq)
let dqs_current = -i(vdqs)
let bias_current = -i(vbias)
wrdata transient.txt dq_in dq_out dqs_in dqs_out gate dq_current dqs_current bias_current
dc vterm_pad 0 0.7 0.01
let pad = v(term_pad)
let pad_current = -i(vterm_pad)
wrdata termination.txt pad pad_current
ac lin 1 4e9 4e9
let capacitance = imag(-i(vcap)) / (2 * pi * frequency)
wrdata capacitance.txt capacitance
.endc
.end
"
    bench::write_file [file join $folder nominal.sp] $text
    return [dict create burst_start $burst_start burst_stop $burst_stop stop $stop \
        bits $bits cycles [expr {$bits / 2}]]
}

# Write one seed's deck: DC offsets in the burst, then the DQS receiver idle with its gate closed
# The loads are left out because they change no DC level and their cross-coupled nodes slow the sweep.
# The idle sweep runs from DQS_t 20 mV below DQS_c to 200 mV above it, so that it finds the idle
# threshold, which is the margin that holds the output low.
proc receiver_runs::seed_deck {run folder seed} {
    set vddq [dict get $run values vddq]
    set level [expr {$vddq / 4}]
    bench::write_file [file join $folder offset_sources.sp] "vlevel level 0 $level\nvsweep sweep 0 $level\n"
    set text [top $run "Receiver offsets and idle level, seed $seed" 1 $seed]
    append text ".include [bench::testbench receiver_offsets]
.control
set wr_singlescale
set wr_vecnames
dc vsweep [format %.6g [expr {$level - 0.04}]] [format %.6g [expr {$level + 0.04}]] 0.25m
let dq_in = v(dq_pad)
let dq_ref = v(vref)
let dq_out = v(dq_out)
let dqs_in = v(dqs_t_pad)
let dqs_ref = v(dqs_c_pad)
let dqs_out = v(dqs_out)
wrdata offset_$seed.txt dq_in dq_ref dq_out dqs_in dqs_ref dqs_out
alter vgate dc=0
alter vlevel dc=0
dc vsweep -0.02 0.2 1m
let dqs_in = v(dqs_t_pad)
let dqs_ref = v(dqs_c_pad)
let dqs_out = v(dqs_out)
wrdata idle_$seed.txt dqs_in dqs_ref dqs_out
.endc
.end
"
    bench::write_file [file join $folder seed_$seed.sp] $text
}

# Run the receiver decks and return their figures
proc receiver_runs::figures {run seeds} {
    variable unit
    if {[llength $seeds] < 2} {
        bench::fail "receiver offsets need at least two seeds"
    }
    set folder [file join [dict get $run dir] receiver]
    file mkdir $folder
    bench::spiceinit $folder
    foreach path [glob -nocomplain -directory $folder *.txt] {
        file delete $path
    }

    bench::say "receiver: nominal burst, termination and input capacitance"
    set timing [nominal_deck $run $folder]
    bench::ngspice $folder nominal.sp 3 1
    foreach seed $seeds {
        bench::say "receiver: offsets and idle level, seed $seed"
        seed_deck $run $folder $seed
        bench::ngspice $folder seed_$seed.sp 2 1
    }

    # Charge the DQ receiver an eighth of its bias, which serves the byte's eight DQ receivers, and
    # the DQS receiver the whole of its own
    set command [list python3 [file join $bench::root measure receiver_measure.py] \
        --transient [file join $folder transient.txt] \
        --termination [file join $folder termination.txt] \
        --capacitance [file join $folder capacitance.txt] \
        --offset {*}[lmap seed $seeds {file join $folder offset_$seed.txt}] \
        --idle {*}[lmap seed $seeds {file join $folder idle_$seed.txt}] \
        --vdd [dict get $run values vdd] \
        --start [expr {[dict get $timing burst_start] - 10e-12}] \
        --stop [expr {[dict get $timing burst_stop] + 10e-12}] \
        --bits [dict get $timing bits] --cycles [dict get $timing cycles] \
        --bias-share [expr {1.0 / 8}] --dqs-bias-share 1.0]
    if {[catch {exec {*}$command 2>@ stderr} output]} {
        bench::fail "receiver measurement: $output"
    }
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            bench::fail "receiver measurement printed '$line'"
        }
        dict set figures $name $value
    }
    foreach name {offset_sigma_mv delay_ps duty_error_ps termination_ohm input_cap_ff idle_high_count} {
        if {![dict exists $figures $name]} {
            bench::fail "receiver measurement gave no $name"
        }
    }
    return $figures
}

# Return the tail device of a receiver cell as its ngspice name inside an instance, and its m
# The tail is read from the netlist (the device whose drain is the tail node), so that the probe
# follows the cell as it stands. The OSDI models report ids for one copy, so the current is scaled by m.
proc receiver_runs::tail_device {cell instance} {
    set text [bench::read_file [file join $bench::root build cells $cell.spice]]
    set found [regexp -all -inline -line {^(N\w+)\s+tail\s+\S+\s+\S+\s+\S+\s+p\w+\s.*$} $text]
    if {[llength $found] != 2} {
        bench::fail "$cell.spice: expected one PMOS with its drain on the tail node, found [expr {[llength $found] / 2}]"
    }
    lassign $found line name
    if {![regexp {\sm=([0-9]+)\s} "$line " -> multiplier]} {
        bench::fail "$cell.spice: no m on the tail device $name"
    }
    return [list "@n.$instance.[string tolower $name]\[ids\]" $multiplier]
}

# Write a deck that runs one burst at each pair of supplies
# Each receiver has its own receiver_bias on its own supply, and its loads sit on the same supply,
# as in the slice. With shared set, the DQS receiver takes the DQ receiver's bias instead, which is
# the arrangement the slice no longer uses, kept as a reference.
proc receiver_runs::supply_deck {run folder name cases shared} {
    set streams [streams]
    dict with streams {}
    # Skip the first Newton solve of each operating point, which failed at ff_passive_high and dqs_m35
    set text [top $run "Receivers at supply differences[expr {$shared ? ", DQS receiver on the DQ bias" : ""}]" 0 "" noopiter]
    burst_sources $folder $streams
    append text ".include [bench::testbench [expr {$shared ? "receiver_supply_shared" : "receiver_supply"}]]\n"
    lassign [tail_device dq_receiver xdq] dq_tail dq_m
    lassign [tail_device dqs_receiver xdqs] dqs_tail dqs_m
    append text ".control
set wr_singlescale
set wr_vecnames
save v(dq_pad) v(vref) v(dq_out) v(dqs_t_pad) v(dqs_c_pad) v(dqs_out) $dq_tail $dqs_tail
"
    foreach case $cases {
        lassign $case label vdd_dq vdd_dqs
        append text "alter vdq dc=$vdd_dq
alter vdqs dc=$vdd_dqs
tran 0.5p [format %.5g $stop] 0 1p
let dq_in = v(dq_pad) - v(vref)
let dq_out = v(dq_out)
let dqs_in = v(dqs_t_pad) - v(dqs_c_pad)
let dqs_out = v(dqs_out)
let dq_tail = -$dq_tail * $dq_m
let dqs_tail = -$dqs_tail * $dqs_m
wrdata ${name}_$label.txt dq_in dq_out dqs_in dqs_out dq_tail dqs_tail
"
    }
    append text ".endc\n.end\n"
    bench::write_file [file join $folder $name.sp] $text
    return [dict create burst_start $burst_start burst_stop $burst_stop]
}

# Run both receivers with vdd_dq and vdd_dqs apart and return the tail currents and delays
# One supply stays at the corner's vdd while the other moves by each difference in mV. The
# reference run has the DQS receiver on the DQ bias and moves vdd_dqs only.
proc receiver_runs::supply_difference {run differences} {
    set vdd [dict get $run values vdd]
    if {![llength $differences]} {
        bench::fail "the supply-difference runs need at least one difference"
    }
    set folder [file join [dict get $run dir] receiver_supply]
    file mkdir $folder
    bench::spiceinit $folder
    foreach path [glob -nocomplain -directory $folder *.txt] {
        file delete $path
    }

    # Name the cases
    set own [list [list zero $vdd $vdd]]
    set shared [list [list zero $vdd $vdd]]
    foreach moved {dqs dq} {
        foreach difference $differences {
            if {![string is double -strict $difference] || $difference == 0} {
                bench::fail "supply difference '$difference' must be a nonzero number of mV"
            }
            set label ${moved}_[expr {$difference < 0 ? "m" : "p"}][format %.0f [expr {abs($difference)}]]
            set moved_vdd [format %.4f [expr {$vdd + $difference * 1e-3}]]
            if {$moved eq "dqs"} {
                lappend own [list $label $vdd $moved_vdd]
                lappend shared [list $label $vdd $moved_vdd]
            } else {
                lappend own [list $label $moved_vdd $vdd]
            }
        }
    }

    set figures [dict create]
    foreach {name cases is_shared prefix} [list supply $own 0 "" shared $shared 1 shared_] {
        bench::say "receiver: [llength $cases] bursts at supply differences[expr {$is_shared ? ", DQS receiver on the DQ bias" : ""}]"
        set timing [supply_deck $run $folder $name $cases $is_shared]
        bench::ngspice $folder $name.sp [llength $cases] 1
        set command [list python3 [file join $bench::root measure supply_difference.py] \
            --reference zero --start [expr {[dict get $timing burst_start] - 10e-12}] \
            --stop [expr {[dict get $timing burst_stop] + 10e-12}] --max-delay 100e-12]
        if {$prefix ne ""} {
            lappend command --prefix $prefix
        }
        foreach case $cases {
            lassign $case label vdd_dq vdd_dqs
            lappend command --case $label $vdd_dq $vdd_dqs [file join $folder ${name}_$label.txt]
        }
        if {[catch {exec {*}$command 2>@ stderr} output]} {
            bench::fail "supply-difference measurement: $output"
        }
        foreach line [split $output "\n"] {
            if {![regexp {^(\w+) = (\S+)$} $line -> figure value] || ![string is double -strict $value]} {
                bench::fail "supply-difference measurement printed '$line'"
            }
            dict set figures $figure $value
        }
    }
    foreach figure {dqs_tail_change_max_pct dqs_delay_change_max_pct dq_tail_change_max_pct dq_delay_change_max_pct
            held_receiver_change_max_pct shared_dqs_tail_change_max_pct} {
        if {![dict exists $figures $figure]} {
            bench::fail "supply-difference measurement gave no $figure"
        }
    }
    return $figures
}

# Write one wake-up deck: power_down falls lead ps ahead of the first DQS_t rise, or stays low
# The run starts from the operating point with power_down high, which is the powered-down state.
proc receiver_runs::wake_deck {run folder name streams lead} {
    set stop [dict get $streams stop]
    if {$lead eq ""} {
        set source "dc {vdd}"
    } else {
        set fall [expr {[dict get $streams burst_start] - $lead * 1e-12}]
        if {$fall < 50e-12} {
            bench::fail "a power_down lead of $lead ps falls before the run has settled"
        }
        set source "pwl(0 0 [format %.5g $fall] 0 [format %.5g [expr {$fall + 20e-12}]] {vdd})"
    }
    set text [top $run "Receivers waking from power-down, [expr {$lead eq "" ? "powered up throughout" : "lead $lead ps"}]" 0 ""]
    append text ".include [bench::testbench receiver_wake]
vpower_down power_down_source 0 $source
.control
set wr_singlescale
set wr_vecnames
tran 0.5p [format %.5g $stop] 0 1p
let dq_in = v(dq_pad) - v(vref)
let dq_out = v(dq_out)
let dq_out_b = v(dq_out_b)
let dqs_in = v(dqs_t_pad) - v(dqs_c_pad)
let dqs_out = v(dqs_out)
let power_down = v(power_down)
let bias_dq = v(bias_dq)
let bias_dqs = v(bias_dqs)
let dq_current = -i(vdq)
let dqs_current = -i(vdqs)
let bias_current = -i(vbias)
wrdata $name.txt dq_in dq_out dq_out_b dqs_in dqs_out power_down bias_dq bias_dqs dq_current dqs_current bias_current
.endc
.end
"
    bench::write_file [file join $folder $name.sp] $text
}

# Run both receivers waking at each lead and return the wake-up time, the bias kick and the idle currents
# Leads are in ps from power_down falling to the first DQS_t rise at the driver. Every lead runs
# against one reference run with power_down low throughout, edge by edge.
proc receiver_runs::wake {run leads {idle_bits 4} {limit_ps 1.0}} {
    variable unit
    if {![llength $leads]} {
        bench::fail "the wake-up runs need at least one lead"
    }
    set folder [file join [dict get $run dir] receiver_wake]
    file mkdir $folder
    bench::spiceinit $folder
    foreach path [glob -nocomplain -directory $folder *.txt] {
        file delete $path
    }
    set streams [streams $idle_bits]
    burst_sources $folder $streams

    bench::say "receiver: powered up throughout, then waking at leads of [join $leads {, }] ps"
    wake_deck $run $folder awake $streams ""
    bench::ngspice $folder awake.sp 1 1
    set command [list python3 [file join $bench::root measure power_down.py] wake \
        --reference [file join $folder awake.txt] --vdd [dict get $run values vdd] \
        --first-edge [dict get $streams burst_start] --last-edge [expr {[dict get $streams burst_stop] + 10e-12}] \
        --limit-ps $limit_ps --settle-mv 1.0]
    foreach lead $leads {
        if {![string is double -strict $lead] || $lead <= 0} {
            bench::fail "wake-up lead '$lead' must be a positive number of ps"
        }
        set name lead_[string map {. p} $lead]
        wake_deck $run $folder $name $streams $lead
        bench::ngspice $folder $name.sp 1 1
        lappend command --run $lead [file join $folder $name.txt]
    }
    if {[catch {exec {*}$command 2>@ stderr} output]} {
        bench::fail "wake-up measurement: $output"
    }
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {![regexp {^(\w+) = (\S+)$} $line -> figure value] || ![string is double -strict $value]} {
            bench::fail "wake-up measurement printed '$line'"
        }
        dict set figures $figure $value
    }
    foreach figure {wake_time_ps wake_error_max_ps bias_kick_mv bias_recovery_ps wake_strobe_edges
            asleep_dq_out_max_v asleep_dq_out_b_min_v asleep_dqs_out_max_v asleep_receiver_ua} {
        if {![dict exists $figures $figure]} {
            bench::fail "wake-up measurement gave no $figure"
        }
    }
    return $figures
}
