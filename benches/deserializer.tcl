#!/usr/bin/env tclsh
# Deserializer bench

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] deserializer_stages.tcl]
set wire_delay [bench::wire WIRE_DELAY]
set wire_sampler [bench::wire WIRE_SAMPLER]
bench::pdk_root

# Read the corner, the mismatch seeds and the runs at once
# Without --seeds the bench runs once without mismatch. Each seed runs both strobe delays.
set corner tt
set seeds {}
set jobs 0
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments argument]
    switch -- $argument {
        --seeds {
            set arguments [lassign $arguments given]
            set seeds [split $given ,]
            foreach seed $seeds {
                if {![string is integer -strict $seed] || $seed < 1} {
                    bench::fail "--seeds takes whole numbers from 1, separated by commas, got '$given'"
                }
            }
        }
        --jobs {
            set arguments [lassign $arguments jobs]
            if {![string is integer -strict $jobs] || $jobs < 1} {
                bench::fail "--jobs takes a positive whole number, got '$jobs'"
            }
        }
        default {
            set corner $argument
        }
    }
}
set run [bench::setup deserializer $corner]
set corner [dict get $run corner]
set dir [dict get $run dir]
set vdd [dict get $run values vdd]
set root $bench::root
set header [expr {[llength $seeds] ? [bench::seedless_header $run] : [dict get $run header]}]

# two seamless bursts of PRBS7 (x^7 + x^6 + 1 from all ones, from bit 7 on)
# This stretch has bit 15 unlike bit 13 and bit 7 unlike bit 5 in both bursts.
set state 0x7f
set sequence {}
for {set index 0} {$index < 39} {incr index} {
    set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
    set state [expr {(($state << 1) | $bit) & 0x7f}]
    lappend sequence $bit
}
set bits [lrange $sequence 7 38]
foreach {late early} {15 13 7 5 31 29 23 21} {
    if {[lindex $bits $late] == [lindex $bits $early]} {
        bench::fail "bit $late equals bit $early, so the pattern cannot catch a stale last bit"
    }
}

set period 250e-12
set unit 125e-12
set edge 25e-12
set preamble 1.0e-9
set driver_delay 45e-12

# Write the logic's input cells from the kit's standard-cell netlist
# The logic takes every word bit and word_first through the port buffer that the flow places
# (BUFx2), and word_clock through the root buffer of its clock tree (taken as BUFx4).
if {[catch {
    set library [deserializer_stages::library]
    set text ""
    foreach cell {BUFx2_ASAP7_75t_R BUFx4_ASAP7_75t_R} {
        append text [deserializer_stages::cell $library $cell]
    }
} message]} {
    bench::fail $message
}
set logic_cells [file join $dir logic_cells.spice]
set handle [open $logic_cells w]
puts -nonewline $handle "* Logic input cells from [file tail $library]\n$text"
close $handle

# Return a PWL of 0 and vdd from time and level pairs, each change with the bench edge
proc steps {changes start} {
    global edge
    set level $start
    set points [list 0 [expr {$level ? "{vdd}" : 0}]]
    foreach {time to} $changes {
        if {$to == $level} continue
        lappend points [format %.5g $time] [expr {$level ? "{vdd}" : 0}]
        lappend points [format %.5g [expr {$time + $edge}]] [expr {$to ? "{vdd}" : 0}]
        set level $to
    }
    return "pwl([join $points { }])"
}

# Write one deck for a strobe delay and its sources
proc deck {folder delay seed} {
    global run header wire_delay wire_sampler root bits period unit edge preamble driver_delay logic_cells
    set first [expr {$preamble + $period}]

    # Drive the strobe through the delay line's last stage and output stages
    # The last stage inverts each chain, so chain a gets the strobe's complement and chain b the strobe.
    set strobe {}
    for {set cycle 0} {$cycle < [llength $bits] / 2} {incr cycle} {
        set rise [expr {$first + $delay + $cycle * $period}]
        lappend strobe $rise 1 [expr {$rise + $unit}] 0
    }
    set sources ".lib strobe
vstrobe_a strobe_source_a 0 [steps [concat {*}[lmap {time level} $strobe {list $time [expr {!$level}]}]] 1]
vstrobe_b strobe_source_b 0 [steps $strobe 0]
.endl
"

    # Centre the data on the strobe edges at the samplers
    set data {}
    set first_change ""
    set level 0
    for {set index 0} {$index <= [llength $bits]} {incr index} {
        set bit [expr {$index < [llength $bits] ? [lindex $bits $index] : 0}]
        if {$bit == $level} continue
        set change [expr {$first + $delay + $driver_delay + $index * $unit - $unit / 2 - $edge / 2}]
        if {$first_change eq ""} {
            set first_change [list $change $index $bit]
        }
        lappend data $change $bit
        set level $bit
    }
    append sources ".lib data
vdata_a data_source_a 0 [steps [concat {*}[lmap {time level} $data {list $time [expr {!$level}]}]] 1]
vdata_b data_source_b 0 [steps $data 0]
.endl
"

    # Open the gate from mid preamble to mid postamble
    set open [expr {$preamble + $unit}]
    set close [expr {$first + [llength $bits] / 2 * $period - $unit / 2}]
    append sources ".lib gate\nvenable enable_source 0 [steps [list $open 1 $close 0] 0]\n.endl\n"
    bench::write_file [file join $folder deserializer_sources.sp] $sources

    set handle [open [file join $folder deserializer.sp] w]
    puts $handle "* Deserializer with the strobe [expr {round($delay * 1e12)}] ps late"
    if {$seed} {
        puts $handle ".option seed=$seed"
    }
    puts $handle ".include $header"
    puts $handle ".param mismatch=[expr {$seed ? 1 : 0}] wire_delay=$wire_delay wire_sampler=$wire_sampler"
    puts $handle ".include [dict get $run netlist]"
    puts $handle ".include [file join $root spice deserializer.sp]"
    puts $handle ".include $logic_cells"
    puts $handle ".include [bench::testbench deserializer_words]"

    # Find the first changing bit and the strobe edge that samples it
    lassign $first_change change index bit
    set strobe_cycle [expr {$index / 2}]
    set strobe_node [expr {$index % 2 ? "strobe_b" : "strobe"}]
    set strobe_time [expr {$first + $delay + $strobe_cycle * $period + ($index % 2) * $unit}]

    # energy window of 16 strobe periods
    set from [expr {$first + $delay + $edge}]
    set to [expr {$from + [llength $bits] * $unit}]
    set stop [expr {$to + 400e-12}]
    set middle [expr {[dict get $run values vdd] / 2}]
    set words "word0 word1 word2 word3 word4 word5 word6 word7"
    puts $handle ".control
tran 1p [format %.5g $stop] uic
meas tran charge_deserializer integ i(vdq) from=[format %.5g $from] to=[format %.5g $to]
meas tran charge_sampler integ i(vsampler) from=[format %.5g $from] to=[format %.5g $to]
meas tran data_edge when v(d)=$middle [expr {$bit ? "rise" : "fall"}]=1 td=[format %.5g [expr {$change - 60e-12}]]
meas tran strobe_edge when v($strobe_node)=$middle rise=1 td=[format %.5g [expr {$strobe_time - 40e-12}]]
set wr_vecnames
set wr_singlescale
wrdata deserializer.txt [join [lmap output "$words word_first word_clock" {string cat "v($output)"}]]
let sample_rise = v(xdeserializer.sample_rise)
let load = v(xdeserializer.load)
let strobe = v(strobe)
let strobe_b = v(strobe_b)
let q_rise = v(q_rise)
let q_fall = v(q_fall)
wrdata capture.txt strobe strobe_b q_rise q_fall sample_rise load
.endc
.end"
    close $handle

    # Return the opening time of the gate and the planned sampling point
    # The bit under the check changes half a unit interval before the strobe edge that samples it.
    return [list [expr {$open + $edge}] [expr {$change + $edge / 2 + $unit / 2}]]
}

# Return the named measures of a log, failing on any that is missing
proc measures {log names} {
    set values {}
    foreach name $names {
        if {![regexp "\n$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            bench::fail "$name was not measured"
        }
        dict set values $name $value
    }
    return $values
}

# Run both ends of the strobe delay at every seed, one ngspice process each
set delays {late 300e-12 early 60e-12}
set cases {}
set folders {}
foreach seed [expr {[llength $seeds] ? $seeds : 0}] {
    foreach {delay_name delay} $delays {
        set name [expr {$seed ? "${delay_name}_seed$seed" : $delay_name}]
        set folder [file join $dir $name]
        file mkdir $folder
        bench::spiceinit $folder
        file delete -force [file join $folder deserializer.txt] [file join $folder capture.txt]
        dict set plans $name [deck $folder $delay $seed]
        lappend cases $name $delay
        lappend folders $folder
    }
}
bench::say "deserializer: running [join [dict keys $cases] {, }] at $corner\
    ([expr {[llength $seeds] ? "mismatch seeds [join $seeds {, }]" : "mismatch off"}])"
set cpu_start [bench::cpu_seconds]
if {[bench::ngspice_runs [lmap folder $folders {list $folder deserializer.sp}] $jobs]} {
    bench::fail "a deserializer run failed"
}
set cpu [expr {[bench::cpu_seconds] - $cpu_start}]

# Check the words and print
set totals {words_expected 0 words_ok 0 bit_errors 0}
set worst {}
foreach {name delay} $cases {
    bench::say "deserializer: checking words of $name"
    set folder [file join $dir $name]
    set log [bench::read_file [file join $folder deserializer.log]]
    set result [measures $log {charge_deserializer charge_sampler data_edge strobe_edge}]

    # Fail when the strobe misses the data eye's middle quarter
    # The data path and the strobe path share the line's output stage, so their difference is the
    # strobe driver and the spine, which the planned edges take as a fixed delay.
    lassign [dict get $plans $name] start planned
    if {[catch {deserializer_stages::sampling_offset $planned [expr {$planned - $unit / 2}] \
            [dict get $result data_edge] [dict get $result strobe_edge]} offset]} {
        bench::fail "$name: $offset"
    }
    bench::say "deserializer: $name samples [format %.1f [expr {$offset * 1e12}]] ps after the data eye's middle"
    if {abs($offset) > $unit / 4} {
        bench::fail "$name: the strobe lands [format %.1f [expr {$offset * 1e12}]] ps from the data eye's middle"
    }

    set table [file join $folder deserializer.txt]
    if {[catch {exec python3 [file join $root measure word_check.py] words $table --vdd $vdd --start $start --bits [join $bits ""]} output]} {
        bench::fail "$name word check: $output"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
        if {[string match "# *" $line]} {
            bench::say "deserializer: $name [string range $line 2 end]"
        }
    }
    foreach figure {words_expected words_ok bit_errors words_extra word_setup_ps word_hold_ps} {
        if {![dict exists $figures $figure]} {
            bench::fail "$name: $figure was not measured"
        }
    }

    # Time each sampler's last q change against the capture clock that takes it
    if {[catch {exec python3 [file join $root measure word_check.py] capture [file join $folder capture.txt] \
            --vdd $vdd --start $start} output]} {
        bench::fail "$name capture check: $output"
    }
    foreach figure {capture_margin_rise_ps capture_margin_fall_ps} {
        if {![regexp -line "^$figure = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            bench::fail "$name: $figure was not measured"
        }
        dict set figures $figure $value
    }
    bench::say "deserializer: $name capture margins [format %.2f [dict get $figures capture_margin_rise_ps]] ps rise,\
        [format %.2f [dict get $figures capture_margin_fall_ps]] ps fall"
    set count [llength $bits]
    dict set figures deserializer_energy_pj_bit [expr {-1e12 * [dict get $result charge_deserializer] * $vdd / $count}]
    dict set figures sampler_energy_pj_bit [expr {-1e12 * [dict get $result charge_sampler] * $vdd / $count}]
    foreach figure {words_ok bit_errors word_setup_ps word_hold_ps capture_margin_rise_ps capture_margin_fall_ps
            deserializer_energy_pj_bit sampler_energy_pj_bit} {
        bench::figure ${figure}_$name [format %.4g [dict get $figures $figure]]
    }
    dict incr totals words_expected [dict get $figures words_expected]
    dict incr totals words_ok [dict get $figures words_ok]
    dict incr totals bit_errors [expr {[dict get $figures bit_errors] + 8 * [dict get $figures words_extra]}]
    foreach {figure pick} {word_setup_ps min word_hold_ps min capture_margin_rise_ps min capture_margin_fall_ps min
            deserializer_energy_pj_bit max sampler_energy_pj_bit max} {
        set value [dict get $figures $figure]
        if {[dict exists $worst $figure]} {
            set value [expr "$pick\($value, [dict get $worst $figure]\)"]
        }
        dict set worst $figure $value
    }
}
foreach figure {words_expected words_ok bit_errors} {
    bench::figure $figure [dict get $totals $figure]
}
foreach figure {word_setup_ps word_hold_ps capture_margin_rise_ps capture_margin_fall_ps deserializer_energy_pj_bit
        sampler_energy_pj_bit} {
    bench::figure $figure [format %.4g [dict get $worst $figure]]
}
bench::cost $cpu
