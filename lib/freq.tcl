# ----------------------------------------------------------------------------
# freq.tcl   frequency transients of the trim and drift benches
# ----------------------------------------------------------------------------

package provide alosize::freq 1.0
package require alosize::ngspice
package require alosize::trim
package require alosize::loop
package require alosize::wave

namespace eval freq {
    variable max_step 1e-6
    variable kick     {10e-9 10e-6}
    variable start    0.16
    variable reach    0.65
    variable settle   1e-3
    variable periods  50
    variable least    1.005
}

# ============================================================================
# Values
# ============================================================================

# A check of lib/trim.tcl, its message in this file's name.
proc freq::checked {command args} {
    if {[catch {trim::$command {*}$args} result]} {
        error [regsub {^trim:} $result freq:]
    }
    return $result
}

# ============================================================================
# Length
# ============================================================================

# Length of the short form for a least loop gain: the time for the
# envelope to grow from the kick's amplitude to the greatest settled one,
# at sigma = 3 (L - 1) w0 / 2, then the settling time, then the periods
# over which the frequency is measured.
proc freq::length {gain aim} {
    variable start
    variable reach
    variable settle
    variable periods
    variable least
    checked number $gain "least loop gain"
    checked positive $aim "frequency"
    if {$gain < $least} {
        error [format "freq: a least loop gain of %.4f, below %.3f, grows too slowly to time" $gain $least]
    }
    set sigma [expr {3 * ($gain - 1) * 2 * acos(-1) * $aim / 2}]
    return [expr {log($reach / $start) / $sigma + $settle + $periods / $aim}]
}

# ============================================================================
# Deck
# ============================================================================

# The circuit at a point {wien gain vctrl} at a supply, from its operating
# point, kicked by a current pulse into INP.
proc freq::body {setup point vdd stop} {
    variable max_step
    variable kick
    lassign $kick current width
    set size [dict get $setup size]
    set levels [loop::levels $size [dict get $point wien] [dict get $point gain]]
    set circuit [loop::circuit $size [dict get $setup netlist] $vdd $levels "dc $vdd" [dict get $point vctrl]]
    set count [regsub -line {^iz\s+0 inp_amp dc 0 ac 0$} $circuit \
        [format "iz    0 inp_amp dc 0 pulse(0 %g 0 1n 1n %g)" $current $width] circuit]
    if {$count != 1} {
        error "freq: the loop circuit has no probe current source to kick"
    }
    return [join [list $circuit ".control" \
        "tran $max_step $stop 0 $max_step" \
        "let osc = v(out) - v(xdut.vcm)" \
        "wrdata osc.txt osc" \
        "echo \"stop_s = $stop\"" \
        ".endc"] "\n"]
}

# ============================================================================
# Figures
# ============================================================================

# Frequency and amplitude over the last periods of a waveform file of time
# and OUT - VCM.
proc freq::measure {path} {
    variable periods
    lassign [wave::read $path 1] time out
    set cycles [wave::cycles $time $out 0]
    lassign [wave::spread $cycles $periods] amplitude spread
    return [dict create freq [wave::frequency $cycles $periods] amplitude $amplitude spread $spread \
        cycles [llength $cycles]]
}

# The short form at a point and supply, for a length.
proc freq::run {setup point label vdd stop} {
    set values [ngspice::run $label [body $setup $point $vdd $stop] {stop_s} \
        -header [dict get $setup header] -title "trim bench"]
    return [measure [file join $ngspice::root $label osc.txt]]
}

# Spread of the frequencies at the supply ends and at the nominal supply,
# over the frequency there, in percent.
proc freq::drift {values nominal} {
    if {[llength $values] < 2} {
        error "freq: the drift needs two frequencies or more"
    }
    foreach value [concat $values [list $nominal]] {
        checked positive $value "frequency"
    }
    return [expr {100.0 * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / $nominal}]
}
