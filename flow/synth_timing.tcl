#!/usr/bin/env tclsh
# Logic synthesis and setup timing

# Source the bench helpers once, so a bench that sourced them keeps its start time
if {![namespace exists bench]} {
    source [file join [file dirname [file normalize [info script]]] .. benches common.tcl]
}

namespace eval timing {
    variable root $bench::root
    variable sources {rtl/read_fifo.sv rtl/trainer.sv rtl/venra_logic.sv}
    variable top venra_logic
    variable sdc flow/venra_logic.sdc
    # Setup path groups: every path captured on clk, the word_clock flip-flops
    # by the edge that launches them, the paths into the slot latch and from it
    # to the clock gates, and the deserializer's word inputs apart. A path into
    # the latch shows zero slack while it borrows time and a negative one when
    # it arrives after the latch closes. The path from the latch counts the
    # borrowed time.
    variable groups {
        clk              {-to [get_clocks clk]}
        word_clock_rise  {-from [all_registers -rise_clock word_clock] -to [all_registers -edge_triggered -data_pins]}
        word_clock_fall  {-from [all_registers -fall_clock word_clock] -to [all_registers -edge_triggered -data_pins]}
        word_clock_latch {-to [all_registers -level_sensitive -data_pins]}
        word_clock_gates {-from [all_registers -level_sensitive]}
        word_inputs      {-from [get_ports {word[*] word_first}]}
    }
    # Hold path groups
    variable hold_groups {
        word_clock_gates {-from [all_registers -level_sensitive]}
        word_inputs      {-from [get_ports {word[*] word_first}]}
    }
    variable derate_pct 5
    variable vt R
    # Liberty files of one corner, as the platform's config.mk lists them
    variable classes {
        AO     asap7sc7p5t_AO_RVT_%s_nldm_211120.lib.gz
        INVBUF asap7sc7p5t_INVBUF_RVT_%s_nldm_220122.lib.gz
        OA     asap7sc7p5t_OA_RVT_%s_nldm_211120.lib.gz
        SEQ    asap7sc7p5t_SEQ_RVT_%s_nldm_220123.lib
        SIMPLE asap7sc7p5t_SIMPLE_RVT_%s_nldm_211120.lib.gz
    }
    variable dont_use {*x1p*_ASAP7* *xp*_ASAP7* SDF* ICG*}
}

proc timing::need {tools} {
    foreach tool $tools {
        if {[auto_execok $tool] eq ""} {
            bench::fail "missing tool: $tool"
        }
    }
}

proc timing::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc timing::platform {} {
    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
        bench::fail "FLOW_HOME is not set (the OpenROAD flow's folder)"
    }
    return [file join $::env(FLOW_HOME) platforms asap7]
}

# Return {class file} pairs of one corner (SS, TT or FF), failing on a missing file
proc timing::liberty {corner} {
    variable classes
    set dir [file join [platform] lib NLDM]
    set files {}
    foreach {class pattern} $classes {
        set path [file join $dir [format $pattern $corner]]
        if {![file readable $path]} {
            bench::fail "missing Liberty file $path"
        }
        lappend files $class $path
    }
    return $files
}

# Read the first clock period of an SDC file, as the flow hands it to ABC
proc timing::first_period {sdc} {
    foreach line [split [bench::read_file $sdc] \n] {
        if {[regexp {^\s*create_clock\s.*-period\s+([0-9.]+)} $line -> period]} {
            return $period
        }
    }
    bench::fail "no create_clock -period in $sdc"
}

# Synthesise the RTL onto the corner's cells and return the netlist
proc timing::synthesise {dir corner} {
    variable root
    variable sources
    variable top
    variable sdc
    variable dont_use
    variable vt
    need {yosys}
    set libraries [liberty $corner]
    set cells [dict values $libraries]
    set platform [platform]
    set netlist [file join $dir $top.v]
    set log [file join $dir synth.log]
    file delete -force $netlist

    set liberty_arguments [join [lmap file $cells {list -liberty $file}]]
    set dont_use_arguments [join [lmap cell $dont_use {list -dont_use $cell}]]
    set constraints [file join $dir abc.constr]
    write_file $constraints "set_driving_cell BUFx2_ASAP7_75t_$vt\nset_load 3.898\n"

    # Map as the flow does: adders, latches, flip-flops from SEQ, the rest through ABC
    set script [join [list \
        "read_liberty -overwrite -setattr liberty_cell -lib $cells" \
        "read_slang -D SYNTHESIS --top $top [join [lmap file $sources {file join $root $file}]]" \
        "hierarchy -check -top $top" \
        "synth -top $top -flatten -extra-map [file join $::env(FLOW_HOME) platforms common lcu_kogge_stone.v]" \
        "opt -purge" \
        "extract_fa" \
        "techmap -map [file join $platform yoSys cells_adders_$vt.v]" \
        "techmap" \
        "opt -fast -purge" \
        "techmap -map [file join $platform yoSys cells_latch_$vt.v]" \
        "dfflibmap -liberty [dict get $libraries SEQ] $dont_use_arguments" \
        "opt" \
        "setundef -zero" \
        "abc -script [file join $::env(FLOW_HOME) scripts abc_speed.script] $liberty_arguments\
             $dont_use_arguments -constr $constraints -D [first_period [file join $root $sdc]]" \
        "splitnets" \
        "opt_clean -purge" \
        "hilomap -singleton -hicell TIEHIx1_ASAP7_75t_$vt H -locell TIELOx1_ASAP7_75t_$vt L" \
        "insbuf -buf BUFx2_ASAP7_75t_$vt A Y" \
        "check -assert -mapped" \
        "tee -o [file join $dir synth_stat.txt] stat $liberty_arguments" \
        "write_verilog -noattr -noexpr -nohex -nodec $netlist" \
    ] \n]
    set script_file [file join $dir synth.ys]
    write_file $script_file $script\n
    bench::say "synthesising $top on the $corner cells"
    if {[catch {exec yosys -q -l $log -s $script_file 2>@1} message]} {
        bench::fail "yosys failed (see $log):\n$message"
    }
    if {![file exists $netlist]} {
        bench::fail "yosys wrote no $netlist"
    }
    return $netlist
}

# Return OpenSTA lines that print each group's worst setup and hold path as
# slack, cell count, startpoint and endpoint
proc timing::group_lines {groups hold_groups} {
    set checks {}
    foreach {group selection} $groups {
        lappend checks timing_path max $group $selection
    }
    foreach {group selection} $hold_groups {
        lappend checks timing_hold min $group $selection
    }
    set lines {}
    foreach {tag delay group selection} $checks {
        lappend lines [string map [list TAG $tag DELAY $delay GROUP $group SELECTION $selection] {
set path_ends [find_timing_paths -path_delay DELAY SELECTION -group_path_count 1 -sort_by_slack]
if {[llength $path_ends] == 0} {
    puts "TAG GROUP none"
} else {
    set path_end [lindex $path_ends 0]
    set instances {}
    foreach point [get_property $path_end points] {
        set pin [get_full_name [get_property $point pin]]
        set slash [string last / $pin]
        if {$slash > 0 && [string range $pin 0 $slash-1] ni $instances} {
            lappend instances [string range $pin 0 $slash-1]
        }
    }
    set start [get_full_name [get_property $path_end startpoint]]
    set logic [expr {[llength $instances] - 1 - ([string first / $start] > 0)}]
    puts "TAG GROUP [get_property $path_end slack] $logic\
        [get_full_name [get_property $path_end startpoint]] [get_full_name [get_property $path_end endpoint]]"
}
}]
    }
    return $lines
}

# Return the OpenSTA lines of the on-chip variation derate
proc timing::derate_lines {} {
    variable derate_pct
    set late [expr {1.0 + $derate_pct / 100.0}]
    set early [expr {1.0 - $derate_pct / 100.0}]
    return [list "set_timing_derate -late $late" "set_timing_derate -early $early"]
}

# Return OpenSTA lines that print the data delay of the worst late and early
# register path, with the derate and again without it. They clear the derate,
# so they go after every other check.
proc timing::measure_lines {} {
    return {
proc data_delay {path_end} {
    set points [get_property $path_end points]
    return [expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points 0] arrival]}]
}
set derate_ends {}
foreach {check delay} {late max early min} {
    set path_end [lindex [find_timing_paths -path_delay $delay -from [all_registers -edge_triggered]\
        -to [all_registers -edge_triggered -data_pins] -sort_by_slack] 0]
    lappend derate_ends $check $delay [get_property $path_end startpoint] [get_property $path_end endpoint]\
        [data_delay $path_end]
}
set_timing_derate -late 1.0
set_timing_derate -early 1.0
foreach {check delay startpoint endpoint derated} $derate_ends {
    set path_end [lindex [find_timing_paths -path_delay $delay -from $startpoint -to $endpoint] 0]
    puts "timing_derate $check $derated [data_delay $path_end]"
}
}
}

# Return the late and early derate in percent that the arrivals of a report
# show, failing on a missing or garbled line
proc timing::applied_derates {report} {
    set derates {}
    set number {^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$}
    foreach line [split $report \n] {
        if {![regexp {^timing_derate (\S+) (.*)$} $line -> check rest]} {
            continue
        }
        lassign $rest derated plain
        if {$check ni {late early} || [dict exists $derates $check] || [llength $rest] != 2
                || ![regexp $number $derated] || ![regexp $number $plain] || $plain <= 0} {
            error "unparsed derate line '$line'"
        }
        set ratio [expr {$derated / $plain}]
        dict set derates $check [expr {$check eq "late" ? 100.0 * ($ratio - 1.0) : 100.0 * (1.0 - $ratio)}]
    }
    foreach check {late early} {
        if {![dict exists $derates $check]} {
            error "no $check derate in the timing report"
        }
    }
    return [list [dict get $derates late] [dict get $derates early]]
}

# Run OpenSTA on the netlist and return its report
proc timing::analyse {dir corner netlist} {
    variable root
    variable top
    variable sdc
    variable groups
    variable hold_groups
    variable derate_pct
    need {sta}
    set lines {}
    foreach file [dict values [liberty $corner]] {
        lappend lines "read_liberty $file"
    }
    lappend lines "read_verilog $netlist" "link_design $top"
    lappend lines "set timing_corner $corner" "read_sdc [file join $root $sdc]"
    lappend lines {*}[derate_lines]

    # Leave reset's recovery to the flow, because its synchronised net drives
    # every trainer flip-flop unbuffered until the flow repairs it
    lappend lines "set sta_recovery_removal_checks_enabled 0"
    lappend lines "report_checks -path_delay max -format full -fields {fanout} -digits 1 > [file join $dir worst_path.txt]"

    lappend lines {*}[group_lines $groups $hold_groups]
    lappend lines [measure_lines]
    lappend lines "exit"
    set script_file [file join $dir timing.tcl]
    write_file $script_file [join $lines \n]\n
    bench::say "timing $top at the $corner corner with a $derate_pct % derate"
    set log [file join $dir timing.log]
    if {[catch {exec sta -no_init -no_splash -exit $script_file > $log 2>@1} message]} {
        bench::fail "sta failed (see $log):\n$message"
    }
    return [bench::read_file $log]
}

# Return group -> {slack_ps cells startpoint endpoint} from a report, failing
# on a missing group. The tag picks the setup lines (timing_path) or the hold
# lines (timing_hold).
proc timing::parse {report groups {tag timing_path}} {
    set check [dict get {timing_path setup timing_hold hold} $tag]
    set result [dict create]
    foreach line [split $report \n] {
        if {[regexp {^\s*Error} $line]} {
            error "sta reported an error: $line"
        }
        if {![regexp "^$tag (\\S+) (.*)\$" $line -> group rest]} {
            continue
        }
        if {$rest eq "none"} {
            error "no constrained $check path in $group"
        }
        if {[llength $rest] != 4 || ![string is double -strict [lindex $rest 0]]
                || ![string is integer -strict [lindex $rest 1]]} {
            error "unparsed timing line '$line'"
        }
        dict set result $group $rest
    }
    foreach group $groups {
        if {![dict exists $result $group]} {
            error "no $check slack of $group in the timing report"
        }
    }
    return $result
}

proc timing::main {arguments} {
    variable root
    variable groups
    variable hold_groups
    if {[llength $arguments] > 1} {
        bench::fail "usage: tclsh flow/synth_timing.tcl \[SS|TT|FF\]"
    }
    set corner [expr {[llength $arguments] ? [lindex $arguments 0] : "SS"}]
    if {$corner ni {SS TT FF}} {
        bench::fail "unknown corner '$corner' (SS, TT or FF)"
    }
    set dir [file join $root build flow [string tolower $corner]]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
    }
    file mkdir $dir

    set netlist [synthesise $dir $corner]
    set report [analyse $dir $corner $netlist]
    if {[catch {parse $report [dict keys $groups]} paths]} {
        bench::fail "$paths (see [file join $dir timing.log])"
    }
    if {[catch {parse $report [dict keys $hold_groups] timing_hold} hold_paths]} {
        bench::fail "$hold_paths (see [file join $dir timing.log])"
    }
    foreach group [dict keys $groups] {
        lassign [dict get $paths $group] slack cells startpoint endpoint
        bench::say "worst $group path: $startpoint to $endpoint through $cells cells"
        bench::figure setup_slack_${group}_ps [format %.1f $slack]
        bench::figure path_cells_$group $cells
    }
    foreach group [dict keys $hold_groups] {
        lassign [dict get $hold_paths $group] slack cells startpoint endpoint
        bench::say "worst $group hold path: $startpoint to $endpoint through $cells cells"
        bench::figure hold_slack_${group}_ps [format %.1f $slack]
    }
    if {[catch {applied_derates $report} derates]} {
        bench::fail "$derates (see [file join $dir timing.log])"
    }
    lassign $derates late early
    bench::say "derate measured on the worst register paths: late [format %.2f $late] %, early [format %.2f $early] %"
    bench::figure derate_late_pct [format %.2f $late]
    bench::figure derate_early_pct [format %.2f $early]
    bench::figure derate_pct [format %.2f [expr {min($late, $early)}]]
    bench::cost [bench::cpu_seconds]
}

# Run only when called as a script, so a test can source the procs
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    timing::main $argv
}
