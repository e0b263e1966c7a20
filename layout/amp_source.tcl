# ----------------------------------------------------------------------------
# amp_source.tcl   PMOS tail and second-stage sources of wien_amp
# ----------------------------------------------------------------------------

namespace eval amp_source {}

# ----------------------------------------------------------------
# Source cell in the VDD well
# ----------------------------------------------------------------

# Draws wien_amp_source, the mirror units of the tail XMT and of the second
# stage XM7 on VBP, in an n-well tied to VDD. Returns the row's tracks and
# extent.
proc amp_source::draw {sizes} {
    set unit [wien_amp::unit wien_amp_source_unit sg13_lv_pmos \
        [dict create w [dict get $sizes bias.p_w] l [dict get $sizes bias.p_l]] pdiff]

    # fingers as {left right gate}
    set fingers {}
    for {set i 0} {$i < [dict get $sizes amp.tail_m]} {incr i} {
        lappend fingers {VDD TAIL VBP}
    }
    for {set i 0} {$i < [dict get $sizes amp.source_m]} {incr i} {
        lappend fingers {VDD OUT VBP}
    }

    load wien_amp_source -silent
    box values 0 0 0 0
    set row [wien_amp::row $unit $fingers {TAIL OUT VDD} {VBP} {VDD nsd nsc}]

    # well of the sources
    draw::rect nwell [dict get $row well_x0] [dict get $row well_y0] \
                     [dict get $row well_x1] [dict get $row well_y1]
    return $row
}
