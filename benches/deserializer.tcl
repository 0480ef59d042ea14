#!/usr/bin/env tclsh
# Deserializer bench

set root [file normalize [file join [file dirname [info script]] ..]]
set corner [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]
source [file join $root benches common.tcl]
set wire_delay [bench::wire WIRE_DELAY]
set wire_sampler [bench::wire WIRE_SAMPLER]

proc fail {message} {
    puts stderr "deserializer: $message"
    exit 1
}

# corner values for a standalone run
set corners {
    tt {TT 0.70 1.0 1.0 0.50 25}
    ss {SS 0.665 1.2 1.2 0.475 105}
    ff {FF 0.735 0.8 0.8 0.525 0}
}

if {![info exists env(PDK_ROOT)]} {fail "PDK_ROOT is not set"}

# choose the run folder, header and cell netlists
if {[info exists env(SIGNOFF_HEADER)]} {
    foreach name {SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {fail "$name is not set beside SIGNOFF_HEADER"}
    }
    set run $env(SIGNOFF_DIR)
    if {[info exists env(SIGNOFF_CORNER)]} {set corner $env(SIGNOFF_CORNER)}
    set vdd $env(SIGNOFF_VDD)
    set header [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    file mkdir $run
} else {
    if {![dict exists $corners $corner]} {fail "unknown corner $corner, use tt, ss or ff"}
    lassign [dict get $corners $corner] process vdd rscale cscale vddq temp
    set run [file join $root build deserializer $corner]
    file mkdir $run
    set header [file join $run header.sp]
    set handle [open $header w]
    puts $handle ".include $::env(PDK_ROOT)/asap7/models/ngspice/7nm_$process.pm"
    puts $handle ".option seed=1"
    puts $handle ".temp $temp"
    puts $handle ".param vdd=$vdd rscale=$rscale cscale=$cscale vddq=$vddq"
    close $handle
    set netlist [file join $run cells.sp]
    set handle [open $netlist w]
    foreach cell {sampler strobe_driver flip_flop deserializer_replica deserializer_and deserializer_inverter deserializer_pulse deserializer_delay} {
        set path [file join $root build cells $cell.spice]
        if {![file exists $path]} {fail "$path is missing, netlist the cells first"}
        puts $handle ".include $path"
    }
    close $handle
}
set handle [open [file join $run .spiceinit] w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nosdi $::env(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi"
close $handle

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
    if {[lindex $bits $late] == [lindex $bits $early]} {fail "bit $late equals bit $early, so the pattern cannot catch a stale last bit"}
}

set period 250e-12
set unit 125e-12
set edge 25e-12
set preamble 1.0e-9
set driver_delay 45e-12

# write one deck for a strobe delay
# The supply ramps from zero with uic, because the operating point of many latches fails to converge at ff.
proc deck {name delay} {
    global run header netlist wire_delay wire_sampler root bits period unit edge preamble driver_delay
    set handle [open [file join $run $name.sp] w]
    puts $handle "* deserializer with the strobe [expr {round($delay * 1e12)}] ps late"
    puts $handle ".include $header"
    puts $handle ".include $netlist"
    puts $handle ".include [file join $root spice deserializer.sp]"
    puts $handle ".param mismatch=0 wire_delay=$wire_delay wire_sampler=$wire_sampler"
    puts $handle {
* gate load of seven more samplers and seven replicas on one strobe output
.subckt clock_load clock vdd vss count=14
Nn sink clock vss vss nmos_rvt l=20n nfin={8*count}
Np sink clock vdd vdd pmos_rvt l=20n nfin={4*count}
Cwire clock vss {0.15f*cscale*count}
Csink sink vss 1f
.ends

* input of the next stage in the logic
.subckt input_load in vdd vss fins=2
Nn sink in vss vss nmos_rvt l=20n nfin={fins}
Np sink in vdd vdd pmos_rvt l=20n nfin={fins}
Cwire in vss {1f*cscale}
Csink sink vss 0.5f
.ends

* supplies
vdq vdd_dq 0 pwl(0 0 20p {vdd})
vsampler vdd_sampler 0 pwl(0 0 20p {vdd})
vdqs vdd_dqs 0 pwl(0 0 20p {vdd})
vbench vdd 0 pwl(0 0 20p {vdd})
}
    set first [expr {$preamble + $period}]

    # strobe at the delay line output
    # The complement output of the delay line rises as the true output falls.
    set points "0 0"
    set points_b "0 {vdd}"
    for {set cycle 0} {$cycle < [llength $bits] / 2} {incr cycle} {
        set rise [expr {$first + $delay + $cycle * $period}]
        set fall [expr {$rise + $unit}]
        append points " [format %.5g $rise] 0 [format %.5g [expr {$rise + $edge}]] {vdd}"
        append points " [format %.5g $fall] {vdd} [format %.5g [expr {$fall + $edge}]] 0"
        append points_b " [format %.5g $rise] {vdd} [format %.5g [expr {$rise + $edge}]] 0"
        append points_b " [format %.5g $fall] 0 [format %.5g [expr {$fall + $edge}]] {vdd}"
    }
    puts $handle "vstrobe source_strobe 0 pwl($points)"
    puts $handle "Rstrobe source_strobe delayed_strobe 100"
    puts $handle "vstrobe_b source_strobe_b 0 pwl($points_b)"
    puts $handle "Rstrobe_b source_strobe_b delayed_strobe_b 100"
    puts $handle "Xdriver delayed_strobe delayed_strobe_b strobe strobe_b vdd_dqs 0 strobe_driver"
    puts $handle "Cspine strobe 0 {10f*cscale}"
    puts $handle "Cspine_b strobe_b 0 {10f*cscale}"
    puts $handle "Xload strobe vdd 0 clock_load"
    puts $handle "Xload_b strobe_b vdd 0 clock_load"

    # data centred on the strobe edges at the samplers
    set level 0
    set points "0 0"
    set points_b "0 {vdd}"
    for {set index 0} {$index <= [llength $bits]} {incr index} {
        set bit [expr {$index < [llength $bits] ? [lindex $bits $index] : 0}]
        if {$bit == $level} continue
        set change [expr {$first + $delay + $driver_delay + $index * $unit - $unit / 2 - $edge / 2}]
        set start [format %.5g $change]
        set end [format %.5g [expr {$change + $edge}]]
        append points [expr {$bit ? " $start 0 $end {vdd}" : " $start {vdd} $end 0"}]
        append points_b [expr {$bit ? " $start {vdd} $end 0" : " $start 0 $end {vdd}"}]
        set level $bit
    }
    puts $handle "vd source_d 0 pwl($points)"
    puts $handle "vd_b source_d_b 0 pwl($points_b)"
    puts $handle "Rd source_d d 200"
    puts $handle "Rd_b source_d_b d_b 200"
    puts $handle "Xsample_rise d d_b strobe q_rise vdd_sampler 0 sampler"
    puts $handle "Xsample_fall d d_b strobe_b q_fall vdd_sampler 0 sampler"

    # gate open from mid preamble to mid postamble, not delayed
    set open [expr {$preamble + $unit}]
    set close [expr {$first + [llength $bits] / 2 * $period - $unit / 2}]
    puts $handle "vgate source_gate 0 pwl(0 0 [format %.5g $open] 0 [format %.5g [expr {$open + $edge}]] {vdd} [format %.5g $close] {vdd} [format %.5g [expr {$close + $edge}]] 0)"
    puts $handle "Rgate source_gate gate_open 200"

    # deserializer and its loads
    set words "word0 word1 word2 word3 word4 word5 word6 word7"
    puts $handle "Xdeserializer q_rise q_fall strobe strobe_b gate_open $words word_first word_clock vdd_dq 0 deserializer"
    foreach output "$words word_first" {
        puts $handle "Xload_$output $output vdd 0 input_load"
    }
    puts $handle "Xload_word_clock word_clock vdd 0 input_load fins=4"

    # energy window of 16 strobe periods
    set from [expr {$first + $delay + $edge}]
    set to [expr {$from + [llength $bits] * $unit}]
    set stop [expr {$to + 400e-12}]
    puts $handle ".tran 1p [format %.5g $stop] uic"
    puts $handle ".control\nrun"
    puts $handle "meas tran charge_deserializer integ i(vdq) from=[format %.5g $from] to=[format %.5g $to]"
    puts $handle "meas tran charge_sampler integ i(vsampler) from=[format %.5g $from] to=[format %.5g $to]"
    puts $handle "set wr_vecnames\nset wr_singlescale"
    puts $handle "wrdata $name.txt [join [lmap output "$words word_first word_clock" {string cat "v($output)"}]]"
    puts $handle ".endc\n.end"
    close $handle
    return [expr {$open + $edge}]
}

# run both ends of the strobe delay, two at a time
proc start {name} {
    global run
    puts "deserializer: running $name at $::corner"
    return [open "|sh -c {cd '$run' && ngspice -b $name.sp > $name.log 2>&1; echo exit \$?; times}" r]
}
proc collect {channel name} {
    global run
    set report [read $channel]
    if {[catch {close $channel} message]} {fail "$name: $message"}
    if {![regexp {exit (\d+)} $report -> code] || $code != 0} {fail "$name: ngspice did not exit cleanly"}
    set handle [open [file join $run $name.log]]
    set log [read $handle]
    close $handle
    foreach word {abort error singular "timestep too small" "no such vector" failed} {
        if {[string match -nocase "*$word*" $log]} {fail "$name: the log says '$word', see [file join $run $name.log]"}
    }
    set cpu 0.0
    foreach value [regexp -all -inline {[0-9.]+m[0-9.]+s} [lindex [split [string trim $report] \n] end]] {
        regexp {([0-9.]+)m([0-9.]+)s} $value -> minutes seconds
        set cpu [expr {$cpu + 60 * $minutes + $seconds}]
    }
    foreach charge {charge_deserializer charge_sampler} {
        if {![regexp "\n$charge\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            fail "$name: $charge was not measured"
        }
        dict set result $charge $value
    }
    dict set result cpu $cpu
    return $result
}

set cases {late 300e-12 early 60e-12}
foreach {name delay} $cases {
    dict set start_time $name [deck $name $delay]
}
set channels {}
foreach {name delay} $cases {
    dict set channels $name [start $name]
}
foreach {name delay} $cases {
    dict set results $name [collect [dict get $channels $name] $name]
}

# check the words and print
set totals {words_expected 0 words_ok 0 bit_errors 0 cpu_s 0.0}
set worst {}
foreach {name delay} $cases {
    puts "deserializer: checking words of $name"
    set table [file join $run $name.txt]
    if {[catch {exec python3 [file join $root model word_check.py] words $table --vdd $vdd --start [dict get $start_time $name] --bits [join $bits ""]} output]} {
        fail "$name word check: $output"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {dict set figures $figure $value}
        if {[string match "# *" $line]} {puts "deserializer: $name [string range $line 2 end]"}
    }
    foreach figure {words_expected words_ok bit_errors words_extra word_setup_ps word_hold_ps} {
        if {![dict exists $figures $figure]} {fail "$name: $figure was not measured"}
    }
    set result [dict get $results $name]
    set count [llength $bits]
    dict set figures deserializer_energy_pj_bit [expr {-1e12 * [dict get $result charge_deserializer] * $vdd / $count}]
    dict set figures sampler_energy_pj_bit [expr {-1e12 * [dict get $result charge_sampler] * $vdd / $count}]
    foreach figure {words_ok bit_errors word_setup_ps word_hold_ps deserializer_energy_pj_bit sampler_energy_pj_bit} {
        puts "${figure}_$name = [format %.4g [dict get $figures $figure]]"
    }
    dict incr totals words_expected [dict get $figures words_expected]
    dict incr totals words_ok [dict get $figures words_ok]
    dict incr totals bit_errors [expr {[dict get $figures bit_errors] + 8 * [dict get $figures words_extra]}]
    dict set totals cpu_s [expr {[dict get $totals cpu_s] + [dict get $result cpu]}]
    foreach {figure pick} {word_setup_ps min word_hold_ps min deserializer_energy_pj_bit max sampler_energy_pj_bit max} {
        set value [dict get $figures $figure]
        if {[dict exists $worst $figure]} {set value [expr "$pick\($value, [dict get $worst $figure]\)"]}
        dict set worst $figure $value
    }
}
foreach figure {words_expected words_ok bit_errors} {
    puts "$figure = [dict get $totals $figure]"
}
foreach figure {word_setup_ps word_hold_ps deserializer_energy_pj_bit sampler_energy_pj_bit} {
    puts "$figure = [format %.4g [dict get $worst $figure]]"
}
puts "cpu_s = [format %.1f [dict get $totals cpu_s]]"
