#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# calibrate.tcl   calibrator of wien_osc, run by signoff sim
# ----------------------------------------------------------------------------

set top [file dirname [file dirname [file normalize [info script]]]]
source [file join $top lib load.tcl]

if {[catch {
    set setup [loop::signoff_setup $top]
    lassign [calib::bench $setup [file join $top build calib rows]] row log counts
    puts stderr [join $log "\n"]
    foreach name {wien_code gain_code vctrl_v freq_khz thd_pct t90_ms settle_ms gain_least} {
        puts "$name = [dict get $row $name]"
    }
    dict for {kind count} $counts {
        puts "runs_$kind = $count"
    }
    if {[dict get $row status] in {freq open}} {
        error "calib: the row of status [dict get $row status] was written, and the calibration of this sample fails"
    }
} message]} {
    puts stderr $message
    exit 1
}
