# ----------------------------------------------------------------------------
# gain_cap.tcl   cap_cmim units of wien_gain
# ----------------------------------------------------------------------------

namespace eval gain_cap {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # drawn sizes
    variable inset    0.20
}

# ----------------------------------------------------------------
# Capacitor cell
# ----------------------------------------------------------------

# Draws one square cap_cmim and returns its half sides about the origin: the
# Metal5 bottom plate, the MIM and the TopMetal1 top plate that the wiring
# paints over the TopVia1 field.
proc gain_cap::unit {name side limit} {
    variable inset
    set side [draw::snap $side]
    if {$side > $limit} {
        error "gain_cap: a $side um cap_cmim is larger than the $limit um unit of the kit"
    }
    draw::device $name cap_cmim [dict create w $side l $side nx 1 ny 1]
    set mim [/ $side 2.0]
    return [dict create plate [+ $mim [draw::rule MIM.c]] mim $mim top [- $mim $inset]]
}

# ----------------------------------------------------------------
# Top plate
# ----------------------------------------------------------------

proc gain_cap::top {unit x y} {
    set half [dict get $unit top]
    draw::rect m6 [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
}
