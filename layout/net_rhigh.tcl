# ----------------------------------------------------------------------------
# net_rhigh.tcl   unit rhigh segment of Rs and Rp
# ----------------------------------------------------------------------------

namespace eval net_rhigh {}

# ----------------------------------------------------------------
# Segment cell and its heads
# ----------------------------------------------------------------

# Draws wien_net_rhigh, one segment of the Wien resistors, upright about
# the origin. Returns the segment count and length of each arm, the half
# length and half width of the cell and the offset of the head contacts.
proc net_rhigh::draw {sizes} {
    lassign [netlist::segments [dict get $sizes wien.r_l] [dict get $sizes layout.segment_l]] count length
    if {$count % 2} {
        error "net_rhigh: $count segments an arm leave the two ends on opposite sides"
    }
    lassign [draw::device wien_net_rhigh rhigh \
        [dict create w [dict get $sizes wien.r_w] l $length m 1 nx 1 guard 0 bar 0 vias 0]] x0 - x1 y1
    lassign [wien_net::extent wien_net_rhigh polycont [list $x0 0 $x1 $y1]] - contact_y0 - contact_y1
    return [dict create count $count length $length half $y1 side $x1 \
        head [expr {($contact_y0 + $contact_y1) / 2.0}]]
}
