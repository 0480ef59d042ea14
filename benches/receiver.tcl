#!/usr/bin/env tclsh
# Receiver testbench

set root [file normalize [file join [file dirname [info script]] ..]]

proc note {text} {
    puts stderr "receiver: $text"
}

proc fail {text} {
    puts stderr "receiver: FAIL $text"
    exit 1
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_file {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# corner and run folder
set corners {
    tt {process TT vdd 0.70 rscale 1.0 cscale 1.0 vddq 0.50 temp 25}
    ss {process SS vdd 0.665 rscale 1.2 cscale 1.2 vddq 0.475 temp 105}
    ff {process FF vdd 0.735 rscale 0.8 cscale 0.8 vddq 0.525 temp 0}
}
if {[info exists env(SIGNOFF_HEADER)] && $env(SIGNOFF_HEADER) ne ""} {
    foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDQ} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set"
        }
    }
    set corner $env(SIGNOFF_CORNER)
    set run [file normalize $env(SIGNOFF_DIR)]
    set vdd $env(SIGNOFF_VDD)
    set vddq $env(SIGNOFF_VDDQ)
    set header [read_file $env(SIGNOFF_HEADER)]
    set netlist ".include \"[file normalize $env(SIGNOFF_NETLIST)]\"\n"
} else {
    set corner [expr {$argc > 0 ? [lindex $argv 0] : "tt"}]
    if {![dict exists $corners $corner]} {
        fail "unknown corner $corner (tt, ss or ff)"
    }
    set run [file join $root build receiver $corner]
    dict with corners $corner {
        set header "* $corner\n.include $env(PDK_ROOT)/asap7/models/ngspice/7nm_$process.pm\n"
        append header ".option seed=1\n.temp $temp\n"
        append header ".param vdd=$vdd\n.param rscale=$rscale\n.param cscale=$cscale\n.param vddq=$vddq\n"
    }
    set netlist ""
    foreach cell {termination receiver_bias dq_receiver dqs_receiver} {
        set path [file join $root build cells $cell.spice]
        if {![file exists $path]} {
            fail "$path is missing, netlist cells/$cell.sch first"
        }
        append netlist ".include \"$path\"\n"
    }
}
file mkdir $run
write_file [file join $run .spiceinit] \
    "set num_threads=1\nset ng_nomodcheck\nosdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n"
note "corner $corner, vdd $vdd, vddq $vddq, folder $run"

# Drop the header's seed so that each deck names its own.
set lines {}
foreach line [split $header "\n"] {
    if {![regexp -nocase {^\s*\.option\s+seed} $line]} {
        lappend lines $line
    }
}
set header [join $lines "\n"]

proc deck_top {title seed mismatch} {
    global header netlist
    set text "* $title\n$header\n.option seed=$seed\n"
    append text ".param mismatch=$mismatch wire_delay=1 wire_sampler=1\n"
    # Go straight to gmin stepping because the plain first Newton solve reports a singular bias node.
    append text ".option noopiter\n"
    append text $netlist
    return $text
}

proc simulate {name} {
    global run
    set started [clock milliseconds]
    set log [file join $run $name.log]
    if {[catch {exec ngspice -b $name.sp >& $log} message options]} {
        if {[dict get $options -errorcode] ne "NONE"} {
            fail "ngspice on $name.sp: $message (see $log)"
        }
    }
    set text [read_file $log]
    foreach pattern {abort error singular {timestep too small} failed} {
        if {[regexp -nocase -line "^.*$pattern.*$" $text found]} {
            fail "$name.sp: $found (see $log)"
        }
    }
    note "$name done in [expr {([clock milliseconds] - $started) / 1000.0}] s"
}

# Shared bench parts
set unit 125e-12
set ramp 31.25e-12
set drive_ohm 40
set pad_cap "{200f*cscale}"

proc bits_to_pwl {bits high start} {
    global unit ramp
    set level 0
    set points [list 0 0]
    set time $start
    foreach bit $bits {
        set target [expr {$bit ? $high : 0}]
        if {$target != $level} {
            lappend points [format %.4g $time] $level [format %.4g [expr {$time + $ramp}]] $target
            set level $target
        }
        set time [expr {$time + $unit}]
    }
    return "pwl([join $points { }])"
}

# Data and strobe patterns
set sequence {1 0 1 0 1 1 0 0 1 1 1 0 0 1 0 0}
set pattern {0 0}
set strobe {0 0}
for {set k 0} {$k < 28} {incr k} {
    lappend pattern [lindex $sequence [expr {$k % 16}]]
    lappend strobe [expr {$k % 2 == 0}]
}
set strobe_b [lmap bit $strobe {expr {1 - $bit}}]
set first_bit 6
set window_bits 16
set start [expr {$first_bit * $unit - 10e-12}]
set stop [expr {$start + $window_bits * $unit}]
set stop_time [expr {(2 + 28) * $unit + 100e-12}]
set high [expr {$vddq}]

# Transient deck
set text [deck_top "Receiver transient, $corner" 1 0]
append text "
vdq dq_supply 0 {vdd}
vdqs dqs_supply 0 {vdd}
vbias bias_supply 0 {vdd}
vload load_supply 0 {vdd}
renable load_supply enable 1k
xbias bias_p bias_supply 0 receiver_bias

vdq_drive dq_source 0 [bits_to_pwl $pattern {vddq} 0]
rdq_drive dq_source dq_pad $drive_ohm
cdq_pad dq_pad 0 $pad_cap
xdq_termination dq_pad enable 0 termination
vvref vref_source 0 {0.125*vddq/0.5}
rvref vref_source vref 500
cvref vref 0 1p
xdq dq_pad vref dq_out bias_p dq_supply 0 dq_receiver
Ndq_load_p dq_load dq_out load_supply load_supply pmos_rvt l=20n nfin=2
Ndq_load_n dq_load dq_out 0 0 nmos_rvt l=20n nfin=2

vdqs_drive_p dqs_source_p 0 [bits_to_pwl $strobe {vddq} 0]
rdqs_drive_p dqs_source_p dqs_pad_p $drive_ohm
cdqs_pad_p dqs_pad_p 0 $pad_cap
xdqs_termination_p dqs_pad_p enable 0 termination
vdqs_drive_n dqs_source_n 0 [bits_to_pwl $strobe_b {vddq} 0]
rdqs_drive_n dqs_source_n dqs_pad_n $drive_ohm
cdqs_pad_n dqs_pad_n 0 $pad_cap
xdqs_termination_n dqs_pad_n enable 0 termination
xdqs dqs_pad_p dqs_pad_n dqs_out bias_p dqs_supply 0 dqs_receiver
Ndqs_load_p dqs_load dqs_out load_supply load_supply pmos_rvt l=20n nfin=2
Ndqs_load_n dqs_load dqs_out 0 0 nmos_rvt l=20n nfin=2

.tran 0.5p [format %.4g $stop_time] 0 0.5p
.control
run
let dq_in = v(dq_pad)
let dq_out = v(dq_out)
let dqs_in = v(dqs_pad_p) - v(dqs_pad_n)
let dqs_out = v(dqs_out)
let dq_current = -i(vdq)
let dqs_current = -i(vdqs)
let bias_current = -i(vbias)
set wr_singlescale
set wr_vecnames
wrdata transient.txt dq_in dq_out dqs_in dqs_out dq_current dqs_current bias_current
.endc
.end
"
write_file [file join $run transient.sp] $text

# Termination deck
set text [deck_top "Termination I-V, $corner" 1 0]
append text "
venable enable_source 0 {vdd}
renable enable_source enable 1k
xtermination pad enable 0 termination
vpad pad 0 0
.dc vpad 0 0.7 0.01
.control
run
let pad_current = -i(vpad)
set wr_singlescale
set wr_vecnames
wrdata termination.txt pad pad_current
.endc
.end
"
write_file [file join $run termination.sp] $text

# Offset decks, one per seed
set seeds {1 2 3 4 5 6 7 8}
foreach seed $seeds {
    set text [deck_top "Receiver offset, $corner, seed $seed" $seed 1]
    append text "
vdq dq_supply 0 {vdd}
vdqs dqs_supply 0 {vdd}
vbias bias_supply 0 {vdd}
vload load_supply 0 {vdd}
xbias bias_p bias_supply 0 receiver_bias
vlevel level 0 {0.125*vddq/0.5}
vsweep sweep 0 0

rdq_drive sweep dq_pad $drive_ohm
rvref level vref 500
xdq dq_pad vref dq_out bias_p dq_supply 0 dq_receiver
Ndq_load_p dq_load dq_out load_supply load_supply pmos_rvt l=20n nfin=2
Ndq_load_n dq_load dq_out 0 0 nmos_rvt l=20n nfin=2

rdqs_drive_p sweep dqs_pad_p $drive_ohm
rdqs_drive_n level dqs_pad_n $drive_ohm
xdqs dqs_pad_p dqs_pad_n dqs_out bias_p dqs_supply 0 dqs_receiver
Ndqs_load_p dqs_load dqs_out load_supply load_supply pmos_rvt l=20n nfin=2
Ndqs_load_n dqs_load dqs_out 0 0 nmos_rvt l=20n nfin=2

.dc vsweep {0.125*vddq/0.5-0.06} {0.125*vddq/0.5+0.06} 0.25m
.control
run
set wr_singlescale
set wr_vecnames
let dq_in = v(dq_pad)
let out = v(dq_out)
wrdata offset_dq_$seed.txt dq_in vref out
let in_p = v(dqs_pad_p)
let in_n = v(dqs_pad_n)
let out = v(dqs_out)
wrdata offset_dqs_$seed.txt in_p in_n out
.endc
.end
"
    write_file [file join $run offset_$seed.sp] $text
}

# Run the decks
cd $run
foreach name [concat {termination transient} [lmap seed $seeds {string cat offset_ $seed}]] {
    foreach path [glob -nocomplain [file join $run $name*.txt]] {
        file delete $path
    }
    simulate $name
}

# Measure
set command [list python3 [file join $root model receiver_measure.py] \
    --transient transient.txt --termination termination.txt \
    --dq-offset {*}[lmap seed $seeds {string cat offset_dq_ $seed .txt}] \
    --dqs-offset {*}[lmap seed $seeds {string cat offset_dqs_ $seed .txt}] \
    --vdd $vdd --vddq $vddq --start $start --stop $stop \
    --bits $window_bits --cycles [expr {$window_bits / 2}] --bias-share [expr {1.0 / 9}]]
if {[catch {exec {*}$command 2>@ stderr} figures]} {
    fail "measurement: $figures"
}
puts $figures
