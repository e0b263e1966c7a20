#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# trim.tcl   trimmed frequency of wien_osc, run by signoff
# ----------------------------------------------------------------------------

set top [file dirname [file dirname [file normalize [info script]]]]
source [file join $top lib load.tcl]

if {[catch {
    set setup [loop::signoff_setup $top]
    lassign [calib::signoff_row $setup $top] row table
    set stop [freq::length [calib::floor $table] [dict get $setup freq]]
    set result [freq::run $setup [calib::point $row] trim [dict get $setup vdd] $stop]
    puts [format "freq_khz = %.4f" [expr {[dict get $result freq] / 1e3}]]
    puts [format "amp_v = %.5f" [dict get $result amplitude]]
    puts [format "spread_pct = %.3f" [expr {100 * [dict get $result spread]}]]
    puts [format "table_khz = %.4f" [dict get $row freq_khz]]
} message]} {
    puts stderr $message
    exit 1
}
