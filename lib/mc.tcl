# ----------------------------------------------------------------------------
# mc.tcl   Monte Carlo samples of wien_osc on the schematic
# ----------------------------------------------------------------------------

package provide alosize::mc 1.0
package require alosize::loop
package require alosize::osc
package require alosize::freq
package require alosize::calib
package require math::statistics

namespace eval mc {
    variable figures {wien_code gain_code vctrl_v freq_khz gain_low gain_high t90_ms idd_ua thd_pct step_ratio}
}

# ============================================================================
# One sample
# ============================================================================

# Figures of one sample at its row of the calibration table: the loop
# bench's loop-gain range, the trim bench's frequency, and the osc bench's
# start-up, current, distortion and supply step. An osc run whose figures
# do not stand fails the sample.
proc mc::sample {setup label row table} {
    set point [calib::point $row]
    set loop [loop::at_row $setup $label $row]
    set stop [freq::length [calib::floor $table] [dict get $setup freq]]
    set trim [freq::run $setup $point ${label}_trim [dict get $setup vdd] $stop]
    set osc [osc::run $setup $point ${label}_osc]
    set found [osc::judge $osc]
    if {[llength $found]} {
        error [join $found "; "]
    }
    return [dict create wien_code [dict get $row wien_code] gain_code [dict get $row gain_code] \
        vctrl_v [dict get $row vctrl_v] freq_khz [expr {[dict get $trim freq] / 1e3}] \
        gain_low [dict get $loop gain_low] gain_high [dict get $loop gain_high] \
        t90_ms [expr {[dict get $osc t90] * 1e3}] idd_ua [expr {[dict get $osc idd] * 1e6}] \
        thd_pct [dict get $osc thd] step_ratio [dict get $osc step_ratio]]
}

# Lines "name = value" of one sample's figures, and their reading back.
proc mc::text {result} {
    variable figures
    return [join [lmap name $figures {format "%s = %s" $name [dict get $result $name]}] "\n"]
}

proc mc::parse {text seed} {
    variable figures
    set result [dict create]
    foreach name $figures {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            error "mc: sample $seed gives no number for $name"
        }
        dict set result $name $value
    }
    return $result
}

# ============================================================================
# Samples
# ============================================================================

# Runs each seed as its own alosize process, at most jobs at once, and
# returns a dict seed -> figures, or seed -> {error message}.
proc mc::run {seeds jobs arguments} {
    variable done
    variable said
    set done [dict create]
    array unset said
    set next 0
    while {$next < [llength $seeds] || [dict size $done] < $next} {
        while {$next - [dict size $done] < $jobs && $next < [llength $seeds]} {
            set seed [lindex $seeds $next]
            set channel [open "|[list ./alosize mc-sample --seed $seed {*}$arguments] 2>@1" r]
            fconfigure $channel -blocking 0
            set said($seed) ""
            fileevent $channel readable [list mc::ended $channel $seed]
            incr next
        }
        vwait mc::done
    }
    set results [dict create]
    foreach seed $seeds {
        set text $said($seed)
        if {[dict get $done $seed] ne ""} {
            dict set results $seed [list error "[dict get $done $seed]: [string trim $text]"]
        } elseif {[catch {parse $text $seed} result]} {
            dict set results $seed [list error $result]
        } else {
            dict set results $seed $result
        }
    }
    return $results
}

proc mc::ended {channel seed} {
    variable done
    variable said
    append said($seed) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [expr {[catch {close $channel} message] ? "sample $seed failed" : ""}]
    dict set done $seed $status
}

# ============================================================================
# Report
# ============================================================================

proc mc::report {results command commit corner} {
    variable figures
    set failed [dict filter $results script {seed result} {expr {[lindex $result 0] eq "error"}}]
    set good [dict filter $results script {seed result} {expr {[lindex $result 0] ne "error"}}]
    set lines [list "Monte Carlo samples of wien_osc" [string repeat = 31] "" \
        "This report was written by \`$command\` at commit $commit. Each of [dict size $results] samples ran at $corner" \
        "with the kit's mismatch sections and its own fixed seed, on the schematic netlist/wien_osc.spice," \
        "at its row of the calibration table calib/wien_osc.csv. The frequency comes from the trim bench's" \
        "short form, the loop-gain range from the loop bench over VCTRL at the row's codes, and the start-up" \
        "time, supply current, distortion and supply-step ratio from the osc bench." ""]
    lappend lines "1 Summary" "---------" "" "The least, mean, greatest and standard deviation of each figure are listed below." ""
    set rule "============================  ==========  ==========  ==========  =========="
    lappend lines $rule [format "%-28s  %-10s  %-10s  %-10s  %s" figure least mean greatest sigma] $rule
    foreach name $figures {
        set values [lmap {seed result} $good {dict get $result $name}]
        if {[llength $values] < 2} {
            continue
        }
        lappend lines [format "%-28s  %-10.5g  %-10.5g  %-10.5g  %.4g" $name \
            [math::statistics::min $values] [math::statistics::mean $values] \
            [math::statistics::max $values] [math::statistics::stdev $values]]
    }
    lappend lines $rule ""
    lappend lines "2 Samples" "---------" "" "Each sample's figures are listed below." ""
    set head "seed  Wien  gain  VCTRL V  f kHz    least L  greatest L  t90 ms  IDD uA  THD %   step"
    lappend lines "::" "" "    $head"
    dict for {seed result} $results {
        if {[lindex $result 0] eq "error"} {
            lappend lines "    [format %-4s $seed]  failed: [lindex $result 1]"
            continue
        }
        lappend lines [format "    %-4s  %4d  %4d  %.4f   %.4f  %.4f   %.4f      %6.3f  %.4f  %6.3f  %.3f" $seed \
            [dict get $result wien_code] [dict get $result gain_code] [dict get $result vctrl_v] \
            [dict get $result freq_khz] [dict get $result gain_low] [dict get $result gain_high] \
            [dict get $result t90_ms] [dict get $result idd_ua] [dict get $result thd_pct] [dict get $result step_ratio]]
    }
    lappend lines ""
    if {[dict size $failed]} {
        lappend lines "[dict size $failed] sample(s) failed, as listed above." ""
    }
    return [list [join $lines "\n"] [dict size $failed]]
}
