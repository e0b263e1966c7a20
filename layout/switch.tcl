# ----------------------------------------------------------------------------
# switch.tcl   trim switch leaves, with and without the gate inverter
# ----------------------------------------------------------------------------

namespace eval switch {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # contacts only, the wiring adds its own metal
    variable bare {nf 1 m 1 viasrc 0 viadrn 0 viagate 0}

    # routing landmarks of each drawn cell, by cell name
    variable geometry [dict create]
}

# ----------------------------------------------------------------
# Extent of one layer inside an area
# ----------------------------------------------------------------

proc switch::extent {area layer} {
    box values {*}[lmap value $area {format %.3fum $value}]
    select area $layer
    set found [select bbox]
    set empty [expr {[lindex [what -list] 0] eq ""}]
    select clear
    if {$empty} {
        error "switch: no $layer in cell [cellname list self]"
    }
    return $found
}

# ----------------------------------------------------------------
# Move a rectangle
# ----------------------------------------------------------------

proc switch::shift {box dx dy} {
    lassign $box x0 y0 x1 y1
    return [list [+ $x0 $dx] [+ $y0 $dy] [+ $x1 $dx] [+ $y1 $dy]]
}

# ----------------------------------------------------------------
# Device cell and its landmarks
# ----------------------------------------------------------------

# Returns the extents of diffusion, gate, poly, both diffusion contacts and,
# when drawn, the gate contact, in the cell's own microns.
proc switch::device {name generator parameters} {
    variable bare
    set parameters [dict merge $bare $parameters]
    set bbox [draw::device $name $generator $parameters]
    lassign $bbox x0 y0 x1 y1
    set type [string index $generator end-3]
    set landmarks [dict create \
        diffusion [extent $bbox ${type}diff] \
        gate      [extent $bbox ${type}mos] \
        poly      [extent $bbox poly] \
        left      [extent [list $x0 $y0 0 $y1] ${type}diffc] \
        right     [extent [list 0 $y0 $x1 $y1] ${type}diffc] \
    ]
    if {[dict get $parameters topc] || [dict get $parameters botc]} {
        dict set landmarks contact [extent $bbox polycont]
    }
    return $landmarks
}

# ----------------------------------------------------------------
# Metal1 over a column of diffusion contacts
# ----------------------------------------------------------------

proc switch::column {contact y0 y1} {
    set over [draw::rule M1.c1]
    lassign $contact x0 - x1
    draw::rect m1 [- $x0 $over] $y0 [+ $x1 $over] $y1
}

# ----------------------------------------------------------------
# Centre of a rectangle
# ----------------------------------------------------------------

proc switch::centre {box} {
    lassign $box x0 y0 x1 y1
    return [list [/ [+ $x0 $x1] 2.0] [/ [+ $y0 $y1] 2.0]]
}

# ----------------------------------------------------------------
# Transmission gate and inverter
# ----------------------------------------------------------------

# Draws cell NAME with the switch pair on the right and the inverter on the
# left, the nMOS row over substrate and the pMOS row in one n-well. Returns
# each port as {layer x y} in microns.
proc switch::build {name w l inverter_w inverter_l} {
    set w          [draw::snap $w]
    set l          [draw::snap $l]
    set inverter_w [draw::snap $inverter_w]
    set inverter_l [draw::snap $inverter_l]

    # device cells
    set switch_n   [device ${name}_switch_n sg13_lv_nmos [dict create w $w l $l topc 0 botc 1]]
    set switch_p   [device ${name}_switch_p sg13_lv_pmos [dict create w $w l $l topc 1 botc 0]]
    set inverter_n [device ${name}_inverter_n sg13_lv_nmos \
        [dict create w $inverter_w l $inverter_l topc 0 botc 0]]
    set inverter_p [device ${name}_inverter_p sg13_lv_pmos \
        [dict create w $inverter_w l $inverter_l topc 0 botc 0]]

    load $name -silent
    box values 0 0 0 0

    # rule values
    set tap_w    [draw::tap_width]
    set inset    [- [draw::rule Cnt.c] [draw::rule M1.c1]]
    set line     $draw::line
    set surround [dict get $sg13g2::ruleset poly_surround]

    # columns
    lassign [dict get $inverter_n diffusion] nx0 - nx1
    lassign [dict get $inverter_p diffusion] px0 - px1
    set x_inverter [+ [draw::rule NW.c] [max [- $nx0] [- $px0]]]
    set x_switch   [+ $x_inverter [max $nx1 $px1] [draw::rule Act.b]]
    lassign [dict get $switch_n diffusion] nx0 - nx1
    lassign [dict get $switch_p diffusion] px0 - px1
    set x_switch   [+ $x_switch [max [- $nx0] [- $px0]]]
    set width      [+ $x_switch [max $nx1 $px1] [draw::rule NW.c]]

    # nMOS row on a common diffusion bottom, clear of the substrate tie
    set pad_low      [- [lindex [dict get $switch_n contact] 3] $line]
    set n_bottom     [- [lindex [dict get $switch_n diffusion] 1] $pad_low]
    set n_y          [+ $tap_w [- $inset] [draw::rule M1.b] $n_bottom]
    set y_switch_n   [- $n_y [lindex [dict get $switch_n diffusion] 1]]
    set y_inverter_n [- $n_y [lindex [dict get $inverter_n diffusion] 1]]
    set n_top        [max [+ $y_switch_n [lindex [dict get $switch_n diffusion] 3]] \
                          [+ $y_inverter_n [lindex [dict get $inverter_n diffusion] 3]]]

    # pMOS row above the well edge
    set well_y0      [+ $n_top [draw::rule NW.d]]
    set p_y          [+ $well_y0 [draw::rule NW.c]]
    set y_switch_p   [- $p_y [lindex [dict get $switch_p diffusion] 1]]
    set y_inverter_p [- $p_y [lindex [dict get $inverter_p diffusion] 1]]

    draw::place ${name}_switch_n   $x_switch   $y_switch_n
    draw::place ${name}_switch_p   $x_switch   $y_switch_p
    draw::place ${name}_inverter_n $x_inverter $y_inverter_n
    draw::place ${name}_inverter_p $x_inverter $y_inverter_p

    # landmarks in cell coordinates
    foreach {role x y} [list switch_n $x_switch $y_switch_n switch_p $x_switch $y_switch_p \
                             inverter_n $x_inverter $y_inverter_n inverter_p $x_inverter $y_inverter_p] {
        dict for {key box} [set $role] {
            dict set $role $key [shift $box $x $y]
        }
    }

    # switch source and drain, A on the right and B on the left
    set a_low  [lindex [dict get $switch_n right] 1]
    set a_high [lindex [dict get $switch_p right] 3]
    column [dict get $switch_n right] $a_low $a_high
    set b_low  [lindex [dict get $switch_n left] 1]
    set b_high [lindex [dict get $switch_p left] 3]
    column [dict get $switch_n left] $b_low $b_high

    # ENB from the inverter drains to the pMOS switch gate
    set enb_contact [dict get $switch_p contact]
    set enb_y0      [lindex $enb_contact 1]
    set enb_y1      [+ $enb_y0 $line]
    set enb_low     [lindex [dict get $inverter_n right] 1]
    set enb_x0      [- [lindex [dict get $inverter_n right] 0] [draw::rule M1.c1]]
    column [dict get $inverter_n right] $enb_low $enb_y1
    draw::rect m1 $enb_x0 $enb_y0 [lindex [centre $enb_contact] 0] $enb_y1

    # EN in poly from the nMOS switch gate to the inverter gate
    set en_contact [dict get $switch_n contact]
    lassign [dict get $inverter_n gate] gx0 gy0 gx1 gy1
    set strip_y0   [- [lindex $en_contact 1] $surround]
    set strip_y1   [+ [lindex $en_contact 3] $surround]
    draw::rect poly $gx0 $strip_y0 $gx1 $gy0
    draw::rect poly $gx0 $strip_y0 [lindex [centre $en_contact] 0] $strip_y1
    draw::rect poly $gx0 $gy1 $gx1 [lindex [dict get $inverter_p gate] 1]

    # EN pad on the gate contact, under the ENB column
    set en_y0 [- [lindex $en_contact 3] $line]
    set en_y1 [lindex $en_contact 3]
    set en_x1 [+ [lindex $en_contact 2] [draw::rule M1.c1]]
    draw::rect m1 $enb_x0 $en_y0 $en_x1 $en_y1

    # VDD tie above the pMOS row
    set vdd_y0 [max [+ $enb_y1 [draw::rule M1.b] $inset] \
                    [+ [lindex [dict get $switch_p poly] 3] [draw::rule Gat.d]] \
                    [+ [lindex [dict get $inverter_p poly] 3] [draw::rule Gat.d]] \
                    [+ [lindex [dict get $switch_p diffusion] 3] [draw::rule Act.b]] \
                    [+ [lindex [dict get $inverter_p diffusion] 3] [draw::rule Act.b]]]
    set vdd_y1 [+ $vdd_y0 $tap_w]
    draw::tap nsd nsc [draw::rule NW.e] $vdd_y0 [- $width [draw::rule NW.e]] $vdd_y1
    draw::rect nwell 0 $well_y0 $width [+ $vdd_y1 [draw::rule NW.e]]
    column [dict get $inverter_p left] [lindex [dict get $inverter_p left] 1] [- $vdd_y1 $inset]

    # VSS tie below the nMOS row
    set edge [draw::rule pSD.c1]
    draw::tap psd psc $edge 0 [- $width $edge] $tap_w
    column [dict get $inverter_n left] $inset [lindex [dict get $inverter_n left] 3]

    # port places
    set middle [/ $width 2.0]
    set a_x    [lindex [centre [dict get $switch_n right]] 0]
    set b_x    [lindex [centre [dict get $switch_n left]] 0]
    set enb_x  [lindex [centre [dict get $inverter_n right]] 0]
    landmarks $name $width [+ $vdd_y1 [draw::rule NW.e]] \
        [list $a_x $a_low $a_high] [list $b_x $b_low $b_high] \
        [list $en_y0 $en_y1] [list $enb_y0 $enb_y1] [list $vdd_y0 $vdd_y1] $tap_w
    return [dict create \
        VDD [list m1 $middle [/ [+ $vdd_y0 $vdd_y1] 2.0]] \
        VSS [list m1 $middle [/ $tap_w 2.0]] \
        A   [list m1 $a_x [/ [+ $a_low $a_high] 2.0]] \
        B   [list m1 $b_x [/ [+ $b_low $b_high] 2.0]] \
        EN  [list m1 [/ [+ $enb_x0 $en_x1] 2.0] [/ [+ $en_y0 $en_y1] 2.0]] \
        ENB [list m1 $enb_x [/ [+ $enb_low $enb_y0] 2.0]] \
    ]
}

# ----------------------------------------------------------------
# Routing landmarks of a cell
# ----------------------------------------------------------------

# Columns are {x low high}; the EN and ENB lines, which run below and above
# the columns, and the VDD tie are {low high}. All in the cell's microns.
proc switch::landmarks {name width height a b en enb vdd tap_w} {
    variable geometry
    dict set geometry $name [dict create width $width height $height \
        A $a B $b EN $en ENB $enb VDD $vdd VSS [list 0 $tap_w]]
}

# ----------------------------------------------------------------
# Transmission gate alone
# ----------------------------------------------------------------

# Draws cell NAME with one nMOS over substrate and one pMOS above it in an
# n-well, their gates driven from outside: EN runs in Metal1 across the cell
# under the columns and ENB across it over them. Returns each port as
# {layer x y} in microns.
proc switch::pass {name w l} {
    set w [draw::snap $w]
    set l [draw::snap $l]

    # device cells
    set gate_n [device ${name}_n sg13_lv_nmos [dict create w $w l $l topc 0 botc 1]]
    set gate_p [device ${name}_p sg13_lv_pmos [dict create w $w l $l topc 1 botc 0]]

    load $name -silent
    box values 0 0 0 0

    # rule values
    set tap_w    [draw::tap_width]
    set inset    [- [draw::rule Cnt.c] [draw::rule M1.c1]]
    set line     $draw::line

    # column
    lassign [dict get $gate_n diffusion] nx0 - nx1
    lassign [dict get $gate_p diffusion] px0 - px1
    set x        [+ [draw::rule NW.c] [max [- $nx0] [- $px0]]]
    set width    [+ $x [max $nx1 $px1] [draw::rule NW.c]]

    # nMOS above its EN line, clear of the substrate tie
    set pad_low  [- [lindex [dict get $gate_n contact] 3] $line]
    set n_bottom [- [lindex [dict get $gate_n diffusion] 1] $pad_low]
    set n_y      [+ $tap_w [- $inset] [draw::rule M1.b] $n_bottom]
    set y_n      [- $n_y [lindex [dict get $gate_n diffusion] 1]]
    set n_top    [+ $y_n [lindex [dict get $gate_n diffusion] 3]]

    # pMOS above the well edge
    set well_y0  [+ $n_top [draw::rule NW.d]]
    set y_p      [- [+ $well_y0 [draw::rule NW.c]] [lindex [dict get $gate_p diffusion] 1]]

    draw::place ${name}_n $x $y_n
    draw::place ${name}_p $x $y_p
    foreach {role dy} [list gate_n $y_n gate_p $y_p] {
        dict for {key box} [set $role] {
            dict set $role $key [shift $box $x $dy]
        }
    }

    # source and drain, A on the right and B on the left
    set low  [lindex [dict get $gate_n right] 1]
    set high [lindex [dict get $gate_p right] 3]
    column [dict get $gate_n right] $low $high
    column [dict get $gate_n left] $low $high

    # EN and ENB lines on the gate contacts
    set en_y1  [lindex [dict get $gate_n contact] 3]
    set en_y0  [- $en_y1 $line]
    set enb_y0 [lindex [dict get $gate_p contact] 1]
    set enb_y1 [+ $enb_y0 $line]
    draw::rect m1 0 $en_y0 $width $en_y1
    draw::rect m1 0 $enb_y0 $width $enb_y1

    # VDD tie above the pMOS
    set vdd_y0 [max [+ $enb_y1 [draw::rule M1.b] $inset] \
                    [+ [lindex [dict get $gate_p poly] 3] [draw::rule Gat.d]] \
                    [+ [lindex [dict get $gate_p diffusion] 3] [draw::rule Act.b]]]
    set vdd_y1 [+ $vdd_y0 $tap_w]
    draw::tap nsd nsc [draw::rule NW.e] $vdd_y0 [- $width [draw::rule NW.e]] $vdd_y1
    draw::rect nwell 0 $well_y0 $width [+ $vdd_y1 [draw::rule NW.e]]

    # VSS tie below the EN line
    set edge [draw::rule pSD.c1]
    draw::tap psd psc $edge 0 [- $width $edge] $tap_w

    # port places
    set middle [/ $width 2.0]
    set a_x    [lindex [centre [dict get $gate_n right]] 0]
    set b_x    [lindex [centre [dict get $gate_n left]] 0]
    landmarks $name $width [+ $vdd_y1 [draw::rule NW.e]] \
        [list $a_x $low $high] [list $b_x $low $high] \
        [list $en_y0 $en_y1] [list $enb_y0 $enb_y1] [list $vdd_y0 $vdd_y1] $tap_w
    return [dict create \
        VDD [list m1 $middle [/ [+ $vdd_y0 $vdd_y1] 2.0]] \
        VSS [list m1 $middle [/ $tap_w 2.0]] \
        A   [list m1 $a_x [/ [+ $low $high] 2.0]] \
        B   [list m1 $b_x [/ [+ $low $high] 2.0]] \
        EN  [list m1 $middle [/ [+ $en_y0 $en_y1] 2.0]] \
        ENB [list m1 $middle [/ [+ $enb_y0 $enb_y1] 2.0]] \
    ]
}
