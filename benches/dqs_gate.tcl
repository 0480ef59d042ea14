#!/usr/bin/env tclsh
# DQS gate testbench

source [file join [file dirname [info script]] common.tcl]

set root $bench::root
set period 250
set capture_edge 375
set preamble_start 600
set stop_time 3000
set capture_offsets {-40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30}

# Read the corner and the tap list
set taps {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
set corner tt
foreach arg $argv {
    if {[string match -taps=* $arg]} {
        set taps [split [string range $arg 6 end] ,]
    } else {
        set corner $arg
    }
}
foreach tap $taps {
    if {![string is integer -strict $tap] || $tap < 0 || $tap > 15} {
        bench::fail "tap list must hold integers 0 to 15, got '$taps'"
    }
}

# Set up the run folder and the deck header
set run [bench::setup dqs_gate $corner]
set corner [dict get $run corner]
set vdd [dict get $run values vdd]
set run_dir [dict get $run dir]
if {![string is double -strict $vdd]} {bench::fail "supply '$vdd' is not a number"}
if {![info exists env(SIGNOFF_HEADER)]} {
    foreach cell {flip_flop gate_clock gate_mux gate_delay_pair gate_latch} {
        if {![file exists [file join $root build cells $cell.spice]]} {
            bench::fail "missing build/cells/$cell.spice, netlist cells/$cell.sch first"
        }
    }
}
set header ".include [dict get $run header]\n.include [dict get $run netlist]\n"
bench::say "dqs_gate: corner $corner, vdd $vdd V, run folder $run_dir"

# Build the strobe of one burst
# The undriven strobe is modelled as a train of fast full-swing glitches with mid-level holds.
proc glitch_train {start stop vdd} {
    set points {}
    set mid [expr {$vdd / 2.0}]
    for {set t $start} {$t + 60 <= $stop} {incr t 60} {
        lappend points [expr {$t + 20}]p $vdd [expr {$t + 30}]p $vdd
        lappend points [expr {$t + 45}]p $mid [expr {$t + 55}]p $mid [expr {$t + 60}]p 0
    }
    return $points
}

proc strobe_points {vdd preamble_start stop_time} {
    set points [list 0 0 300p 0]
    lappend points {*}[glitch_train 300 [expr {$preamble_start - 20}] $vdd]
    lappend points ${preamble_start}p 0
    for {set k 0} {$k < 8} {incr k} {
        set rise [expr {$preamble_start + 250 + 250 * $k}]
        lappend points [expr {$rise - 12.5}]p 0 [expr {$rise + 12.5}]p $vdd
        lappend points [expr {$rise + 112.5}]p $vdd [expr {$rise + 137.5}]p 0
    }
    set postamble_end [expr {$preamble_start + 2250}]
    lappend points ${postamble_end}p 0
    lappend points {*}[glitch_train $postamble_end $stop_time $vdd]
    return $points
}

# List the idle state of the gate
# A run starts from the state that a long idle read_enable leaves, because from all nodes
# at 0 V the tap chain would assert the enable for a few hundred ps before it settles.
proc idle_state {vdd} {
    set high {xgate.ck_fall xgate.enable_half_b xgate.stage_dummy xgate.enable_tap_b line_in des_in}
    foreach flop {xretime_rise xretime_fall} {
        foreach node {clock_b reset_b master_b slave slave_hold slave_stack} {
            lappend high xgate.$flop.$node
        }
    }
    for {set k 1} {$k <= 15} {incr k} {lappend high xgate.stage_$k}
    for {set k 0} {$k < 8} {incr k} {lappend high xgate.xlevel1_$k.join}
    for {set k 0} {$k < 4} {incr k} {lappend high xgate.level2_$k}
    lappend high xgate.xlevel3_0.join xgate.xlevel3_1.join
    foreach node {hold_b strobe_b keep_p strobe_nand} {lappend high xgate.xlatch.$node}
    set lines {}
    foreach node $high {lappend lines ".ic v($node)=$vdd"}
    return [join $lines \n]
}

# Write one deck
# read_enable is launched 40 ps after the ck rising edge at 125 ps, like a controller flop,
# and is captured by the gate's first flop on the next rising edge at 375 ps.
proc write_deck {path header vdd strobe settings stop_time data_dir} {
    set deck [open $path w]
    puts $deck "* dqs_gate testbench"
    puts -nonewline $deck $header
    puts $deck ".param mismatch=0 wire_delay=1 wire_sampler=1"
    puts $deck "* Loosen vntol to avoid a NaN operating point of the tap select tree."
    puts $deck ".option vntol=1e-5"
    puts $deck ".include [file join $::root spice dqs_gate.sp]"
    puts $deck {
* Supplies
vgate vdd_gate 0 {vdd}
vbench vdd_bench 0 {vdd}

* Controller clock and read_enable
vck ck_source 0 pulse(0 {vdd} 112.5p 25p 25p 100p 250p)
rck ck_source ck {100*rscale}
vread read_source 0 pwl(0 0 152.5p 0 177.5p {vdd} 2152.5p {vdd} 2177.5p 0)
rread read_source read_enable {100*rscale}

* Static controls
vhalf half_source 0 dc 0
rhalf half_source half {1k*rscale}
vtap0 tap0_source 0 dc 0
rtap0 tap0_source tap0 {1k*rscale}
vtap1 tap1_source 0 dc 0
rtap1 tap1_source tap1 {1k*rscale}
vtap2 tap2_source 0 dc 0
rtap2 tap2_source tap2 {1k*rscale}
vtap3 tap3_source 0 dc 0
rtap3 tap3_source tap3 {1k*rscale}
}
    puts $deck "* Received strobe"
    puts $deck "vstrobe strobe_source 0 pwl([join $strobe { }])"
    puts $deck {rstrobe strobe_source strobe_in {100*rscale}

* Gate and its loads
xgate strobe_in ck read_enable half tap0 tap1 tap2 tap3 strobe_out gate_open vdd_gate 0 dqs_gate
nline_p line_in strobe_out vdd_bench vdd_bench pmos_rvt l=20n nfin=4
nline_n line_in strobe_out 0 0 nmos_rvt l=20n nfin=4
ndes_p des_in gate_open vdd_bench vdd_bench pmos_rvt l=20n nfin=2
ndes_n des_in gate_open 0 0 nmos_rvt l=20n nfin=2
cline line_in 0 {1f*cscale}
cdes des_in 0 {1f*cscale}
}
    puts $deck [idle_state $vdd]
    puts $deck ".control"
    puts $deck "set wr_singlescale\nset wr_vecnames"
    foreach setting $settings {
        lassign $setting half tap label
        puts $deck "alter vhalf dc=[expr {$half ? $vdd : 0}]"
        for {set bit 0} {$bit < 4} {incr bit} {
            puts $deck "alter vtap$bit dc=[expr {($tap >> $bit) & 1 ? $vdd : 0}]"
        }
        puts $deck "tran 1p ${stop_time}p uic"
        puts $deck "wrdata [file join $data_dir $label.txt] v(ck) v(strobe_in) v(strobe_out) v(gate_open) v(xgate.enable_tap_b) i(vgate)"
        puts $deck "destroy all"
    }
    puts $deck "quit"
    puts $deck ".endc\n.end"
    close $deck
}

# Write the read_enable capture deck
# Each trial moves read_enable against a ck rising edge, up at that edge and down two cycles
# later, so both data edges are tried at every offset.
proc write_capture_deck {path header vdd offsets capture_edge data_dir} {
    set points {0 0}
    set k 0
    foreach offset $offsets {
        set edge [expr {$capture_edge + 1000 * $k}]
        foreach {at from to} [list [expr {$edge + $offset}] 0 $vdd [expr {$edge + 500 + $offset}] $vdd 0] {
            lappend points [expr {$at - 12.5}]p $from [expr {$at + 12.5}]p $to
        }
        incr k
    }
    set stop [expr {$capture_edge + 1000 * $k}]
    set deck [open $path w]
    puts $deck "* dqs_gate read_enable capture"
    puts -nonewline $deck $header
    puts $deck ".param mismatch=0 wire_delay=1 wire_sampler=1"
    puts $deck ".option vntol=1e-5"
    puts $deck {
* First flop with its own clock split and loads
vgate vdd_gate 0 {vdd}
vck ck_source 0 pulse(0 {vdd} 112.5p 25p 25p 100p 250p)
rck ck_source ck {100*rscale}
xclock ck ck_rise ck_fall vdd_gate 0 gate_clock
xrise read_enable ck_rise 0 enable_rise vdd_gate 0 flip_flop
xfall enable_rise ck_fall 0 enable_fall vdd_gate 0 flip_flop
xhalf enable_rise enable_fall 0 enable_half_b vdd_gate 0 gate_mux
xpair enable_half_b stage_1 vdd_gate 0 gate_delay_pair
}
    puts $deck "vread read_source 0 pwl([join $points { }])"
    puts $deck "rread read_source read_enable {100*rscale}"
    puts $deck ".control\nset wr_singlescale\nset wr_vecnames"
    puts $deck "tran 1p ${stop}p uic"
    puts $deck "wrdata [file join $data_dir capture.txt] v(ck) v(read_enable) v(enable_rise)"
    puts $deck "quit\n.endc\n.end"
    close $deck
}

# Start one ngspice process
proc start_run {deck log} {
    set script "cd '[file dirname $deck]' && ngspice -b '$deck' > '$log' 2>&1"
    return [open [list | sh -c $script] r]
}

proc finish_run {pipe log} {
    read $pipe
    if {[catch {close $pipe}]} {
        bench::fail "ngspice failed, see $log"
    }
    set text [bench::read_file $log]
    foreach pattern {{[Aa]bort} {[Ee]rror[: ]} {singular matrix} {[Tt]imestep too small} {simulation interrupted}} {
        if {[regexp -line -- $pattern $text line]} {
            bench::fail "ngspice run [file tail $log]: '[string trim $line]', see $log"
        }
    }
}

# Sweep half and tap, one process for each half
set data_dir [file join $run_dir data]
file mkdir $data_dir
foreach old [glob -nocomplain -directory $data_dir *.txt] {file delete $old}
set strobe [strobe_points $vdd $preamble_start $stop_time]
set runs {}
foreach half {0 1} {
    set settings {}
    foreach tap $taps {
        lappend settings [list $half $tap sweep_h${half}_t$tap]
    }
    set deck [file join $run_dir sweep_h$half.sp]
    write_deck $deck $header $vdd $strobe $settings $stop_time $data_dir
    lappend runs [start_run $deck [file join $run_dir sweep_h$half.log]] [file join $run_dir sweep_h$half.log]
    bench::say "dqs_gate: started half $half, taps [join $taps ,]"
}

# Measure the open delay with strobe_in held low
set quiet_deck [file join $run_dir open_delay.sp]
write_deck $quiet_deck $header $vdd [list 0 0 ${stop_time}p 0] {{0 0 open_delay}} 1000 $data_dir

set capture_deck [file join $run_dir capture.sp]
write_capture_deck $capture_deck $header $vdd $capture_offsets $capture_edge $data_dir

foreach {pipe log} $runs {
    finish_run $pipe $log
    bench::say "dqs_gate: finished [file tail $log]"
}
set runs {}
foreach name {open_delay capture} {
    set log [file join $run_dir $name.log]
    lappend runs [start_run [file join $run_dir $name.sp] $log] $log
}
foreach {pipe log} $runs {
    finish_run $pipe $log
    bench::say "dqs_gate: finished [file tail $log]"
}

# Judge every setting
set command [list python3 [file join $root model gate_measure.py] \
    --data $data_dir --vdd $vdd --taps [join $taps ,] \
    --capture-edge $capture_edge --preamble-start $preamble_start --period $period \
    --capture-offsets=[join $capture_offsets ,]]
if {[catch {exec {*}$command 2>@1} report]} {
    puts stderr $report
    bench::fail "measurement failed"
}
puts $report
bench::figure cpu_s [format %.1f [bench::cpu_seconds]]
