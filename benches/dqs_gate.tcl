#!/usr/bin/env tclsh
# DQS gate testbench

set gate_here [file dirname [file normalize [info script]]]
source [file join $gate_here common.tcl]
source [file join $gate_here stimulus.tcl]
source [file join $gate_here strobe_runs.tcl]

set root $bench::root
set period 250.0
set cycles 2
set spacing 5
set capture_edge 375
set capture_offsets {-25 -15 -10 -5 0 5 10 15 25}

# Read the corner
set corner tt
foreach arg $argv {
    if {[string match -* $arg]} {
        bench::fail "unknown option '$arg'"
    }
    set corner $arg
}

# Set up the run folder
set run [bench::setup dqs_gate $corner]
set corner [dict get $run corner]
set vdd [dict get $run values vdd]
set vddq [dict get $run values vddq]
strobe_runs::check_blocks
set folder [strobe_runs::folder $run sweep]
bench::say "dqs_gate: corner $corner, vdd $vdd V, run folder $folder"
set bias [strobe_runs::bias_point $run $folder]

# Plan the reads
# Every read holds read_enable for two ck cycles and sends a two-cycle burst at the same
# place against its capture edge, so the taps step the opening across the preamble. The
# read with its strobe held high tests the forced close, and the half step is read last
# because its close leaves the tap chain latest.
set reads {}
for {set tap 0} {$tap < 16} {incr tap} {
    lappend reads [list 0 $tap normal]
}
lappend reads {0 0 stuck} {1 0 normal}
set schedule {}
set k 0
foreach read $reads {
    lassign $read half tap kind
    set launch_cycle [expr {1 + $spacing * $k}]
    set capture [expr {$strobe_runs::ck_first_rise_ps + ($launch_cycle + 1) * $period}]
    set first [expr {$capture + ($kind eq "stuck" ? 235.0 : 420.0)}]
    lappend schedule [list $k $half $tap $capture $first $kind $launch_cycle]
    incr k
}
set stop [expr {[lindex $schedule end 3] + $spacing * $period}]

# Build the strobe of every read
# A stuck read keeps DQS_t high and DQS_c low for 500 ps after its last rise, as a receiver
# held high by undriven pads would, and then releases both pins. Its burst starts 185 ps
# earlier than the others, so that at every corner the gate opens in its preamble and the close
# arrives while the strobe is held high.
set ui $stimulus::ui_ps
set true_steps {}
set complement_steps {}
foreach entry $schedule {
    lassign $entry k half tap capture first kind
    lappend complement_steps [list [expr {$first - 2 * $ui}] $vddq]
    for {set edge 0} {$edge < 2 * $cycles} {incr edge} {
        set time [expr {$first + $edge * $ui}]
        set rising [expr {$edge % 2 == 0}]
        if {$kind eq "stuck" && $edge == 2 * $cycles - 1} {
            set time [expr {$time + 500}]
            lappend true_steps [list $time 0]
            break
        }
        lappend true_steps [list $time [expr {$rising ? $vddq : 0}]]
        lappend complement_steps [list $time [expr {$rising ? 0 : $vddq}]]
    }
    lappend complement_steps [list [expr {$first + 2 * $cycles * $ui}] 0]
}

# Build read_enable and the settings
# Settings change 60 ps before a capture edge, after the last read's close has left the chain.
set enable_changes {}
set half_changes {}
set tap_changes {0 {} 1 {} 2 {} 3 {}}
set last_half 0
set last_tap 0
foreach entry $schedule {
    lassign $entry k half tap capture first kind launch_cycle
    set launch [expr {$strobe_runs::ck_first_rise_ps + $launch_cycle * $period + $strobe_runs::launch_ps}]
    lappend enable_changes [list $launch $vdd] [list [expr {$launch + $cycles * $period}] 0]
    if {$half != $last_half} {
        lappend half_changes [list [expr {$capture - 60}] [expr {$half * $vdd}]]
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        if {(($tap ^ $last_tap) >> $bit) & 1} {
            dict lappend tap_changes $bit [list [expr {$capture - 60}] [expr {(($tap >> $bit) & 1) * $vdd}]]
        }
    }
    set last_half $half
    set last_tap $tap
}

# Write the sweep deck and its sources
set sources ".lib dram
[stimulus::pwl_source dqs_t dqs_t_pad [stimulus::points dqs_gate 0 $true_steps] $stimulus::dram_ohm]
[stimulus::pwl_source dqs_c dqs_c_pad [stimulus::points dqs_gate 0 $complement_steps] $stimulus::dram_ohm]
.endl
.lib controller
[clock_source ck ck $strobe_runs::ck_first_rise_ps $vdd]
[code_source read_enable read_enable 0 $enable_changes]
[code_source term_enable term_enable $vdd]
[code_source half half 0 $half_changes]
"
for {set bit 0} {$bit < 4} {incr bit} {
    append sources "[code_source tap$bit tap$bit 0 [dict get $tap_changes $bit]]\n"
}
bench::write_file [file join $folder sweep_sources.sp] "$sources.endl\n"
set text [strobe_runs::top $run "DQS gate sweep, corner $corner" 0]
append text ".ic v(vdd_gate)=$vdd v(vdd_dqs)=$vdd v(bias_p)=$bias
[strobe_runs::gate_idle xgate $vdd]
.include [bench::testbench dqs_gate_sweep]
.control
set wr_singlescale
set wr_vecnames
tran 1p ${stop}p 0 $strobe_runs::max_step uic
wrdata [file join $folder sweep.txt] v(ck) v(strobe_in) v(strobe_out) v(gate_open) v(xgate.enable_tap_b)
.endc
.end
"
bench::write_file [file join $folder sweep.sp] $text
set handle [open [file join $folder schedule.txt] w]
puts $handle "# read half tap capture_ps first_rise_ps kind"
foreach entry $schedule {
    puts $handle [join [lrange $entry 0 5] " "]
}
close $handle

# Write the read_enable capture deck
# Each trial moves read_enable against a ck rising edge, up at that edge and down two cycles
# later, so both data edges are tried at every offset.
set points {0 0}
set k 0
foreach offset $capture_offsets {
    set edge [expr {$capture_edge + 1000 * $k}]
    foreach {at from to} [list [expr {$edge + $offset}] 0 $vdd [expr {$edge + 500 + $offset}] $vdd 0] {
        lappend points [expr {$at - 12.5}]p $from [expr {$at + 12.5}]p $to
    }
    incr k
}
bench::write_file [file join $folder capture_sources.sp] "vread read_source 0 pwl([join $points { }])\n"
set text [strobe_runs::top $run "DQS gate read_enable capture, corner $corner" 0]
append text ".include [bench::testbench dqs_gate_capture]
.control
set wr_singlescale
set wr_vecnames
tran 1p [expr {$capture_edge + 1000 * $k}]p 0 $strobe_runs::max_step uic
wrdata [file join $folder capture.txt] v(ck) v(read_enable) v(enable_rise)
.endc
.end
"
bench::write_file [file join $folder capture.sp] $text

# Run both decks
bench::say "dqs_gate: [llength $schedule] reads in one run, [llength $capture_offsets] capture trials in another"
bench::ngspice_runs [list [list $folder sweep.sp] [list $folder capture.sp]]

# Judge every read
set command [list python3 [file join $root measure gate_measure.py] --data $folder --vdd $vdd \
    --cycles $cycles --capture-offsets=[join $capture_offsets ,]]
if {[catch {exec {*}$command 2>@1} report]} {
    bench::say $report
    bench::fail "measurement failed"
}
bench::print $report
bench::cost [bench::cpu_seconds]
