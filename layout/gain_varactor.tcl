# ----------------------------------------------------------------------------
# gain_varactor.tcl   thick-oxide PMOS varactor unit of wien_gain
# ----------------------------------------------------------------------------

namespace eval gain_varactor {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # drawn sizes
    variable strap    0.30
    variable overlap  0.10

    # Keep the tie 0.55 um from the drain: at 0.50 um the ThickGateOx that
    # Magic writes for the placed units disagrees with the unit's own.
    variable gap      0.55
}

# ----------------------------------------------------------------
# Varactor unit cell
# ----------------------------------------------------------------

# Draws wien_gain_varactor, one sg13_hv_pmos in its own n-well with the gate
# contact below the channel and an n-well tie right of the drain. Source,
# drain and tie meet on a Metal1 strap above the channel, which rises to
# Metal4 (INN); the gate contact rises to Metal5 (VX). Returns the bounding
# box and both stacks in the cell's microns.
proc gain_varactor::draw {sizes} {
    variable gap
    variable strap
    variable overlap
    set device wien_gain_varactor_device
    draw::device $device sg13_hv_pmos [dict create \
        w [dict get $sizes gain.var_w] l [dict get $sizes gain.var_l] nf 1 m 1 guard 0 \
        topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
    lassign [bias_core::extent $device hvpdiff] dx0 dy0 dx1 dy1
    lassign [bias_core::extent $device hvpdiffc] cx0 - - cy1
    lassign [bias_core::extent $device polycont] - - - py1
    lassign [bias_core::extent $device nwell] wx0 wy0 - wy1

    load wien_gain_varactor -silent
    box values 0 0 0 0
    draw::place $device 0 0

    # n-well tie right of the drain
    set inset  [- [draw::rule Cnt.c] [draw::rule M1.c1]]
    set tap_x0 [+ $dx1 $gap]
    set tap_x1 [+ $tap_x0 [draw::tap_width]]
    draw::tap hvnsd hvnsc $tap_x0 $dy0 $tap_x1 $dy1

    # source, drain and tie strap
    set strap_y0 [- $cy1 $overlap]
    set strap_y1 [+ $strap_y0 $strap]
    draw::rect m1 [- $cx0 [draw::rule M1.c1]] $strap_y0 [- $tap_x1 $inset] $strap_y1

    # n-well over the tie
    set well_x1 [+ $tap_x1 [draw::rule NW.e1]]
    set well_y1 [max $wy1 [+ $dy1 [draw::rule NW.e1]]]
    draw::rect nwell $wx0 $wy0 $well_x1 $well_y1

    # INN and VX stacks
    set inn_y [/ [+ $strap_y0 $strap_y1] 2.0]
    set vx_y  [- $py1 [/ $draw::pad 2.0]]
    draw::stack 0 $inn_y 1 4
    draw::stack 0 $vx_y 1 5

    return [dict create bbox [list $wx0 $wy0 $well_x1 $well_y1] \
        inn [list 0 $inn_y] vx [list 0 $vx_y]]
}
