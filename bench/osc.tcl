#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# osc.tcl   oscillation bench of wien_osc, run by signoff
# ----------------------------------------------------------------------------

set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top lib]
foreach file {limits spec ngspice divider gmid passive netlist wien trim gain size loop wave osc} {
    source [file join $top lib $file.tcl]
}

if {[catch {
    set setup [loop::signoff_setup $top]
    set picks [loop::picks $setup osc]
    puts [join [osc::figures [osc::run $setup $picks osc]] "\n"]
} message]} {
    puts stderr $message
    exit 1
}
