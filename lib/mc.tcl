# ----------------------------------------------------------------------------
# mc.tcl   Monte Carlo samples of wien_osc on the schematic
# ----------------------------------------------------------------------------

package provide alosize::mc 1.0
package require alosize::loop
package require alosize::osc
package require math::statistics

namespace eval mc {
    variable figures {tap1_v tap2_v tap3_v f0_untrimmed_khz wien_code gain_code gain_low gain_high vctrl_v t90_ms idd_ua}
}

# ============================================================================
# One sample
# ============================================================================

# Figures of one sample: the taps, the zero-phase frequency at the Wien code
# of the nominal corner (untrimmed), the picks and loop-gain range of the
# loop bench, and the osc bench at those picks.
proc mc::sample {setup label reference} {
    set picks [loop::picks $setup $label]
    set structure [wien::sized [dict get $setup size]]
    set f0 [loop::at_units $structure [dict get $picks coarse_rows] [wien::units $structure $reference]]
    set osc [osc::run $setup $picks ${label}_osc]
    lassign [dict get $picks taps] tap1 tap2 tap3
    return [dict create tap1_v $tap1 tap2_v $tap2 tap3_v $tap3 f0_untrimmed_khz [expr {$f0 / 1e3}] \
        wien_code [dict get $picks wien] gain_code [dict get $picks gain] \
        gain_low [dict get $picks gain_low] gain_high [dict get $picks gain_high] vctrl_v [dict get $picks vctrl] \
        t90_ms [expr {[dict get $osc t90] * 1e3}] idd_ua [expr {[dict get $osc idd] * 1e6}]]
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

proc mc::report {results command commit corner reference} {
    variable figures
    set failed [dict filter $results script {seed result} {expr {[lindex $result 0] eq "error"}}]
    set good [dict filter $results script {seed result} {expr {[lindex $result 0] ne "error"}}]
    set lines [list "Monte Carlo samples of wien_osc" [string repeat = 31] "" \
        "This report was written by \`$command\` at commit $commit. Each of [dict size $results] samples ran at $corner" \
        "with the kit's mismatch sections and its own fixed seed, on the schematic netlist/wien_osc.spice." \
        "The untrimmed f0 is the zero-phase frequency at Wien code $reference (the code of the nominal $corner" \
        "corner), the TRIM_GAIN code is the margin rule's at the Wien code nearest 25 kHz, and the supply" \
        "current and start-up time come from the osc bench at those codes." ""]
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
    set head "seed  tap1 V  VCM V   f0 kHz  Wien  gain  least L  greatest L  VCTRL V  t90 ms  IDD uA"
    lappend lines "::" "" "    $head"
    dict for {seed result} $results {
        if {[lindex $result 0] eq "error"} {
            lappend lines "    [format %-4s $seed]  failed: [lindex $result 1]"
            continue
        }
        lappend lines [format "    %-4s  %.4f  %.4f  %6.2f  %4d  %4d  %.4f   %.4f      %.3f    %6.3f  %.4f" $seed \
            [dict get $result tap1_v] [dict get $result tap2_v] [dict get $result f0_untrimmed_khz] \
            [dict get $result wien_code] [dict get $result gain_code] [dict get $result gain_low] \
            [dict get $result gain_high] [dict get $result vctrl_v] [dict get $result t90_ms] [dict get $result idd_ua]]
    }
    lappend lines ""
    if {[dict size $failed]} {
        lappend lines "[dict size $failed] sample(s) failed, as listed above." ""
    }
    return [list [join $lines "\n"] [dict size $failed]]
}
