# ----------------------------------------------------------------------------
# amp.tcl   sizing of the two-stage amplifier and the current budget
# ----------------------------------------------------------------------------

package provide alosize::amp 1.0
package require alosize::ngspice
package require alosize::gmid
package require alosize::passive
package require alosize::netlist

namespace eval amp {}

# ============================================================================
# Second stage
# ============================================================================

# Source-drain headroom of the input device on the output side for each
# second-stage option, at the headroom corner. The first stage's output sits
# at VGS of an NMOS second stage, or at VDD less VSG of a PMOS one; the input
# device's source sits at VCM plus its VSG.
proc amp::headroom {vdd vcm vsg_in vgs_n vsg_p temp} {
    foreach value [list $vdd $vcm $vsg_in $vgs_n $vsg_p] {
        if {![string is double -strict $value]} {
            error "amp: headroom input '$value' is not a number"
        }
    }
    set saturation [expr {4 * [gmid::thermal_voltage $temp]}]
    set tail [expr {$vdd - $vcm - $vsg_in - $saturation}]
    if {$tail < 0} {
        error [format "amp: the tail has %.0f mV less than 4 Ut across it at VCM = %.3f V" \
            [expr {-$tail * 1e3}] $vcm]
    }
    set source [expr {$vcm + $vsg_in}]
    return [list \
        [list nmos [expr {$source - $vgs_n - $saturation}]] \
        [list pmos [expr {$source - ($vdd - $vsg_p) - $saturation}]] \
        $tail]
}

# The option with the most headroom; each entry is {kind margin}.
proc amp::second_stage {options} {
    set best ""
    foreach entry $options {
        lassign $entry kind margin
        if {$kind ni {nmos pmos}} {
            error "amp: second stage '$kind' is neither nmos nor pmos"
        }
        if {![string is double -strict $margin]} {
            error "amp: headroom '$margin' of the $kind option is not a number"
        }
        if {$best eq "" || $margin > [lindex $best 1]} {
            set best $entry
        }
    }
    if {$best eq ""} {
        error "amp: no second-stage options"
    }
    if {[lindex $best 1] <= 0} {
        error [format "amp: no second-stage option has headroom (best %s, %.0f mV)" \
            [lindex $best 0] [expr {[lindex $best 1] * 1e3}]]
    }
    return $best
}

# Gate area of an input device, which must stay small because its gate
# current flows into INN.
proc amp::check_area {w l most} {
    foreach value [list $w $l $most] {
        if {![string is double -strict $value] || $value <= 0} {
            error "amp: gate size '$value' is not a positive number"
        }
    }
    set area [expr {$w * $l}]
    if {$area > $most} {
        error [format "amp: the input device of %s x %g um has %.4g um2 of gate, past %g um2" $w $l $area $most]
    }
    return $area
}

# Mirror multipliers of the tail and second stage from the core current. The
# tail rounds up, so spare current goes to the first stage; the second-stage
# NMOS keeps the current density of the load.
proc amp::ratios {ib tail_target second_target} {
    foreach value [list $ib $tail_target $second_target] {
        if {![string is double -strict $value] || $value <= 0} {
            error "amp: current '$value' is not a positive number"
        }
    }
    set tail_m   [expr {int(ceil($tail_target / $ib - 1e-9))}]
    set source_m [expr {max(1, int(round($second_target / $ib)))}]
    set second   [expr {2.0 * $source_m / $tail_m}]
    if {abs($second - round($second)) > 1e-9} {
        error "amp: a second stage of $source_m units over a tail of $tail_m units gives [format %.3g $second]\
               load units, not a whole number"
    }
    return [list $tail_m $source_m [expr {int(round($second))}]]
}

# ============================================================================
# Sizing
# ============================================================================

proc amp::size {spec table size nmos pmos nmos_cold pmos_cold ib} {
    set design [limits::corner $table [dict get $spec bias.design_corner]]
    set notes {}

    lassign [ratios $ib [dict get $spec amp.tail_current] [dict get $spec amp.second_current]] \
        tail_m source_m second_m
    set half [expr {$ib * $tail_m / 2.0}]
    lappend notes [format "tail: %d mirror units give %s (design target %s), %s a side" $tail_m \
        [divider::engineering [expr {$ib * $tail_m}] A] \
        [divider::engineering [dict get $spec amp.tail_current] A] [divider::engineering $half A]]
    lappend notes [format "second stage: %d mirror units give %s (design target %s); the NMOS is %d load units" \
        $source_m [divider::engineering [expr {$ib * $source_m}] A] \
        [divider::engineering [dict get $spec amp.second_current] A] $second_m]

    # input pair
    set in_l  [dict get $spec amp.input_l]
    set in_gm [dict get $spec amp.input_gm_id]
    set in_w  [gmid::device_width $pmos $in_l $in_gm $half]
    set area  [check_area $in_w $in_l [dict get $spec amp.input_area_max]]
    lappend notes [format "input pair: gm/ID %g /V at %s gives W = %s um, L = %g um (%.3g um2 of gate each)" \
        $in_gm [divider::engineering $half A] $in_w $in_l $area]

    # mirror load
    set load_l  [dict get $spec amp.load_l]
    set load_gm [dict get $spec amp.load_gm_id]
    set load_w  [gmid::device_width $nmos $load_l $load_gm $half]
    lappend notes [format "NMOS load: gm/ID %g /V at %s gives W = %s um, L = %g um" \
        $load_gm [divider::engineering $half A] $load_w $load_l]

    # second stage by headroom at the cold corner
    set cold [limits::corner $table [dict get $spec amp.headroom_corner]]
    set vcm [dict get [divider::point size_amp_vcm [dict get $size ref.mult] \
        [dict get $size ref.unit_w] [dict get $size ref.l] $cold] t2]
    set vsg_in [dict get [gmid::for_gm_id $pmos_cold $in_l $in_gm] vgs]
    set vgs_n  [dict get [gmid::for_gm_id $nmos_cold $load_l $load_gm] vgs]
    set vsg_p  [dict get [gmid::for_gm_id $pmos_cold [dict get $size bias.p_l] [dict get $spec bias.mirror_gm_id]] vgs]
    lassign [headroom [dict get $cold vdd] $vcm $vsg_in $vgs_n $vsg_p [dict get $cold temp]] \
        option_n option_p tail_margin
    lassign [second_stage [list $option_n $option_p]] kind margin
    lappend notes [format "headroom at %s (VCM = %.3f V): tail %.0f mV past 4 Ut; input device %.0f mV with an NMOS second stage, %.0f mV with a PMOS one" \
        [dict get $cold name] $vcm [expr {$tail_margin * 1e3}] [expr {[lindex $option_n 1] * 1e3}] \
        [expr {[lindex $option_p 1] * 1e3}]]
    if {$kind ne "nmos"} {
        error "amp: the headroom pick is a PMOS second stage, which the amplifier's netlist does not provide"
    }
    lappend notes "second stage: NMOS common source with a PMOS mirror load, the option with more headroom"

    # Miller capacitor from the gain-bandwidth target
    set gbw [dict get $spec amp.gbw]
    set gm1 [expr {$in_gm * $half}]
    set cc  [expr {$gm1 / (2 * acos(-1) * $gbw)}]
    set cc_side [passive::cmim_side size_amp_cc $cc $design]
    lappend notes [format "Cc = gm1 / (2 pi GBW) = %.3g uS / (2 pi %g MHz) = %.3g pF: cap_cmim %s um square" \
        [expr {$gm1 * 1e6}] [expr {$gbw / 1e6}] [expr {$cc * 1e12}] $cc_side]

    # zero resistor
    set gm6 [expr {$load_gm * $ib * $source_m}]
    set rz  [expr {[dict get $spec amp.rz_gm] / $gm6}]
    set rz_w [dict get $spec amp.rz_w]
    set rz_l [passive::rhigh_length size_amp_rz $rz $rz_w $design]
    lappend notes [format "Rz = %g / gm6 = %g / %.3g uS = %.3g kOhm: rhigh w = %g um, l = %s um" \
        [dict get $spec amp.rz_gm] [dict get $spec amp.rz_gm] [expr {$gm6 * 1e6}] [expr {$rz / 1e3}] $rz_w $rz_l]

    # common-centroid fingers
    set in_finger   [passive::snap_even [expr {$in_w / 2.0}]]
    set load_finger [passive::snap_even [expr {$load_w / 2.0}]]
    lappend notes [format "ABBA rows: the input pair in fingers of W = %s um and the load in fingers of W = %s um, two a side; the second stage is %d load fingers" \
        $in_finger $load_finger [expr {2 * $second_m}]]

    set result [dict create amp.tail_m $tail_m amp.source_m $source_m amp.second_m $second_m \
        amp.in_w $in_w amp.in_l $in_l amp.load_w $load_w amp.load_l $load_l \
        amp.in_finger_w $in_finger amp.load_finger_w $load_finger \
        amp.cc_side $cc_side amp.rz_w $rz_w amp.rz_l $rz_l]
    return [dict create size $result notes $notes]
}

# ============================================================================
# Current budget
# ============================================================================

# Supply current of the divider, bias and amplifier as a follower at VCM, by
# branch, at one corner.
proc amp::budget_run {name size corner} {
    set vdd [dict get $corner vdd]
    set body [join [list \
        [netlist::wien_ref $size alosize] \
        [netlist::wien_bias $size alosize] \
        [netlist::wien_amp $size alosize] \
        "vdd vdd 0 {vdd}" \
        "vref vdd vdd_ref 0" \
        "vbias vdd vdd_bias 0" \
        "vamp vdd vdd_amp 0" \
        "xref vdd_ref 0 tap1 vcm tap3 wien_ref" \
        "xbias vdd_bias 0 tap1 vbp pr_fb pr_inp wien_bias" \
        "vpf pr_fb 0 {vdd/4}" \
        "vpn pr_inp 0 {vdd/4}" \
        "xamp vdd_amp 0 vcm out out vbp wien_amp" \
        [format ".nodeset v(vbp)=%.3f" [expr {$vdd - 0.35}]] \
        ".control" "op" \
        "let i_ref = i(vref)" \
        "let i_bias = i(vbias)" \
        "let i_amp = i(vamp)" \
        "let i_tail = @n.xamp.xmt.nsg13_lv_pmos\[ids\]" \
        "let i_total = -i(vdd)" \
        "echo \"i_ref = \$&i_ref\"" \
        "echo \"i_bias = \$&i_bias\"" \
        "echo \"i_amp = \$&i_amp\"" \
        "echo \"i_tail = \$&i_tail\"" \
        "echo \"i_total = \$&i_total\"" \
        ".endc"] "\n"]
    set values [ngspice::run $name $body {i_ref i_bias i_amp i_tail i_total} -corner $corner]
    dict for {key value} $values {
        dict set values $key [expr {abs($value)}]
    }
    return $values
}

# Budget at every corner, and at the fault corner with the tail doubled.
proc amp::budget {spec table size corners} {
    set rows {}
    foreach name $corners {
        set values [budget_run size_budget_$name $size [limits::corner $table $name]]
        lappend rows [dict merge [dict create corner $name] $values]
    }
    set fault [dict get $spec amp.fault_corner]
    set doubled [dict replace $size amp.tail_m [expr {2 * [dict get $size amp.tail_m]}]]
    set faulted [budget_run size_budget_doubled $doubled [limits::corner $table $fault]]
    return [list $rows $faulted]
}

proc amp::budget_notes {rows faulted fault limit} {
    set notes [list [format "%-16s %8s %8s %8s %8s %8s" corner "ref nA" "bias nA" "tail nA" "amp nA" "total nA"]]
    foreach row $rows {
        lappend notes [format "%-16s %8.1f %8.1f %8.1f %8.1f %8.1f" [dict get $row corner] \
            [expr {[dict get $row i_ref] * 1e9}] [expr {[dict get $row i_bias] * 1e9}] \
            [expr {[dict get $row i_tail] * 1e9}] [expr {[dict get $row i_amp] * 1e9}] \
            [expr {[dict get $row i_total] * 1e9}]]
        if {[dict get $row corner] eq $fault} {
            set real [dict get $row i_total]
            set tail [dict get $row i_tail]
        }
    }
    if {![info exists real]} {
        error "amp: the budget has no row at $fault"
    }
    set most [corners::extreme [lmap row $rows {dict create corner [dict get $row corner] i [dict get $row i_total]}] i greatest]
    lappend notes [format "greatest static total: %.3f uA at %s, against the supply_current limit of %g uA" \
        [expr {[dict get $most i] * 1e6}] [dict get $most corner] $limit]
    lappend notes [format "at %s the real total is %.3f uA; one more tail current makes %.3f uA, and the run with the tail mirror ratio doubled gives %.3f uA" \
        $fault [expr {$real * 1e6}] [expr {($real + $tail) * 1e6}] [expr {[dict get $faulted i_total] * 1e6}]]
    if {[dict get $faulted i_total] * 1e6 > $limit} {
        lappend notes [format "the doubled tail passes the %g uA limit, so tail_mirror_doubled can fail supply_current" $limit]
    } else {
        lappend notes [format "the doubled tail stays within the %g uA limit, so tail_mirror_doubled would pass supply_current; no current is spent on the fault" $limit]
    }
    return $notes
}

# ============================================================================
# Output drive
# ============================================================================

# Peak current into the Wien network, whose input impedance at f0 is
# 1.5 R (1 - j), and into the gain network, at an output amplitude. The two
# are added as if in phase, which bounds their sum.
proc amp::load_peak {amplitude freq r c_load} {
    foreach value [list $amplitude $freq $r $c_load] {
        if {![string is double -strict $value] || $value <= 0} {
            error "amp: load value '$value' is not a positive number"
        }
    }
    set wien [expr {$amplitude / (1.5 * sqrt(2) * $r)}]
    set gain [expr {2 * acos(-1) * $freq * $c_load * $amplitude}]
    return [expr {$wien + $gain}]
}

# The second stage's source current must exceed the peak load at every
# corner. Each entry is {corner source peak}; returns the least ratio.
proc amp::check_drive {entries} {
    if {[llength $entries] == 0} {
        error "amp: no corners to check the output drive at"
    }
    set least ""
    foreach entry $entries {
        lassign $entry corner source peak
        foreach value [list $source $peak] {
            if {![string is double -strict $value] || $value <= 0} {
                error "amp: drive current '$value' at $corner is not a positive number"
            }
        }
        set ratio [expr {$source / $peak}]
        if {$ratio < 1} {
            error [format "amp: at %s the second stage sources %s, less than the peak load of %s" \
                $corner [divider::engineering $source A] [divider::engineering $peak A]]
        }
        if {$least eq "" || $ratio < [lindex $least 1]} {
            set least [list $corner $ratio]
        }
    }
    return $least
}

# Source current of the second stage from the budget rows, against the load
# of the sized Wien network and the planned gain network at each corner.
proc amp::drive {spec table size rows} {
    set amplitude [dict get $spec amp.amplitude]
    set freq [dict get $spec wien.freq]
    set entries {}
    set notes {}
    foreach row $rows {
        set name [dict get $row corner]
        set corner [limits::corner $table $name]
        set r [lindex [passive::rhigh_run size_drive_r_$name [dict get $size wien.r_w] \
            [list [dict get $size wien.r_l]] $corner] 0]
        lassign [passive::cmim_run size_drive_c_$name \
            [list [dict get $size load.cb_side] [dict get $size load.leg_side]] $corner] cb leg
        set c_load [expr {$cb * $leg / ($cb + $leg)}]
        set peak [load_peak $amplitude $freq $r $c_load]
        set source [expr {[dict get $row i_amp] - [dict get $row i_tail]}]
        lappend entries [list $name $source $peak]
        lappend notes [format "%-16s R = %.3g MOhm, Cb with C1 plus Cvar %.3g pF: peak load %s, second stage sources %s" \
            $name [expr {$r / 1e6}] [expr {$c_load * 1e12}] [divider::engineering $peak A] \
            [divider::engineering $source A]]
    }
    lassign [check_drive $entries] corner ratio
    lappend notes [format "the least ratio of source current to peak load is %.2f, at %s; the NMOS sinks by its gate drive, which the bias does not bound" \
        $ratio $corner]
    return $notes
}
