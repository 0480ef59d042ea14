#!/usr/bin/env tclsh
# Logic synthesis timing bench

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $bench::root flow synth_timing.tcl]

timing::main $argv
