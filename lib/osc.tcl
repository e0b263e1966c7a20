# ----------------------------------------------------------------------------
# osc.tcl   oscillation bench of wien_osc
# ----------------------------------------------------------------------------

package provide alosize::osc 1.0
package require alosize::ngspice
package require alosize::loop
package require alosize::wave

namespace eval osc {
    variable ramp      100e-6
    variable step_time 12e-3
    variable after     4e-3
    variable max_step  0.25e-6
    variable settle    {25 0.05}
    variable current   2e-3
    variable periods   16
    variable harmonics 10
    variable hold      {1e-3 0.5 40}
}

# ============================================================================
# Timeline
# ============================================================================

# The other end of the supply range: the upper end from the nominal supply
# or below it, where the loop gain falls, and the lower end from above.
proc osc::other {vdd supplies} {
    lassign $supplies low high
    if {$low >= $high} {
        error "osc: the supply range $low to $high V is empty"
    }
    set middle [expr {($low + $high) / 2.0}]
    return [expr {$vdd <= $middle + 1e-9 ? $high : $low}]
}

# PWL of the supply: a ramp from 0, the corner's supply until the step,
# then the other end. The ramp takes 100 us, because at the end of a 10 us
# ramp the time step falls too small at the divider taps at some corners,
# with the trapezoidal rule and with Gear's.
proc osc::supply {vdd other step_at} {
    variable ramp
    return [format "dc %g pwl(0 0 %g %g %g %g %g %g)" $vdd $ramp $vdd $step_at $vdd \
        [expr {$step_at + $ramp}] $other]
}

# ============================================================================
# Deck
# ============================================================================

proc osc::body {setup picks step_at stop} {
    variable max_step
    set size [dict get $setup size]
    set vdd  [dict get $setup vdd]
    set other [other $vdd [dict get $setup supplies]]
    set levels [loop::levels $size [dict get $picks wien] [dict get $picks gain]]
    set circuit [loop::circuit $size [dict get $setup netlist] $vdd $levels \
        [supply $vdd $other $step_at] [dict get $picks vctrl]]
    return [join [list $circuit ".control" \
        "tran $max_step $stop 0 $max_step" \
        "let osc = v(out) - v(xdut.vcm)" \
        "let inn = v(xdut.inn) - v(xdut.vcm)" \
        "let idd = -i(vdd)" \
        "wrdata osc.txt osc inn idd v(xdut.vcm)" \
        "echo \"stop_s = $stop\"" \
        ".endc"] "\n"]
}

# ============================================================================
# Figures
# ============================================================================

# Figures of one waveform file: time, OUT - VCM, INN - VCM, supply current
# and VCM, with the step at step_at and the end at stop.
proc osc::measure {path step_at stop} {
    variable settle
    variable current
    variable periods
    variable harmonics
    variable hold
    lassign [wave::read $path 4] time out inn idd vcm

    # start-up and settled amplitude before the step
    set before [lmap cycle [wave::cycles $time $out 0] {
        expr {[lindex $cycle 1] <= $step_at ? $cycle : [continue]}
    }]
    set amplitude [wave::settled $before {*}$settle]
    set t90 [wave::t90 $before $amplitude 0]

    # current, distortion and DC levels over whole periods before the step
    set crossings [wave::crossings $time $out 0]
    set idd_mean [wave::average $time $idd $crossings [expr {$step_at - $current}] $step_at]
    set ends [lmap t $crossings {expr {$t <= $step_at ? $t : [continue]}}]
    if {[llength $ends] <= $periods} {
        error "osc: [llength $ends] crossings before the step, too few for $periods periods"
    }
    set start [lindex $ends end-$periods]
    set end   [lindex $ends end]
    set thd [wave::thd $time $out $start $end $periods $harmonics]
    set out_dc [expr {[wave::integral $time $out $start $end] / ($end - $start)}]
    set inn_dc [expr {[wave::integral $time $inn $start $end] / ($end - $start)}]

    # oscillation after the step
    lassign $hold delay fraction least
    set after [lmap cycle [wave::cycles $time $out 0] {
        expr {[lindex $cycle 0] >= $step_at + $delay ? $cycle : [continue]}
    }]
    wave::running $after [expr {$step_at + $delay}] $stop $amplitude $fraction $least
    set stepped [math::statistics::mean [lmap cycle [lrange $after end-9 end] {wave::amplitude $cycle}]]

    return [dict create t90 $t90 idd $idd_mean amplitude $amplitude thd [dict get $thd thd] \
        out_dc $out_dc inn_dc $inn_dc stepped $stepped]
}

# The bench at the picks of the loop bench: the transient, then the figures.
proc osc::run {setup picks label {step_at ""} {stop ""}} {
    variable after
    variable step_time
    if {$step_at eq ""} {
        set step_at $step_time
    }
    if {$stop eq ""} {
        set stop [expr {$step_at + $after}]
    }
    set values [ngspice::run $label [body $setup $picks $step_at $stop] {stop_s} \
        -header [dict get $setup header] -title "osc bench"]
    set path [file join $ngspice::root $label osc.txt]
    return [measure $path $step_at [dict get $values stop_s]]
}

proc osc::figures {result} {
    return [list \
        [format "t90_ms = %.4f" [expr {[dict get $result t90] * 1e3}]] \
        [format "idd_ua = %.5f" [expr {[dict get $result idd] * 1e6}]] \
        [format "amp_v = %.5f" [dict get $result amplitude]] \
        [format "thd_pct = %.4f" [dict get $result thd]] \
        [format "out_dc_mv = %.3f" [expr {[dict get $result out_dc] * 1e3}]] \
        [format "inn_dc_mv = %.3f" [expr {[dict get $result inn_dc] * 1e3}]] \
        [format "amp_step_v = %.5f" [dict get $result stepped]]]
}
