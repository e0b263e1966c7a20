#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# osc.tcl   oscillation bench of wien_osc, run by signoff
# ----------------------------------------------------------------------------

set top [file dirname [file dirname [file normalize [info script]]]]
source [file join $top lib load.tcl]

if {[catch {
    set setup [loop::signoff_setup $top]
    lassign [calib::signoff_row $setup $top] row
    set result [osc::run $setup [calib::point $row] osc]
    puts [join [osc::figures $result] "\n"]
    set found [osc::judge $result]
    if {[llength $found]} {
        error [join $found "\n"]
    }
} message]} {
    puts stderr $message
    exit 1
}
