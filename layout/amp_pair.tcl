# ----------------------------------------------------------------------------
# amp_pair.tcl   PMOS input pair of wien_amp
# ----------------------------------------------------------------------------

namespace eval amp_pair {}

# ----------------------------------------------------------------
# Pair cell in its own well
# ----------------------------------------------------------------

# Draws wien_amp_pair, the row dummy A B B A dummy with A on INN and B on
# INP, in an n-well tied to TAIL. Returns the row's tracks and extent.
proc amp_pair::draw {sizes} {
    set finger_w [dict get $sizes amp.in_finger_w]
    set side [expr {round([dict get $sizes amp.in_w] / $finger_w)}]
    if {$side != 2} {
        error "amp_pair: the ABBA row holds two fingers a side, not $side"
    }
    set unit [wien_amp::unit wien_amp_pair_unit sg13_lv_pmos \
        [dict create w $finger_w l [dict get $sizes amp.in_l]] pdiff]

    # fingers as {left right gate}
    set fingers {
        {TAIL  TAIL  {}}
        {TAIL  D1    INN}
        {D2    TAIL  INP}
        {TAIL  D2    INP}
        {D1    TAIL  INN}
        {TAIL  TAIL  {}}
    }

    load wien_amp_pair -silent
    box values 0 0 0 0
    set row [wien_amp::row $unit $fingers {D1 D2 TAIL} {INN INP} {TAIL nsd nsc}]

    # well of the pair
    draw::rect nwell [dict get $row well_x0] [dict get $row well_y0] \
                     [dict get $row well_x1] [dict get $row well_y1]
    return $row
}
