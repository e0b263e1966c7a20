# ----------------------------------------------------------------------------
# gain16_element.tcl   closed-loop gain with the DC element drawn and ideal
# ----------------------------------------------------------------------------

# Runs the closed loop of test gain-16 at tt twice: with wien_gain as
# netlisted, and with XDX and XDY replaced by an ideal resistor from OUTF to
# INN, which is a study deck only. Run from the project's root:
#   tclsh study/gain16_element.tcl

set top [file dirname [file dirname [file normalize [info script]]]]
source [file join $top lib load.tcl]
cd $top
set ngspice::root [file join $top build study]
set gain_table [limits::read signoff/wien_osc.limits.toml]
set gain_size  [size::read build/size/wien_osc.tcl]

# the bench of test gain-16
set channel [open tests/gain.test r]
set text [read $channel]
close $channel
set first [string first "proc gain_closed" $text]
set last  [string first "\n}\n" $text $first]
if {$first < 0 || $last < 0} {
    error "study: tests/gain.test holds no proc gain_closed"
}
eval [string range $text $first [expr {$last + 2}]]

# drawn
puts [format "OUT/INP with XDX and XDY: %.5f" [gain_closed study_gain16_drawn $gain_size]]

# ideal stand-in of the pair
rename netlist::wien_gain netlist::wien_gain_drawn
proc netlist::wien_gain {size source} {
    set lines {}
    foreach line [split [netlist::wien_gain_drawn $size $source] "\n"] {
        if {[regexp {^XD[XY] } $line]} {
            continue
        }
        if {$line eq ".ends wien_gain"} {
            lappend lines "RSTUDY INN OUTF 800e6"
        }
        lappend lines $line
    }
    return [join $lines "\n"]
}
puts [format "OUT/INP with 800 MOhm in their place: %.5f" [gain_closed study_gain16_ideal $gain_size]]
