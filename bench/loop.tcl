#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# loop.tcl   loop bench of wien_osc, run by signoff
# ----------------------------------------------------------------------------

set top [file dirname [file dirname [file normalize [info script]]]]
source [file join $top lib load.tcl]

if {[catch {
    set setup [loop::signoff_setup $top]
    lassign [calib::signoff_row $setup $top] row
    puts [join [loop::figures [loop::at_row $setup loop $row]] "\n"]
} message]} {
    puts stderr $message
    exit 1
}
