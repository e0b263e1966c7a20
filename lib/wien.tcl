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
