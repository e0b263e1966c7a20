# ----------------------------------------------------------------------------
# divider.tcl   sizing of the divider stack and VCM bypass
# ----------------------------------------------------------------------------

package provide alosize::divider 1.0
package require alosize::ngspice
package require alosize::limits

namespace eval divider {
    variable rounds 3
}

# ============================================================================
# Stack netlists
# ============================================================================

# Four diode-connected sg13_lv_nmos from node top to ground, bodies at ground,
# device k of width unit_w times its multiplier. Taps are PREFIX_t1 to _t3.
proc divider::stack {prefix top mult unit_w length} {
    set nodes [list 0 ${prefix}_t1 ${prefix}_t2 ${prefix}_t3 $top]
    set lines {}
    for {set k 1} {$k <= 4} {incr k} {
        set drain [lindex $nodes $k]
        set source [lindex $nodes [expr {$k - 1}]]
        set width [width $unit_w [lindex $mult [expr {$k - 1}]]]
        lappend lines "x${prefix}_m$k $drain $drain $source 0 sg13_lv_nmos w=${width}u l=${length}u ng=1"
    }
    return $lines
}

proc divider::width {unit_w mult} {
    return [format %g [expr {round($unit_w * $mult * 1000) / 1000.0}]]
}

# Nondecreasing multipliers of the upper three devices over the unit bottom.
proc divider::candidates {mult_max} {
    set found {}
    for {set a 1} {$a <= $mult_max} {incr a} {
        for {set b $a} {$b <= $mult_max} {incr b} {
            for {set c $b} {$c <= $mult_max} {incr c} {
                lappend found [list 1 $a $b $c]
            }
        }
    }
    return $found
}

# ============================================================================
# Picks
# ============================================================================

# The candidate whose worst tap error is least; ties go to the fewer units.
# Each entry is {mult taps}.
proc divider::best {entries targets} {
    if {[llength $entries] == 0} {
        error "divider: no candidate stacks to choose from"
    }
    set best ""
    foreach entry $entries {
        lassign $entry mult taps
        if {[llength $taps] != [llength $targets]} {
            error "divider: candidate $mult has [llength $taps] taps, not [llength $targets]"
        }
        set worst 0.0
        foreach tap $taps target $targets {
            set worst [expr {max($worst, abs($tap - $target))}]
        }
        set units [tcl::mathop::+ {*}$mult]
        if {$best eq "" || $worst < $best_worst - 1e-9
                || (abs($worst - $best_worst) <= 1e-9 && $units < $best_units)} {
            set best $entry
            set best_worst $worst
            set best_units $units
        }
    }
    return [list {*}$best $best_worst]
}

# The shortest length whose current stays within the target. Each entry is
# {length current}; the list may come in any order.
proc divider::shortest {entries target} {
    set chosen ""
    foreach entry $entries {
        lassign $entry length current
        if {![string is double -strict $current]} {
            error "divider: current '$current' at length $length is not a number"
        }
        if {$current <= $target && ($chosen eq "" || $length < [lindex $chosen 0])} {
            set chosen $entry
        }
    }
    if {$chosen eq ""} {
        set least [lindex [lsort -real -index 1 $entries] 0]
        error "divider: no length holds the current within [engineering $target A];\
               the least is [engineering [lindex $least 1] A] at [lindex $least 0] um"
    }
    return $chosen
}

# Refuses a branch current past the limit of the specification.
proc divider::check_budget {current limit corner} {
    if {![string is double -strict $current] || ![string is double -strict $limit]} {
        error "divider: can't compare current '$current' with limit '$limit'"
    }
    if {$current > $limit} {
        error "divider: the branch current at $corner is [engineering $current A],\
               past the limit of [engineering $limit A]"
    }
}

proc divider::engineering {value unit} {
    foreach {scale prefix} {1e-15 f 1e-12 p 1e-9 n 1e-6 u 1e-3 m 1 ""} {
        if {abs($value) < $scale * 1000} {
            return "[format %.4g [expr {$value / $scale}]] $prefix$unit"
        }
    }
    return "[format %.4g $value] $unit"
}

# ============================================================================
# Searches
# ============================================================================

# Taps of every candidate stack at one corner, in one run.
proc divider::ratio_run {name candidates unit_w length corner} {
    set lines [list "vdd vdd 0 {vdd}"]
    set index 0
    foreach mult $candidates {
        incr index
        lappend lines "vdd_c$index c${index}_top 0 {vdd}"
        lappend lines {*}[stack c$index c${index}_top $mult $unit_w $length]
    }
    lappend lines ".control" "op"
    set expect {}
    for {set i 1} {$i <= $index} {incr i} {
        foreach k {1 2 3} {
            lappend lines "echo \"c${i}_t$k = \$&v(c${i}_t$k)\""
            lappend expect c${i}_t$k
        }
    }
    lappend lines ".endc"
    set values [ngspice::run $name [join $lines "\n"] $expect -corner $corner]

    set entries {}
    set index 0
    foreach mult $candidates {
        incr index
        set taps {}
        foreach k {1 2 3} {
            lappend taps [dict get $values c${index}_t$k]
        }
        lappend entries [list $mult $taps]
    }
    return $entries
}

# Branch current of one stack at each length, in one run.
proc divider::length_run {name mult unit_w lengths corner} {
    set lines {}
    set expect {}
    set index 0
    foreach length $lengths {
        incr index
        lappend lines "vdd_l$index l${index}_top 0 {vdd}"
        lappend lines {*}[stack l$index l${index}_top $mult $unit_w $length]
    }
    lappend lines ".control" "op"
    for {set i 1} {$i <= $index} {incr i} {
        lappend lines "echo \"i_l$i = \$&i(vdd_l$i)\""
        lappend expect i_l$i
    }
    lappend lines ".endc"
    set values [ngspice::run $name [join $lines "\n"] $expect -corner $corner]

    set entries {}
    set index 0
    foreach length $lengths {
        incr index
        lappend entries [list $length [expr {-[dict get $values i_l$index]}]]
    }
    return $entries
}

# Taps and branch current of one stack at one corner.
proc divider::point {name mult unit_w length corner} {
    set lines [list "vdd p_top 0 {vdd}"]
    lappend lines {*}[stack p p_top $mult $unit_w $length]
    lappend lines ".control" "op"
    foreach k {1 2 3} {
        lappend lines "echo \"t$k = \$&v(p_t$k)\""
    }
    lappend lines "echo \"i = \$&i(vdd)\"" ".endc"
    set values [ngspice::run $name [join $lines "\n"] {t1 t2 t3 i} -corner $corner]
    dict set values i [expr {-[dict get $values i]}]
    return $values
}

# Drain current of each device of the stack alone at one weak-inversion bias,
# as a share of the lowest device's current.
proc divider::width_ratios {name mult unit_w length corner} {
    set lines [list "vg g 0 0.1"]
    set expect {}
    for {set k 1} {$k <= 4} {incr k} {
        set width [width $unit_w [lindex $mult [expr {$k - 1}]]]
        lappend lines "vd$k d$k 0 0.3" "x$k d$k g 0 0 sg13_lv_nmos w=${width}u l=${length}u ng=1"
    }
    lappend lines ".control" "op"
    for {set k 1} {$k <= 4} {incr k} {
        lappend lines "echo \"i$k = \$&i(vd$k)\""
        lappend expect i$k
    }
    lappend lines ".endc"
    set values [ngspice::run $name [join $lines "\n"] $expect -corner $corner]
    set first [dict get $values i1]
    return [lmap k {1 2 3 4} {expr {[dict get $values i$k] / $first}}]
}

# ============================================================================
# Sizing
# ============================================================================

# Chooses the multipliers at the design corner and the length at the current
# corner, in turn, until neither moves. Returns a dict of the size and its
# derivation lines.
proc divider::size {spec table} {
    variable rounds
    set targets  [dict get $spec divider.taps]
    set unit_w   [dict get $spec divider.unit_w]
    set lengths  [lsort -real [dict get $spec divider.lengths]]
    set target_i [dict get $spec divider.current_target]
    set design   [dict merge [limits::corner $table [dict get $spec divider.design_corner]] \
                      [list vdd [dict get $spec supply]]]
    set hot      [limits::corner $table [dict get $spec divider.current_corner]]
    set limit    [dict get [limits::spec $table reference_current] max]
    set limit    [expr {$limit * 1e-9}]

    set candidates [candidates [dict get $spec divider.mult_max]]
    set length [lindex $lengths [expr {[llength $lengths] / 2}]]
    set mult ""
    set notes {}
    for {set round 1} {$round <= $rounds} {incr round} {
        set entries [ratio_run size_ratio_$round $candidates $unit_w $length $design]
        lassign [best $entries $targets] chosen taps worst
        lappend notes [format "round %d: at L = %g um the stack %s gives taps %s V (worst error %.1f mV) at %s, %g V" \
            $round $length [join $chosen :] [join [lmap tap $taps {format %.4f $tap}] " "] \
            [expr {$worst * 1e3}] [dict get $design name] [dict get $design vdd]]

        set currents [length_run size_length_$round $chosen $unit_w $lengths $hot]
        lassign [shortest $currents $target_i] new_length current
        lappend notes [format "round %d: at %s, %g V the shortest L within %s is %g um (%s)" \
            $round [dict get $hot name] [dict get $hot vdd] [engineering $target_i A] \
            $new_length [engineering $current A]]
        if {$chosen eq $mult && $new_length == $length} {
            break
        }
        set mult $chosen
        set length $new_length
    }
    if {$round > $rounds} {
        error "divider: the sizing did not settle in $rounds rounds"
    }
    check_budget $current $limit [dict get $hot name]
    lappend notes [format "the current at %s, %s, is within the limit of %s" \
        [dict get $hot name] [engineering $current A] [engineering $limit A]]

    set ratios [width_ratios size_widths $mult $unit_w $length $design]
    lappend notes [format "at VGS = 0.1 V and VDS = 0.3 V the four devices carry %s times the current of XM1" \
        [join [lmap ratio $ratios {format %.2f $ratio}] " : "]]

    set widths [lmap m $mult {width $unit_w $m}]
    return [dict create mult $mult length $length widths $widths taps $taps \
        current $current notes $notes]
}

# ============================================================================
# VCM bypass
# ============================================================================

# One tile is an sg13_hv_pmos in accumulation (gate 0.6 V above its well)
# under one cap_cmim. Its capacitance at 25 kHz is simulated at each corner.
proc divider::tile_run {name spec corner} {
    set mos_w [dict get $spec bypass.mos_w]
    set mos_l [dict get $spec bypass.mos_l]
    set cap_w [dict get $spec bypass.cap_w]
    set cap_l [dict get $spec bypass.cap_l]
    set body [join [list \
        "vtap tap 0 dc {vdd/2} ac 1" \
        "xmos 0 tap 0 0 sg13_hv_pmos w=${mos_w}u l=${mos_l}u ng=1" \
        "vtap_c tap_c 0 dc {vdd/2} ac 1" \
        "xcap tap_c 0 cap_cmim w=${cap_w}u l=${cap_l}u" \
        ".control" \
        "ac lin 1 25k 25k" \
        "let c_mos = abs(imag(i(vtap))) / (2 * pi * 25e3)" \
        "let c_cap = abs(imag(i(vtap_c))) / (2 * pi * 25e3)" \
        "echo \"c_mos = \$&c_mos\"" \
        "echo \"c_cap = \$&c_cap\"" \
        ".endc"] "\n"]
    return [ngspice::run $name $body {c_mos c_cap} -corner $corner]
}

# Tiles on each side of VCM so that the two sides together hold the least
# bypass at every corner named.
proc divider::bypass {spec table corners} {
    set need [expr {[dict get $spec bypass.vcm_min] / 2.0}]
    set entries {}
    set notes {}
    foreach name $corners {
        set corner [limits::corner $table $name]
        set c [tile_run size_tile_$name $spec $corner]
        set tile [expr {[dict get $c c_mos] + [dict get $c c_cap]}]
        lappend entries [list $name $tile]
        lappend notes [format "tile at %s: MOS %s plus MIM %s is %s" $name \
            [engineering [dict get $c c_mos] F] [engineering [dict get $c c_cap] F] \
            [engineering $tile F]]
    }
    lassign [tiles $need $entries] tiles least_corner least
    lappend notes [format "%d tiles a side hold %s to VSS and to VDD at %s, the least" \
        $tiles [engineering [expr {$tiles * $least}] F] $least_corner]
    return [dict create tiles $tiles tile $least corner $least_corner notes $notes]
}

# Tiles a side from the least tile capacitance; each entry is {corner farad}.
proc divider::tiles {need entries} {
    if {[llength $entries] == 0} {
        error "divider: no tile capacitance to size the bypass from"
    }
    set least ""
    foreach entry $entries {
        lassign $entry name tile
        if {![string is double -strict $tile] || $tile <= 0} {
            error "divider: tile capacitance '$tile' at $name is not a positive number"
        }
        if {$least eq "" || $tile < $least} {
            set least $tile
            set least_corner $name
        }
    }
    return [list [expr {int(ceil($need / $least - 1e-9))}] $least_corner $least]
}
