#!/usr/bin/env tclsh
# IBIS bench

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $here stimulus.tcl]

namespace eval ibis {
    # The IBIS tables must reach -Vcc and 2 Vcc at the highest supply of the specification
    # (0.7 V + 5 %), and the POWER clamp column of a low-supply corner reaches further down, so
    # every corner sweeps the same wider range.
    variable supply_max 0.735
    variable sweep_low -0.9
    variable sweep_high 1.6
    variable sweep_step 0.005
    variable threshold_span 0.06
    variable threshold_step 0.0001
    variable frequency 4e9
    variable hold_ps 150.0
    variable prbs_seed 0x7f
    variable bits 48
    variable lead_ps 200.0
    variable tail_ps 400.0
    variable max_step_ps 1
}

set corner [expr {$argc > 0 ? [lindex $argv 0] : "tt"}]
set run [bench::setup ibis $corner]
set corner [dict get $run corner]
set dir [dict get $run dir]
set vdd [dict get $run values vdd]
set vddq [dict get $run values vddq]
set root $bench::root
set wire_delay [bench::wire WIRE_DELAY]
set wire_sampler [bench::wire WIRE_SAMPLER]
set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
set writer [file join $root ibis venra_ibis.py]
bench::say "ibis: corner $corner, folder $dir"
foreach path [glob -nocomplain -directory $dir *.txt *.ibs *.json] {
    file delete $path
}

# Run a Python step and return its output
proc ibis::python {args} {
    global python
    if {[catch {exec $python {*}$args 2>@ stderr} output]} {
        bench::fail "[file tail [lindex $args 0]]: $output"
    }
    return $output
}

# Return the deck head: header and cells
proc ibis::head {title} {
    global run wire_delay wire_sampler
    set text "* $title\n[bench::header_text [dict get $run header]]\n"
    append text ".param mismatch=0 wire_delay=$wire_delay wire_sampler=$wire_sampler\n"
    append text ".include [dict get $run netlist]\n"
    return $text
}

# Return the transient of the swept pad: a rise and a fall between 0 V and the DQ high level
# with the DRAM driver's ramp, each followed by a hold in which the pad settles
proc ibis::ramp_source {high} {
    variable hold_ps
    set ramp [stimulus::ramp_ps]
    set points [list 0 0 $hold_ps 0 [expr {$hold_ps + $ramp}] $high [expr {3 * $hold_ps + $ramp}] $high \
        [expr {3 * $hold_ps + 2 * $ramp}] 0]
    return "pwl([join [lmap {time level} $points {format "%.4fp %.6f" $time $level}] { }])"
}

# Find the DQ levels at the pad and place the reference at their middle
bench::write_file [file join $dir levels.sp] "[ibis::head "Venra IBIS levels, corner $corner"]
.include [file join $root spice channel.sp]
.include [bench::testbench ibis_levels]
.end
"
set log [bench::ngspice $dir levels.sp 0]
foreach name {high_pad low_pad} {
    if {![regexp -line "^v\\($name\\) = (\[-+0-9.eE\]+)" $log -> value]} {
        bench::fail "no operating point of $name in [file join $dir levels.log]"
    }
    set point($name) $value
}
set vref [expr {($point(high_pad) + $point(low_pad)) / 2.0}]
bench::figure dq_high_v [format %.4f $point(high_pad)]
bench::figure vref_v [format %.4f $vref]

# Sweep the pads: I-V, receiver thresholds, AC admittance, then a rise and a fall for C_comp
set pads {dq_on dq_off dqs_on dqs_off}
bench::write_file [file join $dir sweep_sources.sp] ".lib reference
vvref vref_source 0 [format %.6f $vref]
.endl
.lib sweep
vsweep sweep 0 dc [format %.6f $vref] ac 1 [ibis::ramp_source $point(high_pad)]
.endl
"
set text "[ibis::head "Venra IBIS sweeps, corner $corner"]\n.include [bench::testbench ibis_sweeps]\n"
set span [expr {$ibis::threshold_span / 2.0}]
append text ".control
set wr_singlescale
set wr_vecnames
dc vsweep $ibis::sweep_low $ibis::sweep_high $ibis::sweep_step
let pad = v(sweep)
"
set vectors {pad}
foreach name $pads {
    append text "let ${name}_total = i(vpad_$name)\nlet ${name}_receiver = i(vreceiver_$name)\n"
    lappend vectors ${name}_total ${name}_receiver
}
append text "wrdata iv.txt [join $vectors { }]
dc vsweep [format %.6f [expr {$vref - $span}]] [format %.6f [expr {$vref + $span}]] $ibis::threshold_step
let pad = v(sweep)
let dq_out = v(out_dq_on)
let dqs_out = v(out_dqs_on)
wrdata threshold.txt pad dq_out dqs_out
ac lin 1 $ibis::frequency $ibis::frequency
"
set vectors {}
foreach name $pads {
    append text "let ${name}_cap = imag(i(vpad_$name)) / (2 * pi * real(frequency))\n"
    lappend vectors ${name}_cap
}
append text "wrdata capacitance.txt [join $vectors { }]
tran 0.1p [format %.4f [expr {4 * $ibis::hold_ps + 2 * [stimulus::ramp_ps]}]]p 0 0.5p
let pad = v(sweep)
"
set vectors {pad}
foreach name $pads {
    append text "let ${name}_total = i(vpad_$name)\n"
    lappend vectors ${name}_total
}
append text "wrdata ramp.txt [join $vectors { }]\n.endc\n.end\n"
set handle [open [file join $dir sweeps.sp] w]
puts -nonewline $handle $text
close $handle
bench::say "ibis: I-V, threshold and capacitance sweeps"
# Allow gmin stepping at a sweep point, because the receivers' charge-store capacitors (drain,
# source and body on vdd) leave their internal nodes singular at some pad voltages until it runs.
bench::ngspice $dir sweeps.sp any 1
bench::figure sweep_cpu_s [format %.1f [bench::cpu_seconds]]

# Turn the sweeps into this corner's tables and IBIS file
set values [dict merge [dict get $run values] [dict create vref $vref]]
if {[info exists ::env(SIGNOFF_PROCESS)]} {
    set process $::env(SIGNOFF_PROCESS)
} else {
    set process [bench::process [dict get $run header]]
}
dict set values process $process
set pairs {}
dict for {key value} $values {
    lappend pairs "\"$key\": [expr {[string is double -strict $value] ? $value : "\"$value\""}]"
}
set tables [file join $dir tables.json]
set output [ibis::python $writer tables --folder $dir --corner $corner --values "{[join $pairs {, }]}" \
    --supply-max $ibis::supply_max --deck [file join $dir sweeps.sp] --out $tables]
set corner_figures {}
foreach line [split $output \n] {
    if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
        bench::fail "venra_ibis.py tables printed '$line'"
    }
    dict set corner_figures $name $value
    bench::figure $name $value
}
set corner_ibs [file join $dir venra_$corner.ibs]
ibis::python $writer write --typ $tables --out $corner_ibs
set models [file join $dir ibis_models.sp]
set handle [open $models w]
foreach {model subcircuit} {venra_dq_odt40 ibis_dq venra_dqs_odt40 ibis_dqs} {
    ibis::python $writer spice --ibs $corner_ibs --model $model --subcircuit $subcircuit \
        --out [file join $dir $subcircuit.sp]
    puts $handle ".include [file join $dir $subcircuit.sp]"
}
close $handle

# Compare the IBIS pins with the transistor pads
# The same DRAM drivers and channels drive the transistor pads of the slice and the IBIS model of
# this corner with the termination on. The receivers are biased as in the slice, with vref at the
# mid-swing and the DQS gate held open.
set bits [prbs7 $ibis::prbs_seed $ibis::bits]
set bursts [expr {($ibis::bits + 15) / 16}]
set start_ps [expr {$ibis::lead_ps + 2 * $stimulus::ui_ps}]
set stop_ps [expr {$start_ps + 16 * $bursts * $stimulus::ui_ps + $ibis::tail_ps}]
set sources ".lib reference\nvvref vref_source 0 [format %.6f $vref]\n.endl\n"
foreach model {transistor ibis} {
    append sources ".lib $model\n[dq_driver dq_$model dq_${model}_dram $bits $start_ps $vddq 0]\n"
    append sources "[dqs_driver dqs_t_$model dqs_c_$model dqs_t_${model}_dram dqs_c_${model}_dram $bursts $start_ps $vddq]\n"
    append sources ".endl\n"
}
bench::write_file [file join $dir compare_sources.sp] $sources
set text [ibis::head "Venra IBIS against transistor pads, corner $corner"]
append text ".include [file join $root spice channel.sp]\n.include $models\n.include [bench::testbench ibis_compare]\n"
append text ".control
set wr_singlescale
set wr_vecnames
tran 0.5p ${stop_ps}p 0 ${ibis::max_step_ps}p
"
set vectors {}
foreach pin {dq dqs_t dqs_c} {
    foreach model {transistor ibis} {
        append text "let ${pin}_$model = v(${pin}_$model)\n"
        lappend vectors ${pin}_$model
    }
}
append text "wrdata waves.txt [join $vectors { }]\n.endc\n.end\n"
set handle [open [file join $dir compare.sp] w]
puts -nonewline $handle $text
close $handle
bench::say "ibis: PRBS7 of $ibis::bits bits into the transistor pads and the IBIS pins"
# Allow gmin stepping in the operating point, for the charge-store capacitors as in the sweeps
bench::ngspice $dir compare.sp any 1
bench::figure compare_cpu_s [format %.1f [bench::cpu_seconds]]

# Measure the largest difference over the whole run
set output [ibis::python [file join $root measure ibis_compare.py] --waves [file join $dir waves.txt] \
    --pins dq dqs_t dqs_c]
set figures {}
foreach line [split $output \n] {
    if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
        bench::fail "ibis_compare printed '$line'"
    }
    dict set figures $name $value
}
if {![dict exists $figures pad_error_pct]} {
    bench::fail "ibis_compare gave no pad_error_pct"
}
dict for {name value} $figures {
    bench::figure $name $value
}
# Check that the committed file holds this corner's tables
# A stale ibis/venra.ibs shows here as a table error of more than a rounding step.
set columns {tt typ ss min ff max}
if {[dict exists $columns $corner]} {
    set committed [file join $root ibis venra.ibs]
    if {[file exists $committed]} {
        set output [ibis::python $writer check --ibs $committed --tables $tables --column [dict get $columns $corner]]
        foreach line [split $output \n] {
            if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
                bench::fail "venra_ibis.py check printed '$line'"
            }
            bench::figure $name $value
        }
    } elseif {[info exists ::env(SIGNOFF_HEADER)]} {
        bench::fail "ibis/venra.ibs is missing; make ibis-file writes it"
    } else {
        bench::say "ibis: ibis/venra.ibs is missing, so it is not checked; make ibis-file writes it"
    }
}
# Report C_comp and the part of it beyond the 200 fF pad
set c_comp [dict get $corner_figures venra_dq_odt40_c_comp_ff]
bench::figure c_comp_ff $c_comp
bench::figure c_comp_devices_ff [format %.2f [expr {$c_comp - 200.0 * [dict get $run values cscale]}]]
bench::figure bits $ibis::bits
bench::cost [bench::cpu_seconds]
