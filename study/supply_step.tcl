#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# supply_step.tcl   DC levels and clipping through the osc bench's step
# ----------------------------------------------------------------------------

namespace eval supply_step {
    variable top    [file dirname [file dirname [file normalize [info script]]]]
    variable lead   1e-3
    variable tail   6e-3
    variable rail   20e-3
    variable count  16

    # name    vector             less VCM
    variable nodes {
        out    v(out)              1
        inn    v(xdut.inn)         1
        inp    v(inp_amp)          1
        vcm    v(xdut.vcm)         0
        pr_fb  v(xdut.pr_fb)       0
        vx     v(xdut.xgain.vx)    0
    }

    # nodes of the DC element of INN, each written where the netlist holds it
    variable element {
        nfb    NFB     v(xdut.xgain.nfb)   1
        nc2    NC2     v(xdut.xgain.nc2)   1
        outf   OUTF    v(xdut.xgain.outf)  1
        pr_inn PR_INN  v(xdut.pr_inn)      0
    }
}

# ============================================================================
# Inputs
# ============================================================================

proc supply_step::corner {text} {
    if {[catch {dict size $text}]} {
        error "supply_step: corner '$text' is not a dict"
    }
    foreach key {name process temp vdd res cap} {
        if {![dict exists $text $key]} {
            error "supply_step: the corner has no $key"
        }
    }
    return $text
}

# Vectors {name vector relative} of the run: the common nodes, then the
# element nodes that a device line of the netlist names.
proc supply_step::vectors {netlist} {
    variable nodes
    variable element
    set devices [join [lsearch -all -inline -not -regexp [split $netlist "\n"] {^\s*\*}] "\n"]
    set found $nodes
    foreach {name node vector relative} $element {
        if {[regexp -nocase "\\m$node\\M" $devices]} {
            lappend found $name $vector $relative
        }
    }
    lappend found vdd v(vdd) 0
    return $found
}

# CPU seconds of the ngspice runs waited for so far, from the kernel.
proc supply_step::children {} {
    set channel [open /proc/self/stat r]
    set text [read $channel]
    close $channel
    set fields [split [string trim [string range $text [expr {[string last ")" $text] + 1}] end]]]
    lassign [lrange $fields 13 14] user system
    return [expr {double($user + $system) / [exec getconf CLK_TCK]}]
}

# ============================================================================
# Deck
# ============================================================================

# The osc bench's circuit, with its supply step, and a transient that
# writes every vector of the study.
proc supply_step::body {setup point step_at stop vectors} {
    set size  [dict get $setup size]
    set vdd   [dict get $setup vdd]
    set other [osc::other $vdd [dict get $setup supplies]]
    set levels [loop::levels $size [dict get $point wien] [dict get $point gain]]
    set circuit [loop::circuit $size [dict get $setup netlist] $vdd $levels \
        [osc::supply $vdd $other $step_at] [dict get $point vctrl]]
    set lines [list $circuit ".control" "tran $osc::max_step $stop 0 $osc::max_step"]
    set names {}
    foreach {name vector relative} $vectors {
        lappend lines "let s_$name = $vector"
        lappend names s_$name
    }
    lappend lines "wrdata supply_step.txt [join $names]" "echo \"stop_s = $stop\"" ".endc"
    return [join $lines "\n"]
}

# ============================================================================
# Figures
# ============================================================================

# Share of a linear segment from a to b that lies below zero.
proc supply_step::below {a b} {
    if {$a < 0 && $b < 0} {
        return 1.0
    }
    if {$a >= 0 && $b >= 0} {
        return 0.0
    }
    return [expr {$a < 0 ? $a / ($a - $b) : $b / ($b - $a)}]
}

# Least distance of OUT to ground and to the supply over a period, and the
# shares of the period spent within the rail band of each.
proc supply_step::clipping {time out vdd from to} {
    variable rail
    set first [expr {max(0, [lsearch -sorted -bisect -real $time $from])}]
    set last  [lsearch -sorted -bisect -real $time $to]
    set low   Inf
    set high  Inf
    set shares {0.0 0.0}
    for {set i $first} {$i <= $last && $i < [llength $time] - 1} {incr i} {
        set t0 [lindex $time $i]
        set t1 [lindex $time $i+1]
        set from_here [expr {max($t0, $from)}]
        set to_here   [expr {min($t1, $to)}]
        if {$to_here <= $from_here} {
            continue
        }
        set ends {}
        foreach t [list $from_here $to_here] {
            set weight [expr {($t - $t0) / ($t1 - $t0)}]
            set o [expr {[lindex $out $i] + ([lindex $out $i+1] - [lindex $out $i]) * $weight}]
            set v [expr {[lindex $vdd $i] + ([lindex $vdd $i+1] - [lindex $vdd $i]) * $weight}]
            lappend ends [list $o [expr {$v - $o}]]
        }
        lassign $ends start end
        set span [expr {$to_here - $from_here}]
        foreach side {0 1} {
            set a [expr {[lindex $start $side] - $rail}]
            set b [expr {[lindex $end $side] - $rail}]
            lset shares $side [expr {[lindex $shares $side] + $span * [below $a $b]}]
        }
        set low  [expr {min($low, [lindex $start 0], [lindex $end 0])}]
        set high [expr {min($high, [lindex $start 1], [lindex $end 1])}]
    }
    set length [expr {$to - $from}]
    return [list $low $high [expr {[lindex $shares 0] / $length}] [expr {[lindex $shares 1] / $length}]]
}

# Means of every vector over from..to, those marked relative less VCM.
proc supply_step::means {time columns vectors from to} {
    set means [dict create]
    foreach {name vector relative} $vectors values $columns {
        dict set means $name [expr {[wave::integral $time $values $from $to] / ($to - $from)}]
    }
    foreach {name vector relative} $vectors {
        if {$relative} {
            dict set means $name [expr {[dict get $means $name] - [dict get $means vcm]}]
        }
    }
    return $means
}

# Per-period rows {end amplitude ratio growth means low high clip_low
# clip_high} from first on, the reference amplitude and the step ratios.
proc supply_step::measure {path vectors step_at stop bench_stop} {
    variable lead
    variable count
    set columns [wave::read $path [expr {[llength $vectors] / 3}]]
    set time [lindex $columns 0]
    set columns [lrange $columns 1 end]
    set names [lmap {name vector relative} $vectors {set name}]
    set out [lindex $columns [lsearch -exact $names out]]
    set vcm [lindex $columns [lsearch -exact $names vcm]]
    set vdd [lindex $columns [lsearch -exact $names vdd]]
    set osc [lmap o $out c $vcm {expr {$o - $c}}]
    set cycles [wave::cycles $time $osc 0]

    # reference before the step, as the osc bench takes it
    set before [lmap cycle $cycles {expr {[lindex $cycle 1] <= $step_at ? $cycle : [continue]}}]
    lassign $osc::settle settle_count
    set reference [lindex [wave::spread $before $settle_count] 0]
    set period [expr {1.0 / [wave::frequency $before $settle_count]}]
    set after [expr {$step_at + $osc::delay}]
    set ratios [list [wave::step_ratio $time $osc $cycles $after $bench_stop $reference $period] \
        [wave::step_ratio $time $osc $cycles $after $stop $reference $period]]

    # per period
    set rows {}
    set previous ""
    foreach cycle $cycles {
        lassign $cycle start end
        set amplitude [wave::amplitude $cycle]
        if {$end >= $step_at - $lead} {
            set growth [expr {$previous eq "" ? "" : $amplitude / $previous}]
            set means [means $time $columns $vectors $start $end]
            lappend rows [list $end $amplitude [expr {$amplitude / $reference}] $growth $means \
                {*}[clipping $time $out $vdd $start $end]]
        }
        set previous $amplitude
    }

    # levels over the periods before the step and over the last periods
    set ends [lmap cycle $before {lindex $cycle 1}]
    set levels [list before [means $time $columns $vectors [lindex $ends end-$count] [lindex $ends end]] \
        final [means $time $columns $vectors [lindex $cycles end-[expr {$count - 1}] 0] [lindex $cycles end 1]]]
    return [dict create rows $rows reference $reference period $period ratios $ratios levels $levels]
}

# ============================================================================
# Report
# ============================================================================

proc supply_step::shown {vectors} {
    return [lmap {name vector relative} $vectors {expr {$name eq "vdd" ? [continue] : $name}}]
}

proc supply_step::table {figures vectors} {
    set names [shown $vectors]
    set header [format "%8s %8s %6s %6s" t_ms amp_mv ratio growth]
    foreach name $names {
        append header [format " %8s" $name]
    }
    append header [format " %7s %7s %6s %6s %6s" low_mv high_mv clip_l clip_h vdd]
    set lines [list $header]
    foreach row [dict get $figures rows] {
        lassign $row end amplitude ratio growth means low high clip_low clip_high
        if {$growth ne ""} {
            set growth [format %.3f $growth]
        }
        set line [format "%8.3f %8.1f %6.3f %6s" [expr {$end * 1e3}] [expr {$amplitude * 1e3}] $ratio $growth]
        foreach name $names {
            append line [format " %+8.1f" [expr {[dict get $means $name] * 1e3}]]
        }
        append line [format " %7.1f %7.1f %5.1f%% %5.1f%% %6.3f" [expr {$low * 1e3}] [expr {$high * 1e3}] \
            [expr {100 * $clip_low}] [expr {100 * $clip_high}] [dict get $means vdd]]
        lappend lines $line
    }
    foreach {label means} [dict get $figures levels] {
        set line [format "%-31s" "$label ($supply_step::count periods)"]
        foreach name $names {
            append line [format " %+8.1f" [expr {[dict get $means $name] * 1e3}]]
        }
        lappend lines $line
    }
    return $lines
}

# ============================================================================
# Main
# ============================================================================

proc supply_step::main {arguments} {
    variable top
    variable tail
    if {[llength $arguments] ni {2 5}} {
        error "usage: tclsh study/supply_step.tcl CHECKOUT CORNER ?WIEN GAIN VCTRL?"
    }
    lassign $arguments folder text wien gain vctrl
    set folder [file normalize $folder]
    set corner [corner $text]
    set name [dict get $corner name]

    # checkout's own lib and inputs
    uplevel #0 [list source [file join $folder lib load.tcl]]
    set ngspice::root [file join $top build study supply_step_[file tail $folder]]
    set spec  [spec::read [file join $folder spec wien_osc.tcl]]
    set table [limits::read [file join $folder signoff wien_osc.limits.toml]]
    set size  [size::read [file join $folder build size wien_osc.tcl]]
    set netlist [loop::text [file join $folder netlist wien_osc.spice]]
    set setup [loop::setup $spec $table $size [ngspice::header $corner] $netlist [dict get $corner vdd]]
    set structure [wien::sized $size]
    puts "checkout $folder at [exec git -C $folder rev-parse --short HEAD], corner $corner"

    # calibration at the corner, unless the codes are given
    set spent [children]
    if {$wien eq ""} {
        lassign [calib::sample [calib::model $setup step_$name] [wien::ordered $structure] $structure \
            [dict get $setup freq] $loop::floor] row log counts
        puts [join $log "\n"]
        puts "runs: $counts"
        set point [calib::point $row]
    } else {
        set point [dict create wien $wien gain $gain vctrl $vctrl]
    }
    set calibrated [expr {[children] - $spent}]
    puts [format "point: Wien %d, TRIM_GAIN %d, VCTRL %.4f V; calibration CPU %.1f s" \
        [dict get $point wien] [dict get $point gain] [dict get $point vctrl] $calibrated]

    # transient through the step
    set step_at $osc::step_time
    set stop [expr {$step_at + $tail}]
    set vectors [vectors $netlist]
    set spent [children]
    set label osc_$name
    ngspice::run $label [body $setup $point $step_at $stop $vectors] {stop_s} \
        -header [dict get $setup header] -title "supply step study"
    set simulated [expr {[children] - $spent}]
    set figures [measure [file join $ngspice::root $label supply_step.txt] $vectors \
        $step_at $stop [expr {$step_at + $osc::after}]]

    # report
    set lines [list \
        [format "step at %.1f ms from %.2f V to %.2f V, end at %.1f ms; transient CPU %.1f s" \
            [expr {$step_at * 1e3}] [dict get $setup vdd] [osc::other [dict get $setup vdd] [dict get $setup supplies]] \
            [expr {$stop * 1e3}] $simulated] \
        [format "settled amplitude %.1f mV, period %.3f us; step ratio %.4f to the bench's end at %.1f ms, %.4f to %.1f ms" \
            [expr {[dict get $figures reference] * 1e3}] [expr {[dict get $figures period] * 1e6}] \
            [lindex [dict get $figures ratios] 0] [expr {($step_at + $osc::after) * 1e3}] \
            [lindex [dict get $figures ratios] 1] [expr {$stop * 1e3}]] \
        "levels in mV: out, inn, inp and the element nodes less VCM, the others to ground" \
        {*}[table $figures $vectors]]
    set text [join $lines "\n"]
    puts $text
    set channel [open [file join $ngspice::root $label periods.txt] w]
    puts $channel $text
    close $channel
}

supply_step::main $argv
