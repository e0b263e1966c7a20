# ----------------------------------------------------------------------------
# bench_time.tcl   CPU time of the trim, loop, osc and drift benches
# ----------------------------------------------------------------------------

# Runs each bench of the calibrated point at tt on the schematic and on the
# drawn cells extracted by `signoff extract` (build/extracted/) joined by the
# schematic's top level, each bench in a process of its own under
# /usr/bin/time, and prints user plus system seconds. The point is given as
# its codes, because the table is made on the schematic only. Run from the
# project's root after `make extract`:
#   tclsh study/bench_time.tcl WIEN GAIN VCTRL

set top [file dirname [file dirname [file normalize [info script]]]]
source [file join $top lib load.tcl]
cd $top

# ============================================================================
# Netlists
# ============================================================================

# The lines of a subcircuit in a text, from its .subckt to its .ends.
proc bench_time_span {lines cell} {
    set first [lsearch -regexp -nocase $lines "^\\.subckt\\s+$cell\\s"]
    set last  [lsearch -start [expr {max($first, 0)}] -regexp -nocase $lines "^\\.ends"]
    if {$first < 0 || $last < 0} {
        return {}
    }
    return [list $first $last]
}

# The schematic's text with each drawn cell's subcircuit replaced by its
# extraction.
proc bench_time_joined {schematic cells} {
    set lines [split [loop::text $schematic] "\n"]
    foreach cell $cells {
        set path [file join build extracted $cell.spice]
        if {![file readable $path]} {
            error "study: $path is missing; run make extract"
        }
        set extracted [split [loop::text $path] "\n"]
        set span [bench_time_span $extracted $cell]
        if {$span eq ""} {
            error "study: $path holds no subcircuit $cell"
        }
        set body [lrange $extracted {*}$span]
        set span [bench_time_span $lines $cell]
        if {$span eq ""} {
            error "study: the schematic holds no subcircuit $cell"
        }
        set lines [lreplace $lines {*}$span {*}$body]
    }
    return [join $lines "\n"]
}

# ============================================================================
# One bench
# ============================================================================

proc bench_time_run {bench netlist point} {
    set ngspice::root [file join build study bench_time]
    set spec  [spec::read spec/wien_osc.tcl]
    set table [limits::read signoff/wien_osc.limits.toml]
    set size  [size::read build/size/wien_osc.tcl]
    set corner [limits::corner $table tt]
    set setup [loop::setup $spec $table $size [ngspice::header $corner] [loop::text $netlist] [dict get $corner vdd]]
    set stop [freq::length $loop::floor [dict get $setup freq]]
    set label [file rootname [file tail $netlist]]_$bench
    switch $bench {
        trim {
            set f [dict get [freq::run $setup $point $label [dict get $setup vdd] $stop] freq]
            puts [format "freq_khz = %.4f" [expr {$f / 1e3}]]
        }
        loop {
            set row [dict create wien_code [dict get $point wien] gain_code [dict get $point gain] vctrl_v [dict get $point vctrl]]
            set result [loop::at_row $setup $label $row]
            puts [format "gain_low = %.4f gain_high = %.4f" [dict get $result gain_low] [dict get $result gain_high]]
        }
        osc {
            puts [join [osc::figures [osc::run $setup $point $label]] " "]
        }
        drift {
            lassign [dict get $setup supplies] low high
            set values {}
            foreach name {low nom high} vdd [list $low [dict get $spec supply] $high] {
                lappend values [dict get [freq::run $setup $point ${label}_$name $vdd $stop] freq]
            }
            puts [format "drift_pct = %.4f" [freq::drift $values [lindex $values 1]]]
        }
        default {
            error "study: no bench '$bench'"
        }
    }
}

# ============================================================================
# Main
# ============================================================================

if {[lindex $argv 0] eq "run"} {
    lassign $argv - bench netlist wien gain vctrl
    bench_time_run $bench $netlist [dict create wien $wien gain $gain vctrl $vctrl]
    exit 0
}
if {[llength $argv] != 3} {
    error "usage: tclsh study/bench_time.tcl WIEN GAIN VCTRL"
}
lassign $argv wien gain vctrl
file mkdir build/study
set joined build/study/wien_osc_extracted.spice
netlist::write $joined [bench_time_joined netlist/wien_osc.spice {wien_ref wien_bias wien_amp wien_gain wien_net}]
puts "bench  netlist    CPU (s)  result"
foreach netlist [list netlist/wien_osc.spice $joined] tag {schematic extracted} {
    foreach bench {trim loop osc drift} {
        set log [file join build study bench_time_${tag}_$bench.time]
        if {[catch {exec /usr/bin/time -f "%U %S" -o $log tclsh [info script] run $bench $netlist $wien $gain $vctrl} output]} {
            error "study: the $bench bench on the $tag netlist fails: $output"
        }
        set channel [open $log r]
        lassign [read $channel] user system
        close $channel
        puts [format "%-6s %-10s %7.1f  %s" $bench $tag [expr {$user + $system}] [string trim $output]]
    }
}
