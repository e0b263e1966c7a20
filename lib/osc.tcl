# ----------------------------------------------------------------------------
# osc.tcl   oscillation bench of wien_osc
# ----------------------------------------------------------------------------

package provide alosize::osc 1.0
package require alosize::ngspice
package require alosize::loop
package require alosize::wave

namespace eval osc {
    variable ramp      100e-6
    variable cshunts   {1e-18 1e-17 1e-16}
    variable step_time 9e-3
    variable after     2e-3
    variable max_step  0.5e-6
    variable settle    {25 0.05}
    variable band      0.02
    variable current   2e-3
    variable periods   16
    variable harmonics 10
    variable delay     1e-3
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

# Every node gets a small capacitance to ground (cshunt), because without
# it the time step collapsed at TAP1 when the bias core started during the
# supply ramp at sample 17 of tt and samples 4 and 5 of ss_cold, whatever
# the ramp and the truncation tolerance.
proc osc::body {setup picks step_at stop {cshunt 1e-18}} {
    variable max_step
    set size [dict get $setup size]
    set vdd  [dict get $setup vdd]
    set other [other $vdd [dict get $setup supplies]]
    set levels [loop::levels $size [dict get $picks wien] [dict get $picks gain]]
    set circuit [loop::circuit $size [dict get $setup netlist] $vdd $levels \
        [supply $vdd $other $step_at] [dict get $picks vctrl]]
    return [join [list $circuit ".option cshunt=$cshunt" ".control" \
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
# and VCM, with the step at step_at and the end at stop; a step at stop or
# later gives no step figures. Each figure is measured on its own, and one
# that can't be measured is left out, with the reason in failures. The
# amplitude's spread is judged only by osc::judge, after the figures.
proc osc::measure {path step_at stop} {
    variable settle
    variable band
    variable current
    variable periods
    variable harmonics
    variable delay
    lassign [wave::read $path 4] time out inn idd vcm
    set result [dict create failures {}]
    set cycles [wave::cycles $time $out 0]
    set before [lmap cycle $cycles {expr {[lindex $cycle 1] <= $step_at ? $cycle : [continue]}}]

    # amplitude, frequency, start-up and settling before the step
    lassign $settle count tolerance
    lassign [wave::spread $before $count] amplitude spread
    dict set result amplitude $amplitude
    dict set result spread $spread
    dict set result freq [wave::frequency $before $count]
    if {[catch {wave::t90 $before $amplitude 0} t90]} {
        dict lappend result failures $t90
    } else {
        dict set result t90 $t90
    }
    if {[catch {wave::settle $before $amplitude $band 0} settling]} {
        dict lappend result failures $settling
    } else {
        dict set result settle $settling
    }

    # current, distortion and DC levels over whole periods before the step
    set crossings [wave::crossings $time $out 0]
    set ends [lmap t $crossings {expr {$t <= $step_at ? $t : [continue]}}]
    if {[catch {wave::average $time $idd $crossings [expr {$step_at - $current}] $step_at} idd_mean]} {
        dict lappend result failures $idd_mean
    } else {
        dict set result idd $idd_mean
    }
    if {[llength $ends] <= $periods} {
        dict lappend result failures "osc: [llength $ends] crossings before the step, too few for $periods periods"
    } else {
        set start [lindex $ends end-$periods]
        set end   [lindex $ends end]
        dict set result thd [dict get [wave::thd $time $out $start $end $periods $harmonics] thd]
        dict set result out_dc [expr {[wave::integral $time $out $start $end] / ($end - $start)}]
        dict set result inn_dc [expr {[wave::integral $time $inn $start $end] / ($end - $start)}]
    }

    # oscillation after the step
    if {$step_at < $stop} {
        set after [expr {$step_at + $delay}]
        dict set result step_ratio [wave::step_ratio $time $out $cycles $after $stop $amplitude \
            [expr {1.0 / [dict get $result freq]}]]
        set later [lmap cycle $cycles {expr {[lindex $cycle 0] >= $after ? $cycle : [continue]}}]
        if {[llength $later] >= 10} {
            dict set result stepped [math::statistics::mean [lmap cycle [lrange $later end-9 end] {wave::amplitude $cycle}]]
        }
    }
    return $result
}

# Reasons for which the figures of a run do not stand: the amplitude before
# the step spreads by more than the tolerance (it never settles), or a
# figure could not be measured, t90 and settle among them.
proc osc::judge {result} {
    variable settle
    lassign $settle count tolerance
    set found [dict get $result failures]
    if {[dict get $result spread] > $tolerance} {
        lappend found [format "osc: the amplitude never settles: the last %d periods before the step spread by %.4g%% about their mean %.6g V, more than %.4g%%" \
            $count [expr {100 * [dict get $result spread]}] [dict get $result amplitude] [expr {100 * $tolerance}]]
    }
    return $found
}

# A run at the first capacitance of the list that ngspice finishes: where
# the time step collapses, the run is made again at the next one. 1 aF
# moves the frequency at tt by 0.007%, and 1 fF, over the hundreds of
# internal nodes of the cap_cmim models, by 3.6%, so the list stays at
# 100 aF or less. Any other failure, or a collapse at every value, fails.
proc osc::cshunted {label cshunts command} {
    set tried {}
    foreach cshunt $cshunts {
        if {![catch {{*}$command $cshunt} values]} {
            if {[llength $tried]} {
                puts stderr "osc: $label ran at cshunt $cshunt after a collapsed time step at [join $tried {, }]"
            }
            return $values
        }
        set log [file join $ngspice::root $label run.log]
        if {[catch {open $log r} channel]} {
            error $values
        }
        set text [read $channel]
        close $channel
        if {![string match "*Timestep too small*" $text]} {
            error $values
        }
        lappend tried $cshunt
    }
    error "osc: $label: the time step collapsed at every cshunt of [join $cshunts {, }]: $values"
}

# The bench at a point {wien gain vctrl}: the transient, then the figures.
proc osc::run {setup picks label {step_at ""} {stop ""}} {
    variable after
    variable step_time
    variable cshunts
    if {$step_at eq ""} {
        set step_at $step_time
    }
    if {$stop eq ""} {
        set stop [expr {$step_at + $after}]
    }
    set values [cshunted $label $cshunts [list osc::deck_run $setup $picks $label $step_at $stop]]
    set path [file join $ngspice::root $label osc.txt]
    return [measure $path $step_at [dict get $values stop_s]]
}

proc osc::deck_run {setup picks label step_at stop cshunt} {
    return [ngspice::run $label [body $setup $picks $step_at $stop $cshunt] {stop_s} \
        -header [dict get $setup header] -title "osc bench"]
}

# Figures as name = value lines, each that was measured.
proc osc::figures {result} {
    set lines {}
    foreach {key name scale format} {
        t90        t90_ms      1e3 %.4f
        settle     settle_ms   1e3 %.4f
        idd        idd_ua      1e6 %.5f
        amplitude  amp_v       1   %.5f
        spread     spread_pct  1e2 %.3f
        freq       freq_khz    1e-3 %.4f
        thd        thd_pct     1   %.4f
        out_dc     out_dc_mv   1e3 %.3f
        inn_dc     inn_dc_mv   1e3 %.3f
        stepped    amp_step_v  1   %.5f
        step_ratio step_ratio  1   %.5f
    } {
        if {[dict exists $result $key]} {
            lappend lines [format "%s = $format" $name [expr {[dict get $result $key] * $scale}]]
        }
    }
    return $lines
}
