#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# loop.tcl   loop bench of wien_osc, run by signoff
# ----------------------------------------------------------------------------

set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top lib]
foreach file {limits spec ngspice divider gmid passive netlist wien trim gain size loop} {
    source [file join $top lib $file.tcl]
}

if {[catch {
    set setup [loop::signoff_setup $top]
    set picks [loop::picks $setup loop 0]
    puts [join [loop::figures $picks] "\n"]
    if {![dict get $picks rule]} {
        puts stderr "loop: no VCTRL holds the supply rule; f0_khz and phase_deg are at the VCTRL of greatest loop gain"
    }
} message]} {
    puts stderr $message
    exit 1
}
