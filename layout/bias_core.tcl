# ----------------------------------------------------------------------------
# bias_core.tcl   core and start-up cells of wien_bias
# ----------------------------------------------------------------------------

namespace eval bias_core {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # drawn sizes
    variable shift    0.12
    variable gap      0.40
    variable well     0.40
    variable track    0.52
    variable stub     0.26
    variable lead     0.50
    variable clear    0.20

    # M2 tracks above the device row, lowest first
    variable tracks   {NR VBP VBN VDD SU SUB}
}

# ----------------------------------------------------------------
# Bounding box of one layer in a cell
# ----------------------------------------------------------------

proc bias_core::extent {cell layer} {
    load $cell
    select top cell
    select area $layer
    set bbox [select bbox]
    select clear
    if {[llength $bbox] != 4} {
        error "bias_core: cell $cell holds no $layer"
    }
    return [lmap value $bbox {expr {$value}}]
}

# ----------------------------------------------------------------
# MOS device cell with its terminal geometry
# ----------------------------------------------------------------

# Draws one single-finger device with its gate contact on the given side
# (top or bottom) and returns the bounding box, the contact centre offset sd,
# the contact rows sd_y0..sd_y1, the gate strip half-length gate_x, its rows
# gate_y0..gate_y1 and the channel rows channel_y0..channel_y1, all in
# microns about the device origin.
proc bias_core::device {name generator w l side} {
    variable shift
    set grid $draw::grid
    set kit  $sg13g2::ruleset

    # The generator centres the channel on the grid, so a width of an odd
    # number of grid steps would come out one step wide.
    if {round($w / $grid) % 2} {
        error "bias_core: W = $w um of $name is an odd number of grid steps"
    }

    # Move the diffusion contacts out by the shift: at w = 0.15 um the
    # generator leaves their Metal1 closer than M1.b to the gate strip.
    set parameters [dict create w $w l $l nf 1 m 1 guard 0 \
        topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}] \
        viasrc 0 viadrn 0 viagate 0 \
        gate_to_diffcont [+ [dict get $kit gate_to_diffcont] $shift]]
    draw::device $name $generator $parameters

    set type [string index [lindex [split $generator _] end] 0]

    # terminal geometry
    lassign [extent $name ${type}diffc] cx0 cy0 cx1 cy1
    lassign [extent $name polycont] px0 py0 px1 py1
    lassign [extent $name ${type}mos] mx0 my0 mx1 my1
    select top cell
    set bbox [lmap value [box values] {expr {$value}}]
    select clear
    set contact [dict get $kit contact_size]
    set metal   [dict get $kit metal_surround]
    return [dict create bbox $bbox \
        sd [- $cx1 [/ $contact 2.0]] sd_y0 $cy0 sd_y1 $cy1 \
        gate_x [+ $px1 $metal] gate_y0 $py0 gate_y1 $py1 \
        channel_y0 $my0 channel_y1 $my1]
}

# ----------------------------------------------------------------
# Via landing on a gate strip
# ----------------------------------------------------------------

proc bias_core::landing {x y} {
    variable stub
    draw::rect m1 [- $x [/ $draw::pad 2.0]] [- $y [/ $stub 2.0]] [+ $x [/ $draw::pad 2.0]] [+ $y [/ $stub 2.0]]
    draw::square via1 $x $y $draw::via
    draw::square m2 $x $y $draw::pad
}

# ----------------------------------------------------------------
# Core cell
# ----------------------------------------------------------------

# One row from left to right: the n-well with XMP1, XMP2, its tie, XMSP and
# XMIP, then XMIN, XMNK and the mirror row (dummy, two XMN2, XMN1, two XMN2,
# dummy). Gate contacts face down; sources and drains rise on Metal1 to
# Metal2 tracks, and VSS rises to a Metal1 rail on top.
proc bias_core::core {sizes} {
    variable gap
    variable well
    variable track
    variable stub
    variable clear
    variable tracks
    set via  $draw::via
    set pad  $draw::pad
    set line $draw::line

    # device cells
    set cells [dict create \
        mirror_n   [device wien_bias_mirror_n sg13_lv_nmos [dict get $sizes bias.n_w] [dict get $sizes bias.n_l] bottom] \
        mirror_p   [device wien_bias_mirror_p sg13_lv_pmos [dict get $sizes bias.p_w] [dict get $sizes bias.p_l] bottom] \
        inverter_n [device wien_bias_inverter_n sg13_lv_nmos [dict get $sizes bias.su_inv_w] [dict get $sizes bias.su_inv_l] bottom] \
        inverter_p [device wien_bias_inverter_p sg13_lv_pmos [dict get $sizes bias.su_inv_w] [dict get $sizes bias.su_inv_l] bottom] \
        kick       [device wien_bias_kick sg13_lv_nmos [dict get $sizes bias.su_w] [dict get $sizes bias.su_l] bottom] \
    ]

    # devices: name, cell, left, gate, right, edge before
    set devices {
        MP1     mirror_p    VDD  VBP  VBN  -
        MP2     mirror_p    VBP  VBP  VDD  -
        TIE     tie         VDD  -    VDD  -
        MSP     mirror_p    VDD  VBP  SU   -
        MIP     inverter_p  VDD  SU   SUB  -
        MIN     inverter_n  SUB  SU   VSS  well
        MNK     kick        VSS  SUB  VBP  -
        DUMMY1  mirror_n    VSS  VSS  VSS  -
        MN21    mirror_n    VBP  VBN  NR   -
        MN22    mirror_n    NR   VBN  VBP  -
        MN1     mirror_n    VSS  VBN  VBN  -
        MN23    mirror_n    NR   VBN  VBP  -
        MN24    mirror_n    VBP  VBN  NR   -
        DUMMY2  mirror_n    VSS  VSS  VSS  -
    }

    load wien_bias_core -silent
    box values 0 0 0 0

    # device row and the n-well tie, clear of the gate bar below it
    set tie_y0 [+ [dict get $cells mirror_p gate_y1] [draw::rule M1.b] [- [draw::rule Cnt.c] [draw::rule M1.c1]]]
    set tie_y1 [dict get $cells mirror_p channel_y1]
    set stubs  {}
    set cursor $well
    set placed [dict create]
    foreach {name cell left gate right edge} $devices {
        if {$cell eq "tie"} {
            set tie_x1 [+ $cursor [draw::tap_width]]
            draw::tap nsd nsc $cursor $tie_y0 $tie_x1 $tie_y1
            lappend stubs [list $left [/ [+ $cursor $tie_x1] 2.0] [- $tie_y1 [draw::rule Cnt.c]]]
            set cursor [+ $tie_x1 $gap]
            continue
        }
        set geometry [dict get $cells $cell]
        lassign [dict get $geometry bbox] bx0 by0 bx1 by1
        if {$edge eq "well"} {
            set well_x1 $cursor
            set cursor [+ $cursor $well]
        }
        set x [- $cursor $bx0]
        draw::place wien_bias_$cell $x 0
        dict set placed $name [dict create x $x cell $cell left $left gate $gate right $right]
        set cursor [+ $x $bx1 $gap]
    }
    set row_x1 [- $cursor $gap]

    # n-well over the p-channel devices and the tie
    set well_y0 [- $tie_y0 $well]
    set well_y1 [+ $tie_y1 $well]
    foreach cell {mirror_p inverter_p} {
        lassign [dict get $cells $cell bbox] bx0 by0 bx1 by1
        set well_y0 [min $well_y0 $by0]
        set well_y1 [max $well_y1 $by1]
    }
    draw::rect nwell 0 $well_y0 $well_x1 $well_y1

    # terminals: stubs up, links down to own gate
    set top 0
    dict for {name device} $placed {
        set geometry [dict get $cells [dict get $device cell]]
        dict with geometry {}
        set x [dict get $device x]
        set top [max $top $sd_y1]
        foreach side {-1 1} net [list [dict get $device left] [dict get $device right]] {
            set xc [+ $x [* $side $sd]]
            lappend stubs [list $net $xc $sd_y0]
            if {$net eq [dict get $device gate]} {
                set inner [+ $x [* $side [- $gate_x $via]]]
                set outer [+ $xc [* $side [/ $stub 2.0]]]
                draw::rect m1 $inner $gate_y0 $outer [+ $sd_y0 [/ $stub 2.0]]
            }
        }
    }

    # track heights and the VSS rail
    set heights [dict create]
    set y [+ $top $pad]
    foreach net $tracks {
        dict set heights $net $y
        set y [+ $y $track]
    }
    set rail_y0 [+ [dict get $heights [lindex $tracks end]] [/ $via 2.0] [draw::rule M1.c1] $clear]
    set rail_y1 [+ $rail_y0 $line]

    # stubs, vias and tracks
    foreach item $stubs {
        lassign $item net xc y0
        if {$net eq "VSS"} {
            draw::rect m1 [- $xc [/ $stub 2.0]] $y0 [+ $xc [/ $stub 2.0]] $rail_y1
            continue
        }
        set yt [dict get $heights $net]
        draw::rect m1 [- $xc [/ $stub 2.0]] $y0 [+ $xc [/ $stub 2.0]] [+ $yt [/ $via 2.0] [draw::rule M1.c1]]
        draw::square via1 $xc $yt $via
    }
    foreach net $tracks {
        draw::wire m2 0 [dict get $heights $net] $row_x1 [dict get $heights $net]
    }
    draw::rect m1 0 $rail_y0 $row_x1 $rail_y1

    # gate bars of the mirrors
    foreach {first last} {MP1 MSP MN21 MN24} {
        set geometry [dict get $cells [dict get $placed $first cell]]
        set x0 [- [dict get $placed $first x] [dict get $geometry gate_x]]
        set x1 [+ [dict get $placed $last x] [dict get $geometry gate_x]]
        draw::rect m1 $x0 [dict get $geometry gate_y0] $x1 [dict get $geometry gate_y1]
    }

    # gate landings
    set landings [dict create]
    foreach name {MIP MIN MNK MN24} {
        set geometry [dict get $cells [dict get $placed $name cell]]
        set x [dict get $placed $name x]
        set y [/ [+ [dict get $geometry gate_y0] [dict get $geometry gate_y1]] 2.0]
        landing $x $y
        dict set landings $name [list $x $y]
    }

    # SU gates to their track, SUB gate to its track
    lassign [dict get $landings MIP] x_mip y_mip
    lassign [dict get $landings MIN] x_min y_min
    if {abs($y_mip - $y_min) > 1e-6} {
        error "bias_core: the inverter gates are not level"
    }
    draw::wire m2 $x_mip $y_min $x_min $y_min
    foreach {name net} {MIN SU MNK SUB} {
        lassign [dict get $landings $name] x y
        set yt [dict get $heights $net]
        draw::square via2 $x $y $via
        draw::square via2 $x $yt $via
        draw::square m3 $x $y $pad
        draw::square m3 $x $yt $pad
        draw::wire m3 $x $y $x $yt
    }

    select top cell
    set bbox [lmap value [box values] {expr {$value}}]
    select clear
    return [dict create bbox $bbox tracks $heights rail [list $rail_y0 $rail_y1] \
        x1 $row_x1 vbn [dict get $landings MN24]]
}

# ----------------------------------------------------------------
# Start-up hold cell
# ----------------------------------------------------------------

# XMSL1 as one straight device, gate contact on top (TAP1), source lead to
# the left (VSS) and drain lead to the right up to Metal3 (SU).
proc bias_core::hold {sizes} {
    variable lead
    variable stub
    lassign [netlist::segments [dict get $sizes bias.su_leak_l] [dict get $sizes layout.segment_l]] count length
    if {$count != 1} {
        error "bias_core: the hold device is drawn straight, but its length makes $count segments"
    }
    set geometry [device wien_bias_hold_n sg13_lv_nmos [dict get $sizes ref.unit_w] $length top]
    dict with geometry {}

    load wien_bias_hold -silent
    box values 0 0 0 0
    draw::place wien_bias_hold_n 0 0

    # source and drain leads
    set y  [/ [+ $sd_y0 $sd_y1] 2.0]
    set xs [- 0 $sd $lead]
    set xd [+ $sd $lead]
    set h  [/ $stub 2.0]
    draw::rect m1 $xs [- $y $h] [+ [- $sd] $h] [+ $y $h]
    draw::rect m1 [- $sd $h] [- $y $h] $xd [+ $y $h]
    draw::stack $xd $y 1 3

    select top cell
    set bbox [lmap value [box values] {expr {$value}}]
    select clear
    return [dict create bbox $bbox vss [list $xs $y] su [list $xd $y] \
        gate [list 0 [/ [+ $gate_y0 $gate_y1] 2.0]]]
}
