#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# drift.tcl   frequency drift of wien_osc over the supply, run by signoff
# ----------------------------------------------------------------------------

set top [file dirname [file dirname [file normalize [info script]]]]
source [file join $top lib load.tcl]

if {[catch {
    set setup [loop::signoff_setup $top]
    lassign [calib::signoff_row $setup $top] row table
    set stop [freq::length [calib::floor $table] [dict get $setup freq]]
    lassign [dict get $setup supplies] low high
    set nominal [dict get $setup spec supply]
    set values {}
    foreach name {low nom high} vdd [list $low $nominal $high] {
        set f [dict get [freq::run $setup [calib::point $row] drift_$name $vdd $stop] freq]
        puts [format "freq_%s_khz = %.4f" $name [expr {$f / 1e3}]]
        lappend values $f
    }
    puts [format "drift_pct = %.4f" [freq::drift $values [lindex $values 1]]]
} message]} {
    puts stderr $message
    exit 1
}
