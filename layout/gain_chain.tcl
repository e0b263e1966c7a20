# ----------------------------------------------------------------------------
# gain_chain.tcl   rhigh chains of wien_gain
# ----------------------------------------------------------------------------

namespace eval gain_chain {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # drawn sizes
    variable pitch    0.80
    variable stub     0.26
}

# ----------------------------------------------------------------
# Chain cell
# ----------------------------------------------------------------

# Draws a chain cell, the segments of one rhigh resistor as rows from y = 0
# upwards, centred on x = 0 and joined at alternate ends on Metal1. The
# segment cell's name must hold "rhigh" for gds_fixup. The first head is the
# left head of the lowest row and the last the free head of the highest.
proc gain_chain::draw {sizes name segment w_key l_key} {
    variable pitch
    variable stub
    lassign [netlist::segments [dict get $sizes $l_key] [dict get $sizes layout.segment_l]] count length

    # segment cell, drawn vertical and placed on its side
    set bbox [draw::device $segment rhigh \
        [dict create w [dict get $sizes $w_key] l $length m 1 nx 1 guard 0 bar 0 vias 0]]
    set half [lindex $bbox 3]
    set half_width [lindex $bbox 2]
    lassign [bias_core::extent $segment polycont] - - - contact_y1
    set head [- $contact_y1 [/ [dict get $sg13g2::ruleset contact_size] 2.0]]

    load $name -silent
    box values 0 0 0 0

    # rows
    for {set k 0} {$k < $count} {incr k} {
        draw::place $segment 0 [* $k $pitch] 90
    }

    # joints, the first on the right
    set h [/ $stub 2.0]
    for {set k 0} {$k < $count - 1} {incr k} {
        set x [expr {$k % 2 ? -$head : $head}]
        draw::rect m1 [- $x $h] [* $k $pitch] [+ $x $h] [* [+ $k 1] $pitch]
    }

    set top [* [- $count 1] $pitch]
    set last_x [expr {$count % 2 ? $head : -$head}]
    return [dict create count $count half $half half_width $half_width height $top \
        first [list [- $head] 0] last [list $last_x $top]]
}
