# ----------------------------------------------------------------------------
# wien.tcl   Wien R and C from the frequency
# ----------------------------------------------------------------------------

package provide alosize::wien 1.0
package require alosize::passive

namespace eval wien {}

# ============================================================================
# Formula
# ============================================================================

proc wien::capacitance {freq r} {
    foreach {what value} [list frequency $freq resistance $r] {
        if {![string is double -strict $value] || $value <= 0} {
            error "wien: $what '$value' is not a positive number"
        }
    }
    return [expr {1.0 / (2 * acos(-1) * $freq * $r)}]
}

proc wien::frequency {r c} {
    foreach {what value} [list resistance $r capacitance $c] {
        if {![string is double -strict $value] || $value <= 0} {
            error "wien: $what '$value' is not a positive number"
        }
    }
    return [expr {1.0 / (2 * acos(-1) * $r * $c)}]
}

# ============================================================================
# Sizing
# ============================================================================

# R is the design target, C follows from f0 = 1/(2 pi R C). The kit devices
# for both are sized at the design corner.
proc wien::size {spec corner} {
    set freq [dict get $spec wien.freq]
    set r    [dict get $spec wien.r]
    set w    [dict get $spec wien.rhigh_w]
    set c    [capacitance $freq $r]
    set paper_r [dict get $spec wien.paper_r]
    set paper_c [dict get $spec wien.paper_c]
    set paper_f [frequency $paper_r $paper_c]

    set notes [list \
        [format "f0 = 1/(2 pi R C) = %g kHz needs RC = %.4g us" [expr {$freq / 1e3}] [expr {$r * $c * 1e6}]] \
        [format "chosen pair: R = %g MOhm, C = %.4g pF" [expr {$r / 1e6}] [expr {$c * 1e12}]] \
        [format "paper's pair: R = %g MOhm, C = %g pF gives %.2f kHz by the same formula (eq. 4 in section II of A Sub-uW 22-kHz CMOS Oscillator for Ultra Low Power Radio); this gates nothing" \
            [expr {$paper_r / 1e6}] [expr {$paper_c * 1e12}] [expr {$paper_f / 1e3}]]]

    set length [passive::rhigh_length size_wien_r $r $w $corner]
    set side   [passive::cmim_side size_wien_c $c $corner]
    lappend notes \
        [format "Rs and Rp: rhigh w = %g um, l = %s um at %s" $w $length [dict get $corner name]] \
        [format "Cs and Cp: cap_cmim %s um square at %s" $side [dict get $corner name]]

    return [dict create r $r c $c paper_f $paper_f r_l $length r_w $w c_side $side notes $notes]
}

# ============================================================================
# Trim bank
# ============================================================================

# Units of the fixed array and of one coarse step. The fixed array makes the
# fine step, one unit, less than step_max of the smallest total. The coarse
# step is the least that reaches range_min and holds a need of the given
# ratio with spare units at each end, while it stays under the fine bank's
# span, so that the two banks overlap.
proc wien::structure {step_max range_min fine_bits coarse_bits {ratio 1} {spare 0}} {
    foreach {what value} [list "step" $step_max "range" $range_min "need ratio" $ratio] {
        if {![string is double -strict $value] || $value <= 0} {
            error "wien: $what '$value' is not a positive number"
        }
    }
    foreach {what value} [list "fine bits" $fine_bits "coarse bits" $coarse_bits] {
        if {![string is integer -strict $value] || $value < 1} {
            error "wien: $what '$value' is not a count"
        }
    }
    if {![string is integer -strict $spare] || $spare < 0} {
        error "wien: spare '$spare' is not a count"
    }
    set fixed [expr {int(floor(1.0 / $step_max)) + 1}]
    set span  [expr {(1 << $fine_bits) - 1}]
    set steps [expr {(1 << $coarse_bits) - 1}]
    for {set coarse 1} {$coarse < $span} {incr coarse} {
        set total [expr {$fixed + $span + $steps * $coarse}]
        if {$total >= $range_min * $fixed && $total - $spare >= $ratio * ($fixed + $spare)} {
            return [dict create fixed $fixed coarse $coarse total $total fine_bits $fine_bits coarse_bits $coarse_bits]
        }
    }
    error [format "wien: no coarse step under the fine span of %d units reaches %g to 1 and holds a need of %.3f to 1 with %d units to spare" \
        $span $range_min $ratio $spare]
}

# Switched units of a code, fine bits in the low part.
proc wien::units {structure code} {
    set fine_bits [dict get $structure fine_bits]
    set width [expr {$fine_bits + [dict get $structure coarse_bits]}]
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $width)} {
        error "wien: code '$code' is not a code of $width bits"
    }
    set fine [expr {$code & ((1 << $fine_bits) - 1)}]
    return [expr {$fine + ($code >> $fine_bits) * [dict get $structure coarse]}]
}

# One code for each count of switched units, in rising capacitance: the
# highest coarse setting that the fine bank can complete.
proc wien::ordered {structure} {
    set fine_bits [dict get $structure fine_bits]
    set span  [expr {(1 << $fine_bits) - 1}]
    set top   [expr {(1 << [dict get $structure coarse_bits]) - 1}]
    set coarse [dict get $structure coarse]
    set codes {}
    for {set n 0} {$n <= [dict get $structure total] - [dict get $structure fixed]} {incr n} {
        set c [expr {min($top, $n / $coarse)}]
        set fine [expr {$n - $c * $coarse}]
        if {$fine > $span} {
            error "wien: $n units can't be set"
        }
        lappend codes [expr {($c << $fine_bits) | $fine}]
    }
    return $codes
}

# Unit capacitance that places the least and greatest need inside the range
# with the same ratio spare at each end, which must be at least spare units.
proc wien::unit {structure need_low need_high spare} {
    foreach {what value} [list "least need" $need_low "greatest need" $need_high] {
        if {![string is double -strict $value] || $value <= 0} {
            error "wien: $what '$value' is not a positive number"
        }
    }
    if {$need_low > $need_high} {
        error "wien: the least need $need_low is above the greatest $need_high"
    }
    set fixed [dict get $structure fixed]
    set total [dict get $structure total]
    set low  [expr {$need_high / ($total - $spare)}]
    set high [expr {$need_low / ($fixed + $spare)}]
    if {$low > $high} {
        error [format "wien: the need of %.3g to %.3g pF (%.2f to 1) does not fit %d to %d units with %d to spare at each end" \
            [expr {$need_low * 1e12}] [expr {$need_high * 1e12}] [expr {$need_high / $need_low}] $fixed $total $spare]
    }
    return [expr {sqrt($low * $high)}]
}

# ============================================================================
# Need
# ============================================================================

# Zero-phase frequency of the broken loop at the tt TRIM_GAIN code and mid
# VCTRL, with Cs and Cp of a side.
proc wien::need_run {label size table entries side} {
    set runs {}
    set sized [dict replace $size wien.c_side $side]
    foreach entry $entries {
        lassign $entry name seed
        set corner [limits::corner $table $name]
        set vdd [dict get $corner vdd]
        set body [gain::loop_body $sized [list [dict get $size gain.tt_code]] [list [expr {$vdd / 2}]] $corner]
        set options [list -corner $corner -title "Wien need"]
        set tag $name
        if {$seed ne ""} {
            lappend options -seed $seed
            append tag _$seed
        }
        lappend runs [list ${label}_$tag $body [list f_[dict get $size gain.tt_code]_0] $options]
    }
    return [lmap values [ngspice::batch $runs [gain::jobs]] {lindex [dict values $values] 0}]
}

# Capacitance of Cs and Cp at tt that puts f0 at the frequency, for each
# corner and sample, from 1/f0 = a C + b through two sides.
proc wien::need {spec table size entries} {
    set design [limits::corner $table [dict get $spec gain.design_corner]]
    set freq [dict get $spec wien.freq]
    set c_nom [capacitance $freq [dict get $spec wien.r]]
    set points {}
    foreach scale [dict get $spec wien.need_scales] {
        set side [passive::cmim_side size_wien_need_side_$scale [expr {$scale * $c_nom}] $design]
        set c [lindex [passive::cmim_run size_wien_need_c_$scale [list $side] $design] 0]
        lappend points [list $c [need_run size_wien_need_$scale $size $table $entries $side]]
    }
    lassign $points first second
    lassign $first c1 f1
    lassign $second c2 f2
    set needs {}
    foreach entry $entries a $f1 b $f2 {
        set slope [expr {(1.0 / $b - 1.0 / $a) / ($c2 - $c1)}]
        if {$slope <= 0} {
            error "wien: at [join $entry { sample }] f0 does not fall as C rises ($a Hz, $b Hz)"
        }
        lappend needs [list {*}$entry [expr {$c1 + (1.0 / $freq - 1.0 / $a) / $slope}] $a $b]
    }
    return [list $needs $c1 $c2]
}

# ============================================================================
# Switches
# ============================================================================

# On-resistance of a transmission gate of width w at VCM of each corner.
proc wien::switch_run {spec table size corners w} {
    set l [dict get $spec wien.switch_l]
    set runs {}
    foreach name $corners {
        set corner [limits::corner $table $name]
        set body [join [list [netlist::wien_ref $size alosize] \
            "vdd  vdd 0 {vdd}" \
            "xref vdd 0 tap1 vcm tap3 wien_ref" \
            "ev   a 0 vcm 0 1" \
            "vt   b a dc 1m" \
            "xsn  b vdd c 0 sg13_lv_nmos w=${w}u l=${l}u ng=1" \
            "xsp  b 0 c vdd sg13_lv_pmos w=${w}u l=${l}u ng=1" \
            "ec   c 0 vcm 0 1" \
            ".control" "op" "let r = 1m / abs(i(vt))" "echo \"r = \$&r\"" ".endc"] "\n"]
        lappend runs [list size_wien_switch_$name $body {r} [list -corner $corner -title "Wien switch"]]
    }
    return [lmap values [ngspice::batch $runs [gain::jobs]] {dict get $values r}]
}

# Width of each bit's switch for an on-resistance under ratio times the
# reactance of its units, at the corner that needs the widest.
proc wien::switch_widths {spec table size corners structure unit} {
    set ref  [dict get $spec wien.switch_ref_w]
    set r_on [tcl::mathfunc::max {*}[switch_run $spec $table $size $corners $ref]]
    return [switch_sizes $structure $unit $r_on $ref [dict get $spec wien.switch_ratio] [dict get $spec wien.freq]]
}

# Units of each bit, fine bits first.
proc wien::bit_units {structure} {
    set units {}
    for {set i 0} {$i < [dict get $structure fine_bits]} {incr i} {
        lappend units [expr {1 << $i}]
    }
    for {set i 0} {$i < [dict get $structure coarse_bits]} {incr i} {
        lappend units [expr {[dict get $structure coarse] << $i}]
    }
    return $units
}

proc wien::switch_sizes {structure unit r_on ref ratio freq} {
    foreach {what value} [list "unit" $unit "on-resistance" $r_on "width" $ref "ratio" $ratio "frequency" $freq] {
        if {![string is double -strict $value] || $value <= 0} {
            error "wien: $what '$value' is not a positive number"
        }
    }
    set widths {}
    foreach n [bit_units $structure] {
        set limit [expr {$ratio / (2 * acos(-1) * $freq * $n * $unit)}]
        set w [expr {max(0.15, ceil(100.0 * $ref * $r_on / $limit) / 100.0)}]
        lappend widths [format %.2f $w]
    }
    return $widths
}

# ============================================================================
# Bank sizing
# ============================================================================

# The unit from the need at the corners and samples, its cap_cmim side, and
# the switch of each bit.
proc wien::bank {spec table size corners} {
    set design [limits::corner $table [dict get $spec gain.design_corner]]
    set entries [lmap name $corners {list $name ""}]
    foreach name [dict get $spec wien.need_corners] {
        for {set seed 1} {$seed <= [dict get $spec wien.need_samples]} {incr seed} {
            lappend entries [list $name $seed]
        }
    }
    lassign [need $spec $table $size $entries] needs c1 c2
    lassign [dict get $spec wien.osc_ratio] ratio_low ratio_high
    set values [lmap row $needs {lindex $row 2}]
    set need_low  [expr {$ratio_low * [tcl::mathfunc::min {*}$values]}]
    set need_high [expr {$ratio_high * [tcl::mathfunc::max {*}$values]}]
    set spare [dict get $spec wien.spare]
    set structure [structure [dict get $spec wien.step_max] [dict get $spec wien.range_min] \
        [dict get $spec wien.fine_bits] [dict get $spec wien.coarse_bits] [expr {$need_high / $need_low}] $spare]
    set unit [unit $structure $need_low $need_high $spare]
    set side [passive::cmim_side size_wien_unit $unit $design]
    set widths [switch_widths $spec $table $size $corners $structure $unit]

    set notes [list [format "need: Cs and Cp at tt that put f0 at %g kHz, from f0 at %.3g and %.3g pF, tt TRIM_GAIN code and mid VCTRL" \
        [expr {[dict get $spec wien.freq] / 1e3}] [expr {$c1 * 1e12}] [expr {$c2 * 1e12}]] \
        [format "  the oscillation runs below the zero-phase frequency at the same codes, so the least need is taken at %g and the greatest at %g of the zero-phase need" \
            $ratio_low $ratio_high]]
    foreach row $needs {
        lassign $row name seed c fa fb
        set label [expr {$seed eq "" ? $name : "$name sample $seed"}]
        lappend notes [format "  %-22s %.3f pF (f0 %.2f and %.2f kHz)" $label [expr {$c * 1e12}] \
            [expr {$fa / 1e3}] [expr {$fb / 1e3}]]
    }
    set fixed [dict get $structure fixed]
    set total [dict get $structure total]
    lappend notes \
        [format "bank: %d fixed units, fine bits of %s units, coarse bits of %s units, %d units in all (%.3f to 1)" \
            $fixed [join [lrange [bit_units $structure] 0 [expr {[dict get $structure fine_bits] - 1}]] ", "] \
            [join [lrange [bit_units $structure] [dict get $structure fine_bits] end] ", "] $total \
            [expr {double($total) / $fixed}]] \
        [format "unit %.2f fF (cap_cmim %s um square); the need of %.3f to %.3f pF lies at %.1f to %.1f units, %d to spare at least" \
            [expr {$unit * 1e15}] $side [expr {$need_low * 1e12}] [expr {$need_high * 1e12}] \
            [expr {$need_low / $unit}] [expr {$need_high / $unit}] $spare] \
        [format "switches: W = %s um, L = %s um, on-resistance under %g of each bit's reactance at %g kHz" \
            [join $widths " "] [dict get $spec wien.switch_l] [dict get $spec wien.switch_ratio] \
            [expr {[dict get $spec wien.freq] / 1e3}]]
    set cell [dict create \
        wien.unit_side    $side \
        wien.fixed_units  $fixed \
        wien.coarse_units [dict get $structure coarse] \
        wien.fine_bits    [dict get $structure fine_bits] \
        wien.coarse_bits  [dict get $structure coarse_bits] \
        wien.switch_w     $widths \
        wien.switch_l     [dict get $spec wien.switch_l]]
    return [list $cell $notes $needs]
}

# Structure of the bank in a size file.
proc wien::sized {size} {
    return [dict create fixed [dict get $size wien.fixed_units] coarse [dict get $size wien.coarse_units] \
        fine_bits [dict get $size wien.fine_bits] coarse_bits [dict get $size wien.coarse_bits] \
        total [expr {[dict get $size wien.fixed_units] + (1 << [dict get $size wien.fine_bits]) - 1 \
            + ((1 << [dict get $size wien.coarse_bits]) - 1) * [dict get $size wien.coarse_units]}]]
}
