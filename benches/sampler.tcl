#!/usr/bin/env tclsh
# Sampler and strobe driver bench

set root [file normalize [file join [file dirname [info script]] ..]]
set corner [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]
set wire_sampler [expr {[info exists env(WIRE_SAMPLER)] ? $env(WIRE_SAMPLER) : 1}]

proc fail {message} {
    puts stderr "sampler: $message"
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
    set header "[file normalize $env(SIGNOFF_HEADER)]"
    set netlist "[file normalize $env(SIGNOFF_NETLIST)]"
    file mkdir $run
} else {
    if {![dict exists $corners $corner]} {fail "unknown corner $corner, use tt, ss or ff"}
    lassign [dict get $corners $corner] process vdd rscale cscale vddq temp
    set run [file join $root build sampler $corner]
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
    foreach cell {sampler strobe_driver deserializer_replica flip_flop} {
        set path [file join $root build cells $cell.spice]
        if {![file exists $path]} {fail "$path is missing, netlist the cells first"}
        puts $handle ".include $path"
    }
    close $handle
}
set handle [open [file join $run .spiceinit] w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nosdi $::env(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi"
close $handle

set period 250e-12
set first_edge 300e-12
set edge 25e-12

# write the parts every deck shares
# The supply ramps from zero with uic, because the operating point of many latches fails to converge at ff.
proc common {handle title} {
    global header netlist wire_sampler period first_edge edge
    puts $handle "* $title"
    puts $handle ".include $header"
    puts $handle ".include $netlist"
    puts $handle ".param mismatch=0 wire_delay=1 wire_sampler=$wire_sampler"
    puts $handle {
* gate load of seven more samplers and seven replicas on one strobe output
.subckt clock_load clock vdd vss count=14
Nn sink clock vss vss nmos_rvt l=20n nfin={8*count}
Np sink clock vdd vdd pmos_rvt l=20n nfin={4*count}
Cwire clock vss {0.15f*cscale*count}
Csink sink vss 1f
.ends

vdd vdd 0 pwl(0 0 20p {vdd})
vdqs vdd_dqs 0 pwl(0 0 20p {vdd})
}
    set cycles 400
    set points "0 0"
    for {set index 0} {$index < $cycles} {incr index} {
        set start [expr {$first_edge + $index * $period}]
        append points " [format %.4g $start] 0 [format %.4g [expr {$start + $edge}]] {vdd}"
        append points " [format %.4g [expr {$start + $period / 2}]] {vdd} [format %.4g [expr {$start + $period / 2 + $edge}]] 0"
    }
    puts $handle "vsource source 0 pwl($points)"
    puts $handle "Rsource source in 100"
    puts $handle "Xdriver in strobe strobe_b vdd_dqs 0 strobe_driver"
    puts $handle "Cspine strobe 0 {10f*cscale}"
    puts $handle "Cspine_b strobe_b 0 {10f*cscale}"
    puts $handle "Xreplica strobe replica vdd 0 deserializer_replica"
    puts $handle "Xreplica_b strobe_b replica_b vdd 0 deserializer_replica"
    puts $handle "Xfall_sampler vdd 0 strobe_b fall_q vdd 0 sampler"
    puts $handle "Xload strobe vdd 0 clock_load count=14"
    puts $handle "Xload_b strobe_b vdd 0 clock_load count=14"
}

# write the data source for a list of cycles, each a list of {offset level}
# Offsets are from the strobe source edge plus a nominal driver delay, so the measured offsets at
# the sampler pins differ from them by the driver delay error, which the sweep range covers.
proc data_source {handle cycles} {
    global period first_edge edge
    set driver_delay 45e-12
    set level 0
    set points "0 0"
    set points_b "0 {vdd}"
    set index 4
    foreach cycle $cycles {
        set clock [expr {$first_edge + $index * $period + $driver_delay}]
        foreach change $cycle {
            lassign $change offset target
            if {$target == $level} continue
            set start [format %.5g [expr {$clock + $offset - $edge / 2}]]
            set end [format %.5g [expr {$clock + $offset + $edge / 2}]]
            set high [expr {$target ? "0 $end {vdd}" : "{vdd} $end 0"}]
            set low [expr {$target ? "{vdd} $end 0" : "0 $end {vdd}"}]
            append points " $start $high"
            append points_b " $start $low"
            set level $target
        }
        incr index
    }
    puts $handle "vd source_d 0 pwl($points)"
    puts $handle "vd_b source_d_b 0 pwl($points_b)"
    puts $handle "Rd source_d d 200"
    puts $handle "Rd_b source_d_b d_b 200"
    puts $handle "Xsampler d d_b strobe q vdd 0 sampler"
    puts $handle "Xnext_rise q 0 0 q_rise_next vdd 0 flip_flop"
    puts $handle "Xnext_word q 0 0 q_word_next vdd 0 flip_flop"
    return [expr {$first_edge + ($index + 1) * $period}]
}

proc finish {handle stop names table} {
    puts $handle ".tran 1p [format %.4g $stop] uic"
    puts $handle ".control\nrun\nlet clock = v(strobe)\nset wr_vecnames\nset wr_singlescale\nwrdata $table $names\n.endc\n.end"
    close $handle
}

# build the setup sweep: a settled cycle, then a new bit arriving offset before the clock
set setup_offsets {}
for {set offset 36} {$offset >= -30} {incr offset -2} {lappend setup_offsets $offset}
set cycles {}
set level 0
foreach offset $setup_offsets {
    foreach dummy {1 2} {
        set level [expr {1 - $level}]
        lappend cycles {} [list [list [expr {-$offset * 1e-12}] $level]]
    }
}
set handle [open [file join $run setup.sp] w]
common $handle "sampler setup sweep"
set stop [data_source $handle $cycles]
finish $handle $stop "clock v(d) v(q)" setup.txt

# build the hold sweep: the bit arrives 100 ps early and leaves offset after the clock
set hold_offsets {}
for {set offset 50} {$offset >= -4} {incr offset -2} {lappend hold_offsets $offset}
foreach level {1 0} {
    set cycles [list [list [list -200e-12 [expr {1 - $level}]]] {}]
    foreach offset $hold_offsets {
        lappend cycles {} [list [list -100e-12 $level] [list [expr {$offset * 1e-12}] [expr {1 - $level}]]]
    }
    set handle [open [file join $run hold$level.sp] w]
    common $handle "sampler hold sweep to level $level"
    set stop [data_source $handle $cycles]
    finish $handle $stop "clock v(d) v(q)" hold$level.txt
}

# build the strobe driver run
set handle [open [file join $run driver.sp] w]
common $handle "strobe driver skew and edges"
puts $handle "Xsampler vdd 0 strobe rise_q vdd 0 sampler"
finish $handle 3e-9 "v(strobe) v(strobe_b)" driver.txt

# run the decks, two at a time
proc start {deck} {
    global run
    puts "sampler: running $deck at $::corner"
    return [open "|sh -c {cd '$run' && ngspice -b $deck.sp > $deck.log 2>&1; echo exit \$?; times}" r]
}
proc collect {channel deck} {
    global run
    set report [read $channel]
    if {[catch {close $channel} message]} {fail "$deck: $message"}
    if {![regexp {exit (\d+)} $report -> code] || $code != 0} {fail "$deck: ngspice exited with [expr {[info exists code] ? $code : {no code}}]"}
    set handle [open [file join $run $deck.log]]
    set log [read $handle]
    close $handle
    foreach word {abort error singular "timestep too small" "no such vector"} {
        if {[string match -nocase "*$word*" $log]} {fail "$deck: the log says '$word', see [file join $run $deck.log]"}
    }
    set lines [split [string trim $report] \n]
    set cpu 0.0
    foreach value [regexp -all -inline {[0-9.]+m[0-9.]+s} [lindex $lines end]] {
        regexp {([0-9.]+)m([0-9.]+)s} $value -> minutes seconds
        set cpu [expr {$cpu + 60 * $minutes + $seconds}]
    }
    return $cpu
}
set first_run [start setup]
set second_run [start hold1]
set cpu [collect $first_run setup]
set first_run [start hold0]
set cpu [expr {$cpu + [collect $second_run hold1]}]
set second_run [start driver]
set cpu [expr {$cpu + [collect $first_run hold0]}]
set cpu [expr {$cpu + [collect $second_run driver]}]

# measure and print
proc measure {kind tables start} {
    global root run vdd
    puts "sampler: measuring $kind"
    set paths [lmap table $tables {file join $run $table}]
    if {[catch {exec python3 [file join $root model word_check.py] $kind {*}$paths --vdd $vdd --start $start} output]} {
        fail "$kind measurement: $output"
    }
    return $output
}
set figures [measure setup setup.txt 1.2e-9]
append figures \n[measure hold {hold1.txt hold0.txt} 1.2e-9]
append figures \n[measure strobe driver.txt 1.2e-9]
set printed {}
foreach line [split $figures \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        if {$name eq "sampler_clock_q_ps" && [dict exists $printed $name]} {
            set value [expr {max($value, [dict get $printed $name])}]
        }
        dict set printed $name $value
    }
}
foreach name {sampler_setup_ps sampler_hold_ps sampler_clock_q_ps strobe_skew_ps strobe_skew_rise_ps strobe_skew_fall_ps strobe_edge_ps} {
    if {![dict exists $printed $name]} {fail "$name was not measured"}
    puts "$name = [dict get $printed $name]"
}
puts "cpu_s = [format %.1f $cpu]"
