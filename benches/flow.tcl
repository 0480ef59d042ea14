#!/usr/bin/env tclsh
# Logic flow bench

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $bench::root flow run_flow.tcl]

flow::main $argv
