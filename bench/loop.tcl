#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# loop.tcl   loop bench of wien_osc, run by signoff
# ----------------------------------------------------------------------------

set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top lib]
foreach file {limits spec ngspice divider gmid passive netlist wien trim gain size loop wave osc freq calib} {
    source [file join $top lib $file.tcl]
}

if {[catch {
    set setup [loop::signoff_setup $top]
    lassign [calib::signoff_row $setup $top] row
    puts [join [loop::figures [loop::at_row $setup loop $row]] "\n"]
} message]} {
    puts stderr $message
    exit 1
}
