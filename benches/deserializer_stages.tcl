# Neighbour stages of the deserializer bench

namespace eval deserializer_stages {
    variable library asap7/netlist/asap7sc7p5t_28_R.cdl
}

# Return the path of the kit's standard-cell CDL
proc deserializer_stages::library {} {
    variable library
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $library]
    if {![file readable $path]} {
        error "the standard-cell netlist $path is missing"
    }
    return $path
}

# Return one standard cell of a CDL file as a subcircuit of OSDI devices
# The CDL names its devices M and gives w, which BSIM-CMG takes from nfin, so each device is renamed
# N and keeps its l and nfin. Every net other than the supplies gets the 0.15 fF of a local net.
proc deserializer_stages::cell {path name} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines [split [regsub -all {\n\+} $text " "] "\n"]
    set start [lsearch -regexp $lines "(?i)^\\.subckt\\s+$name\\s"]
    if {$start < 0} {
        error "$name is not in $path"
    }
    set ports [lrange [regexp -all -inline {\S+} [lindex $lines $start]] 2 end]
    set ground [lsearch -inline -regexp $ports {(?i)^vss$}]
    set supply [lsearch -inline -regexp $ports {(?i)^vdd$}]
    if {$ground eq "" || $supply eq ""} {
        error "$name has no VDD and VSS ports"
    }

    # Read the devices up to .ENDS
    set devices {}
    set nets {}
    set ended 0
    foreach line [lrange $lines [expr {$start + 1}] end] {
        set line [string trim $line]
        if {[regexp -nocase {^\.ends\M} $line]} {
            set ended 1
            break
        }
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp -nocase {^M(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([np]mos_\w+)\s+(.*)$} $line -> \
                device drain gate source bulk model parameters]} {
            error "$name: cannot read '$line'"
        }
        if {![regexp -nocase {(?:^|\s)l=(\S+)} $parameters -> length] ||
            ![regexp -nocase {(?:^|\s)nfin=(\d+)(?:\s|$)} $parameters -> fins] || $fins < 1} {
            error "$name: device M$device has no l or nfin"
        }
        lappend devices "N$device $drain $gate $source $bulk $model l=$length nfin=$fins"
        foreach net [list $drain $gate $source] {
            if {$net ne $ground && $net ne $supply && [lsearch -exact $nets $net] < 0} {
                lappend nets $net
            }
        }
    }
    if {!$ended} {
        error "$name has no .ENDS"
    }
    if {![llength $devices]} {
        error "$name has no devices"
    }

    set text ".subckt $name [join $ports { }]\n[join $devices \n]\n"
    set index 0
    foreach net $nets {
        append text "Cwire[incr index] $net $ground {0.15f*cscale}\n"
    }
    append text ".ends $name\n"
    return $text
}

# Return how late the sampling edge lands after the middle of the data eye at the sampler pins
# planned is the eye's middle at the data source, source_edge the 50 % point there of the bit's
# edge half a unit interval earlier, and data_edge and strobe_edge the crossings at the pins.
proc deserializer_stages::sampling_offset {planned source_edge data_edge strobe_edge} {
    foreach value [list $planned $source_edge $data_edge $strobe_edge] {
        if {![string is double -strict $value]} {
            error "sampling offset: '$value' is not a time"
        }
    }
    if {$data_edge < $source_edge || $strobe_edge < $planned} {
        error "sampling offset: an edge at the pins comes before its source"
    }
    return [expr {$strobe_edge - ($planned + $data_edge - $source_edge)}]
}
