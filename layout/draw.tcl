# ----------------------------------------------------------------------------
# draw.tcl   drawing procedures shared by the Magic layout scripts
# ----------------------------------------------------------------------------

namespace eval draw {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # design rules by kit name
    variable rule [dict create \
        Act.b   0.21 \
        Cnt.a   0.16 \
        Cnt.c   0.07 \
        Gat.b   0.18 \
        Gat.d   0.07 \
        M1.b    0.18 \
        M1.c1   0.05 \
        Mn.b    0.21 \
        Mn.c1   0.05 \
        Mn.e    0.24 \
        Mn.f    0.60 \
        NW.b1   1.80 \
        NW.c    0.31 \
        NW.d    0.31 \
        NW.e    0.24 \
        NW.e1   0.62 \
        NW.f    0.24 \
        pSD.c1  0.03 \
        pSD.d   0.18 \
        pSD.i1  0.40 \
        pSD.j   0.30 \
        MIM.b   0.60 \
        MIM.c   0.60 \
        TV1.a   0.42 \
        TV1.c   0.10 \
        TV1.d   0.42 \
        TM1.a   1.64 \
        TM1.b   1.64 \
    ]

    # drawn sizes
    variable via      0.20
    variable pad      0.40
    variable line     0.30
    variable grid     0.005
}

# ----------------------------------------------------------------
# Grid snap
# ----------------------------------------------------------------

proc draw::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

# ----------------------------------------------------------------
# Round up to a step
# ----------------------------------------------------------------

proc draw::ceil_to {value step} {
    return [expr {ceil($value / $step - 1e-9) * $step}]
}

# ----------------------------------------------------------------
# Rule value
# ----------------------------------------------------------------

proc draw::rule {name} {
    variable rule
    return [dict get $rule $name]
}

# ----------------------------------------------------------------
# Paint a rectangle (microns)
# ----------------------------------------------------------------

proc draw::rect {layer x0 y0 x1 y1} {
    box values [snap [min $x0 $x1]]um [snap [min $y0 $y1]]um [snap [max $x0 $x1]]um [snap [max $y0 $y1]]um
    paint $layer
}

# ----------------------------------------------------------------
# Paint a straight wire
# ----------------------------------------------------------------

proc draw::wire {layer x0 y0 x1 y1 {width ""}} {
    variable line
    if {$width eq ""} {
        set width $line
    }
    set h [/ $width 2.0]
    rect $layer [- [min $x0 $x1] $h] [- [min $y0 $y1] $h] [+ [max $x0 $x1] $h] [+ [max $y0 $y1] $h]
}

# ----------------------------------------------------------------
# Paint a square
# ----------------------------------------------------------------

proc draw::square {layer x y size} {
    set h [/ $size 2.0]
    rect $layer [- $x $h] [- $y $h] [+ $x $h] [+ $y $h]
}

# ----------------------------------------------------------------
# Via stack of single cuts between two metals
# ----------------------------------------------------------------

proc draw::stack {x y bottom top} {
    variable via
    variable pad
    for {set level $bottom} {$level <= $top} {incr level} {
        square m$level $x $y $pad
    }
    for {set level $bottom} {$level < $top} {incr level} {
        square via$level $x $y $via
    }
}

# ----------------------------------------------------------------
# Device cell from the kit's generator
# ----------------------------------------------------------------

# Draws one device into its own cell and returns the cell's bounding box in
# microns, with the device centred on the origin.
proc draw::device {name generator parameters} {
    load $name -silent
    box values 0 0 0 0
    set parameters [dict merge [sg13g2::${generator}_defaults] $parameters {doports 0}]
    sg13g2::${generator}_draw $parameters
    property library sg13g2
    property gencell $generator
    property parameters $parameters
    select top cell
    set bbox [box values]
    select clear
    return [lmap value $bbox {expr {$value}}]
}

# ----------------------------------------------------------------
# Place a cell by its origin
# ----------------------------------------------------------------

# The orientation is one of Magic's (0, 90, 180, 270, v, h, 90v, 90h).
proc draw::place {cell x y {orientation 0}} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0 $orientation
}

# ----------------------------------------------------------------
# Contacted tap strip
# ----------------------------------------------------------------

proc draw::tap {diffusion contact x0 y0 x1 y1} {
    set in   [rule Cnt.c]
    set over [- $in [rule M1.c1]]
    rect $diffusion $x0 $y0 $x1 $y1
    rect $contact [+ $x0 $in] [+ $y0 $in] [- $x1 $in] [- $y1 $in]
    rect m1 [+ $x0 $over] [+ $y0 $over] [- $x1 $over] [- $y1 $over]
}

# ----------------------------------------------------------------
# Width of a contacted tap strip
# ----------------------------------------------------------------

proc draw::tap_width {} {
    return [+ [rule Cnt.a] [* 2 [rule Cnt.c]]]
}

# ----------------------------------------------------------------
# Substrate guard ring
# ----------------------------------------------------------------

# Closed ring of p+ substrate tie (Activ with pSD, contacts and Metal1) whose
# inner edge is the given box.
proc draw::guard_ring {x0 y0 x1 y1 {width ""}} {
    if {$width eq ""} {
        set width [tap_width]
    }
    tap psd psc [- $x0 $width] [- $y0 $width] [+ $x1 $width] $y0
    tap psd psc [- $x0 $width] $y1 [+ $x1 $width] [+ $y1 $width]
    tap psd psc [- $x0 $width] [- $y0 $width] $x0 [+ $y1 $width]
    tap psd psc $x1 [- $y0 $width] [+ $x1 $width] [+ $y1 $width]
}

# ----------------------------------------------------------------
# Port label
# ----------------------------------------------------------------

proc draw::pin {name layer x y index} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# ----------------------------------------------------------------
# Output of a cell and its subcells
# ----------------------------------------------------------------

proc draw::write {top} {
    file mkdir build/mag build/gds
    set cells [lsearch -all -inline [cellname list allcells] ${top}*]
    foreach cell $cells {
        cellname filepath $cell build/mag
    }
    load $top
    select top cell
    puts "$top: bounding box [box values] um"
    writeall force {*}$cells
    gds write build/gds/$top.raw.gds
}
