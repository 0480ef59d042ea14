#!/usr/bin/env tclsh
# Lane bench

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $here stimulus.tcl]

set corner [expr {[llength $argv] > 0 ? [lindex $argv 0] : "tt"}]
set run [bench::setup [expr {[info exists ::env(LANE_NAME)] ? $::env(LANE_NAME) : "lane"}] $corner]
set corner [dict get $run corner]
set dir [dict get $run dir]
set vdd [dict get $run values vdd]
set vddq [dict get $run values vddq]
set root $bench::root
cd $root
set started [bench::cpu_seconds]

# Hand-set codes for each corner
# strobe and deskew are the delay-line codes (tap * 8 + fine); the gate opens
# in ck cycle read_cycle + 1 at (half, tap).
set codes {
    tt {strobe 88 deskew 88 half 1 gate_tap 0 read_cycle 1}
    ss {strobe 81 deskew 88 half 1 gate_tap 0 read_cycle 1}
    ff {strobe 98 deskew 88 half 1 gate_tap 2 read_cycle 1}
}
set code [dict get $codes $corner]
foreach key {strobe deskew half gate_tap read_cycle} {
    if {[info exists ::env(LANE_[string toupper $key])]} {
        dict set code $key $::env(LANE_[string toupper $key])
    }
}

# Pattern: PRBS7 in reads of two seamless bursts
# The 128 bits are split over four reads that run side by side, each in its
# own folder and ngspice process, so the corner's wall time is a quarter.
set seed 0x7f
set bursts [expr {[info exists ::env(LANE_BURSTS)] ? $::env(LANE_BURSTS) : 2}]
set reads [expr {[info exists ::env(LANE_READS)] ? $::env(LANE_READS) : 4}]
set all_bits [prbs7 [expr {$seed}] [expr {16 * $bursts * $reads}]]
set skew_ps -40.0
set first_bit_ps 750.0
set ck_first_rise_ps 150.0
set stop_ps [expr {$first_bit_ps + 16 * $bursts * 125.0 + 700.0}]
set max_step [expr {[info exists ::env(LANE_MAXSTEP)] ? $::env(LANE_MAXSTEP) : "2p"}]
set wire_delay [expr {[info exists ::env(WIRE_DELAY)] ? $::env(WIRE_DELAY) : 1}]
set wire_sampler [expr {[info exists ::env(WIRE_SAMPLER)] ? $::env(WIRE_SAMPLER) : 1}]

# Find the receiver bias operating point
# The run starts from initial conditions (uic), because the cross-coupled
# delay chains and the latches have no unique operating point. The bias node
# settles in nanoseconds through its filter capacitor, so it and vref start
# at their operating points instead of at zero, and so do the supplies, so
# that the bias filter capacitor starts with its operating voltage.
set handle [open [file join $dir bias.sp] w]
puts $handle "Venra receiver bias operating point, corner $corner"
puts $handle ".include [dict get $run header]"
puts $handle ".include [dict get $run netlist]"
puts $handle ".param mismatch=0 wire_delay=$wire_delay wire_sampler=$wire_sampler"
puts $handle "vdd vdd 0 {vdd}"
puts $handle "xbias bias_p vdd 0 receiver_bias"
puts $handle ".control\nop\nprint v(bias_p)\n.endc\n.end"
close $handle
set log [bench::ngspice $dir bias.sp 0]
if {![regexp -line {^v\(bias_p\) = ([-+0-9.eE]+)} $log -> bias_p]} {
    bench::fail "no bias operating point in [file join $dir bias.log]"
}
bench::say "lane $corner: receiver bias at [format %.4f $bias_p] V"

# Deck of one read
proc write_deck {path bits} {
    global corner run root wire_delay wire_sampler vdd vddq bias_p first_bit_ps skew_ps bursts
    global ck_first_rise_ps code stop_ps max_step
set deck [open $path w]
puts $deck "Venra lane, PRBS7 through the channel, corner $corner"
puts $deck ".include [dict get $run header]"
puts $deck ".include [dict get $run netlist]"
foreach block {channel match_delay dq_deskew dqs_delay dqs_gate deserializer slice} {
    puts $deck ".include [file join $root spice $block.sp]"
}
puts $deck ".param mismatch=0 wire_delay=$wire_delay wire_sampler=$wire_sampler"
# Integrate with the trapezoidal rule. Gear took over 50 CPU minutes on some
# ff reads where the trapezoidal rule takes 9, with the same figures.
puts $deck ".option method=trap"

puts $deck "\n* supplies"
foreach supply {vdd_dq vdd_dqs vdd_other} {
    puts $deck "$supply $supply 0 {vdd}"
}
puts $deck "vterm term_return 0 0"

puts $deck "\n* reference at mid-swing, bench source"
puts $deck "vref_source vref_source 0 {vddq/4}"
puts $deck "rref vref_source vref 500"
puts $deck "cref vref 0 1p"
puts $deck ".ic v(vdd_dq)=$vdd v(vdd_dqs)=$vdd v(vdd_other)=$vdd"
puts $deck ".ic v(vref)=[expr {$vddq / 4.0}] v(xslice.bias_p)=$bias_p"

puts $deck "\n* DRAM drivers and channels"
puts $deck [dq_driver dq dq_dram $bits $first_bit_ps $vddq $skew_ps]
puts $deck [dqs_driver dqs_t dqs_c dqs_t_dram dqs_c_dram $bursts $first_bit_ps $vddq]
puts $deck "xchannel_dq dq_dram dq_pad channel"
puts $deck "xchannel_dqs_t dqs_t_dram dqs_t_pad channel"
puts $deck "xchannel_dqs_c dqs_c_dram dqs_c_pad channel"

puts $deck "\n* controller"
puts $deck [clock_source ck ck $ck_first_rise_ps $vdd]
puts $deck [read_enable_source read_enable read_enable $ck_first_rise_ps [dict get $code read_cycle] [expr {8 * $bursts}] $vdd]
puts $deck [code_source half half [expr {[dict get $code half] * $vdd}]]
puts $deck [code_source term_enable term_enable $vdd]
set gate_nodes {gate_tap0 gate_tap1 gate_tap2 gate_tap3}
set strobe_nodes {strobe_code0 strobe_code1 strobe_code2 strobe_code3 strobe_code4 strobe_code5 strobe_code6 strobe_code7 strobe_code8}
set deskew_nodes {deskew_code0 deskew_code1 deskew_code2 deskew_code3 deskew_code4 deskew_code5 deskew_code6}
puts $deck [code_bus gate_tap $gate_nodes [dict get $code gate_tap] $vdd]
puts $deck [code_bus strobe_code $strobe_nodes [dict get $code strobe] $vdd]
puts $deck [code_bus deskew_code $deskew_nodes [dict get $code deskew] $vdd]

puts $deck "\n* slice"
set ports [concat dq_pad dqs_t_pad dqs_c_pad vref ck read_enable half $gate_nodes $strobe_nodes $deskew_nodes \
    term_enable term_return word0 word1 word2 word3 word4 word5 word6 word7 word_first word_clock \
    vdd_dq vdd_dqs vdd_other 0]
puts $deck "xslice [join $ports { }] slice"

puts $deck "\n.control"
puts $deck "tran 1p ${stop_ps}p 0 $max_step uic"
puts $deck "let sampler_d = v(xslice.sampler_d)"
puts $deck "let sampler_d_b = v(xslice.sampler_d_b)"
puts $deck "let receiver_in = v(dq_pad)"
puts $deck "let receiver_vref = v(vref)"
puts $deck "let i_vdd_dq = i(vdd_dq)"
puts $deck "let i_vdd_dqs = i(vdd_dqs)"
puts $deck "let termination_v = v(dq_pad)"
puts $deck "let termination_i = i(vterm)"
puts $deck "let strobe = v(xslice.strobe)"
puts $deck "let gate_open = v(xslice.gate_open)"
puts $deck "let strobe_received = v(xslice.strobe_received)"
puts $deck "let strobe_gated = v(xslice.strobe_gated)"
puts $deck "let strobe_delayed = v(xslice.strobe_delayed)"
puts $deck "let dq_received = v(xslice.dq_received)"
puts $deck "set wr_singlescale"
puts $deck "set wr_vecnames"
puts $deck "linearize"
set vectors {word0 word1 word2 word3 word4 word5 word6 word7 word_first word_clock
    sampler_d sampler_d_b receiver_in receiver_vref i_vdd_dq i_vdd_dqs termination_v termination_i strobe gate_open
    strobe_received strobe_gated strobe_delayed dq_received}
puts $deck "wrdata lane.txt [join $vectors { }]"
puts $deck ".endc"
puts $deck ".end"
close $deck
}

set folders {}
for {set index 0} {$index < $reads} {incr index} {
    set folder [file join $dir read$index]
    file mkdir $folder
    file copy -force [file join $dir .spiceinit] $folder
    set bits [lrange $all_bits [expr {$index * 16 * $bursts}] [expr {($index + 1) * 16 * $bursts - 1}]]
    set handle [open [file join $folder bits.txt] w]
    puts $handle [join $bits \n]
    close $handle
    write_deck [file join $folder lane.sp] $bits
    lappend folders $folder
}

bench::say "lane $corner: strobe code [dict get $code strobe], deskew code [dict get $code deskew], gate half [dict get $code half] tap [dict get $code gate_tap], read cycle [dict get $code read_cycle]"
bench::say "lane $corner: [llength $all_bits] PRBS7 bits, seed $seed, in $reads reads of $bursts bursts, DQ skew $skew_ps ps, simulating [format %.1f [expr {$stop_ps / 1000.0}]] ns each"
bench::ngspice_all $folders lane.sp
set pairs {}
foreach folder $folders {
    if {![file exists [file join $folder lane.txt]]} {
        bench::fail "ngspice wrote no waveform table in $folder"
    }
    lappend pairs [file join $folder lane.txt]:[file join $folder bits.txt]
}

# Figures
foreach key {strobe deskew half gate_tap read_cycle} name {strobe_code deskew_code gate_half gate_tap read_cycle} {
    bench::figure $name [dict get $code $key]
}
puts "receiver eye node: v(dq_pad) against v(vref); sampler eye node: v(xslice.sampler_d) against v(xslice.sampler_d_b)"
set window_start [expr {($first_bit_ps + 250.0) * 1e-12}]
set window_stop [expr {$window_start + 16 * $bursts * 125e-12}]
set status [catch {exec python3 -m model.lane_measure {*}$pairs \
    --vdd $vdd --first-bit [expr {$first_bit_ps * 1e-12}] \
    --start $window_start --stop $window_stop 2>@ stderr} output]
if {$status} {
    bench::fail "lane measurement failed: $output"
}
puts $output
bench::figure cpu_s [format %.1f [expr {[bench::cpu_seconds] - $started}]]
