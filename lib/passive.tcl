# ----------------------------------------------------------------------------
# passive.tcl   rhigh lengths and cap_cmim sides from kit runs
# ----------------------------------------------------------------------------

package provide alosize::passive 1.0
package require alosize::ngspice

namespace eval passive {
    variable grid   0.005
    variable even   0.01
    variable probe  {100 1000}
    variable sides  {10 40}
    variable freq   25e3
}

# ============================================================================
# Runs
# ============================================================================

# Resistance of an rhigh of width w at each length, in one run.
proc passive::rhigh_run {name w lengths corner} {
    set lines {}
    set expect {}
    set index 0
    foreach length $lengths {
        incr index
        lappend lines "vr$index r$index 0 0.1" "xr$index r$index 0 0 rhigh w=${w}u l=${length}u"
        lappend expect r$index
    }
    lappend lines ".control" "op"
    for {set i 1} {$i <= $index} {incr i} {
        lappend lines "let r$i = -0.1 / i(vr$i)" "echo \"r$i = \$&r$i\""
    }
    lappend lines ".endc"
    set values [ngspice::run $name [join $lines "\n"] $expect -corner $corner]
    return [lmap key $expect {dict get $values $key}]
}

# Capacitance of a square cap_cmim of each side at 25 kHz, in one run.
proc passive::cmim_run {name sides corner} {
    variable freq
    set lines {}
    set expect {}
    set index 0
    foreach side $sides {
        incr index
        lappend lines "vc$index c$index 0 dc 0 ac 1" "xc$index c$index 0 cap_cmim w=${side}u l=${side}u"
        lappend expect c$index
    }
    lappend lines ".control" "ac lin 1 $freq $freq"
    for {set i 1} {$i <= $index} {incr i} {
        lappend lines "let c$i = abs(imag(i(vc$i))) / (2 * pi * $freq)" "echo \"c$i = \$&c$i\""
    }
    lappend lines ".endc"
    set values [ngspice::run $name [join $lines "\n"] $expect -corner $corner]
    return [lmap key $expect {dict get $values $key}]
}

# ============================================================================
# Sizes
# ============================================================================

proc passive::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# The kit's Magic generators centre a device on the 5 nm grid, so a MOS
# width or a cap_cmim side must be an even count of grid steps, or it is
# drawn one step larger.
proc passive::snap_even {value} {
    variable even
    return [format %.3f [expr {round($value / $even) * $even}]]
}

proc passive::check_positive {what value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "passive: $what '$value' is not a positive number"
    }
}

# Length of an rhigh of width w for a resistance, from a straight-line fit
# through two lengths (the contacts give the offset).
proc passive::rhigh_length {name target w corner} {
    variable probe
    check_positive "resistance" $target
    check_positive "width" $w
    lassign [rhigh_run $name $w $probe $corner] r1 r2
    lassign $probe l1 l2
    set slope  [expr {($r2 - $r1) / ($l2 - $l1)}]
    set offset [expr {$r1 - $slope * $l1}]
    return [line_length $target $slope $offset]
}

proc passive::line_length {target slope offset} {
    check_positive "resistance per um" $slope
    set length [expr {($target - $offset) / $slope}]
    if {$length <= 0} {
        error "passive: [format %.4g $target] ohm is below the contact resistance of [format %.4g $offset] ohm"
    }
    return [snap $length]
}

# Side of a square cap_cmim for a capacitance, from an area and perimeter fit
# through two sides.
proc passive::cmim_side {name target corner} {
    variable sides
    check_positive "capacitance" $target
    lassign [cmim_run $name $sides $corner] c1 c2
    return [square_side $target {*}$sides $c1 $c2]
}

# C = a s^2 + 4 p s through two points, solved for s.
proc passive::square_side {target s1 s2 c1 c2} {
    foreach value [list $s1 $s2 $c1 $c2] {
        check_positive "fit point" $value
    }
    if {$s1 == $s2} {
        error "passive: the two fit sides are equal"
    }
    set det [expr {$s1 * $s1 * 4 * $s2 - $s2 * $s2 * 4 * $s1}]
    set area  [expr {($c1 * 4 * $s2 - $c2 * 4 * $s1) / $det}]
    set perim [expr {($s1 * $s1 * $c2 - $s2 * $s2 * $c1) / $det}]
    check_positive "capacitance per um2" $area
    set b [expr {4 * $perim}]
    set side [expr {(-$b + sqrt($b * $b + 4 * $area * $target)) / (2 * $area)}]
    return [snap_even $side]
}
