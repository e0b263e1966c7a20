# ----------------------------------------------------------------------------
# wien_amp.tcl   layout of the two-stage Miller amplifier
# ----------------------------------------------------------------------------

source layout/draw.tcl
source layout/amp_pair.tcl
source layout/amp_mirror.tcl
source layout/amp_source.tcl

namespace eval wien_amp {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # drawn sizes
    variable via      0.20
    variable strap    0.20
    variable line     0.30
    variable pitch    0.60
    variable reach    0.60
    variable pad      0.40
    variable margin   0.80
    variable spacing  0.50
    variable clear    1.00
    variable inset    0.20
}

# ----------------------------------------------------------------
# Bounding box of one layer inside a window
# ----------------------------------------------------------------

proc wien_amp::probe {layer x0 y0 x1 y1} {
    select clear
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    select area $layer
    set bbox [lmap value [select bbox] {expr {$value}}]
    select clear
    return $bbox
}

# ----------------------------------------------------------------
# Unit transistor cell and its pads
# ----------------------------------------------------------------

# Draws the unit with its gate contact on top only, so that the source and
# drain straps can leave downwards, and measures the pads the generator drew.
proc wien_amp::unit {name generator parameters diffusion} {
    set bbox [draw::device $name $generator [dict merge $parameters {nf 1 m 1 topc 1 botc 0}]]
    lassign $bbox x0 y0 x1 y1
    set half [/ [dict get $parameters l] 2.0]

    # source and drain, gate, diffusion
    lassign [probe via1 $half $y0 $x1 $y1] sd_x0 sd_y0 sd_x1 sd_y1
    lassign [probe via1 [- $half] $y0 $half $y1] gate_x0 gate_y0 gate_x1 gate_y1
    lassign [probe m1 [- $half] $y0 $half $y1] pad_x0 pad_y0 pad_x1 pad_y1
    lassign [probe $diffusion $x0 $y0 $x1 $y1] diff_x0 diff_y0 diff_x1 diff_y1

    return [dict create name $name bbox $bbox \
        sd_x [/ [+ $sd_x0 $sd_x1] 2.0] sd_low $sd_y0 sd_high $sd_y1 \
        gate_low $gate_y0 gate_high $gate_y1 pad_low $pad_y0 pad_high $pad_y1 \
        diff_x0 $diff_x0 diff_x1 $diff_x1]
}

# ----------------------------------------------------------------
# Row of unit fingers with their tracks
# ----------------------------------------------------------------

# Each finger is {left right gate}; an empty gate marks a dummy, whose gate is
# tied to its source and drain. Source and drain straps drop on Metal2 to the
# Metal3 tracks below the row, gate straps rise to the tracks above, and the
# straps of the tap net go on down to the tap strip.
proc wien_amp::row {unit fingers below above tap} {
    variable via
    variable strap
    variable line
    variable pitch
    variable reach
    variable pad
    dict with unit {}
    lassign $bbox x0 y0 x1 y1
    lassign $tap tap_net diffusion contact

    # finger pitch
    set step [max [+ [- $diff_x1 $diff_x0] [draw::rule Act.b]] [+ [* 2 $sd_x] $strap [draw::rule Mn.b]]]
    set step [draw::ceil_to $step 0.01]
    set count [llength $fingers]
    set centres {}
    for {set i 0} {$i < $count} {incr i} {
        lappend centres [draw::snap [* $i $step]]
    }

    # track heights
    set tracks_below [dict create]
    set y [- $y0 [/ $line 2.0]]
    foreach net $below {
        dict set tracks_below $net $y
        set y [- $y $pitch]
    }
    set tap_y $y
    set tracks_above [dict create]
    set y [+ $y1 [/ $line 2.0]]
    foreach net $above {
        dict set tracks_above $net $y
        set y [+ $y $pitch]
    }

    # unit placement
    set spans_below [dict create]
    set spans_above [dict create]
    foreach x $centres {
        draw::place $name $x 0
    }

    # source and drain straps
    set h [/ $strap 2.0]
    foreach x $centres finger $fingers {
        lassign $finger left right gate
        foreach side {-1 1} net [list $left $right] {
            set xs [+ $x [* $side $sd_x]]
            set y [dict get $tracks_below $net]
            dict lappend spans_below $net $xs
            draw::rect m1 [- $xs [/ $line 2.0]] [- $sd_high $pad] [+ $xs [/ $line 2.0]] $sd_high
            if {$net eq $tap_net} {
                draw::rect m2 [- $xs $h] [- $tap_y $h $via] [+ $xs $h] $sd_high
                draw::square via1 $xs $tap_y $via
            } else {
                draw::rect m2 [- $xs $h] [- $y $h $via] [+ $xs $h] $sd_high
            }
            draw::square via2 $xs $y $via
        }

        # gate strap or dummy tie
        if {$gate eq ""} {
            set outer [+ $sd_x [/ $line 2.0]]
            draw::rect m1 [- $x $outer] $pad_low [+ $x $outer] $pad_high
            foreach side {-1 1} {
                set xs [+ $x [* $side $sd_x]]
                draw::rect m1 [- $xs [/ $line 2.0]] $sd_low [+ $xs [/ $line 2.0]] $pad_high
            }
        } else {
            set y [dict get $tracks_above $gate]
            dict lappend spans_above $gate $x
            draw::rect m2 [- $x [/ $line 2.0]] $gate_low [+ $x [/ $line 2.0]] [+ $y [/ $line 2.0]]
            draw::square via2 $x $y $via
        }
    }

    # tracks over the straps of their net
    foreach side {below above} {
        set tracks [dict create]
        dict for {net y} [set tracks_$side] {
            if {![dict exists [set spans_$side] $net]} {
                error "wien_amp: no finger reaches the $net track $side the row"
            }
            set xs [dict get [set spans_$side] $net]
            set start [- [min {*}$xs] $reach]
            set end   [+ [max {*}$xs] $reach]
            draw::wire m3 $start $y $end $y $line
            dict set tracks $net [list $y $start $end]
        }
        set tracks_$side $tracks
    }

    # tap strip
    set first   [- [lindex $centres 0] $sd_x]
    set last    [+ [lindex $centres end] $sd_x]
    set tap_x0  [- $first $reach]
    set tap_x1  [+ $last $reach]
    set half_tap [/ [draw::tap_width] 2.0]
    draw::tap $diffusion $contact $tap_x0 [- $tap_y $half_tap] $tap_x1 [+ $tap_y $half_tap]

    set land [- $reach [/ $line 2.0]]
    return [dict create centres $centres below $tracks_below above $tracks_above \
        left [- $first $land] right [+ $last $land] \
        tap_y $tap_y tap_x0 $tap_x0 tap_x1 $tap_x1 \
        well_x0 [min [+ [lindex $centres 0] $x0] [- $tap_x0 [draw::rule NW.e]]] \
        well_x1 [max [+ [lindex $centres end] $x1] [+ $tap_x1 [draw::rule NW.e]]] \
        well_y0 [- $tap_y $half_tap [draw::rule NW.e]] well_y1 $y1]
}

# ----------------------------------------------------------------
# Bounding box of a cell
# ----------------------------------------------------------------

proc wien_amp::extent {cell} {
    load $cell -silent
    select top cell
    set bbox [lmap value [box values] {expr {$value}}]
    select clear
    return $bbox
}

# ----------------------------------------------------------------
# Centre of the ABBA fingers of a row
# ----------------------------------------------------------------

proc wien_amp::middle {row} {
    set centres [dict get $row centres]
    return [/ [+ [lindex $centres 2] [lindex $centres 3]] 2.0]
}

# ----------------------------------------------------------------
# Vertical Metal4 net joining leaf tracks
# ----------------------------------------------------------------

# Each track is {y x0 x1} in the top cell; a track that ends short of the
# riser is carried on to it on Metal3.
proc wien_amp::riser {x tracks} {
    variable via
    variable line
    set land [/ $line 2.0]
    set heights {}
    foreach track $tracks {
        lassign $track y x0 x1
        if {$x < $x0 + $land} {
            draw::wire m3 $x $y $x0 $y $line
        } elseif {$x > $x1 - $land} {
            draw::wire m3 $x1 $y $x $y $line
        }
        draw::square via3 $x $y $via
        lappend heights $y
    }
    draw::wire m4 $x [min {*}$heights] $x [max {*}$heights] $line
}

# ----------------------------------------------------------------
# Port label at the left end of a track
# ----------------------------------------------------------------

proc wien_amp::pin {name track index} {
    variable line
    lassign $track y x0 x1
    set x [+ $x0 $line]
    draw::wire m3 [- $x [/ $line 2.0]] $y [+ $x [/ $line 2.0]] $y $line
    draw::pin $name m3 $x $y $index
}

# ----------------------------------------------------------------
# Whole cell
# ----------------------------------------------------------------

proc wien_amp::build {sizes} {
    variable via
    variable line
    variable pad
    variable margin
    variable spacing
    variable clear
    variable inset

    # zero resistor and Miller capacitor cells
    lassign [netlist::segments [dict get $sizes amp.rz_l] [dict get $sizes layout.segment_l]] segments rz_l
    if {$segments != 1} {
        error "wien_amp: the zero resistor needs $segments segments, and the floor plan holds one"
    }
    set cc_side [dict get $sizes amp.cc_side]
    draw::device wien_amp_rhigh rhigh [dict create w [dict get $sizes amp.rz_w] l $rz_l bar 0 guard 0]
    lassign [extent wien_amp_rhigh] - rz_y0 - rz_y1
    lassign [probe via1 -1 0 1 $rz_y1] - head_y0 - head_y1
    draw::device wien_amp_mim cap_cmim [dict create w $cc_side l $cc_side]
    lassign [extent wien_amp_mim] cap_x0 cap_y0 cap_x1 cap_y1

    # leaf cells
    set pair   [amp_pair::draw $sizes]
    set mirror [amp_mirror::draw $sizes]
    set source [amp_source::draw $sizes]
    lassign [extent wien_amp_pair]   - pair_y0   - pair_y1
    lassign [extent wien_amp_mirror] - mirror_y0 - mirror_y1
    lassign [extent wien_amp_source] - source_y0 - source_y1

    load wien_amp -silent
    box values 0 0 0 0

    # zero resistor along the bottom
    set width       [+ [* 2 $margin] [- $rz_y1 $rz_y0]]
    set res_x       [- $margin $rz_y0]
    set res_y       $margin
    set head        [/ [+ $head_y0 $head_y1] 2.0]
    set head_left   [- $res_x $head]
    set head_right  [+ $res_x $head]
    draw::place wien_amp_rhigh $res_x $res_y 90

    # rows ending over the OUT end, pair centred under the load
    set pair_y      [+ $res_y $clear [- $pair_y0]]
    set mirror_y    [+ $pair_y $pair_y1 $spacing [- $mirror_y0]]
    set source_y    [+ $mirror_y $mirror_y1 $spacing [- $source_y0]]
    set mirror_x    [- $head_right [dict get $mirror right]]
    set source_x    [- $head_right [dict get $source right]]
    set pair_x      [- [+ $mirror_x [middle $mirror]] [middle $pair]]
    draw::place wien_amp_pair   $pair_x   $pair_y
    draw::place wien_amp_mirror $mirror_x $mirror_y
    draw::place wien_amp_source $source_x $source_y

    # Miller capacitor over the NZ end of the resistor
    set cap_x       [- $head_left [/ $pad 2.0] $cap_x0]
    set cap_y       [- $res_y [/ $pad 2.0] $cap_y0]
    draw::place wien_amp_mim $cap_x $cap_y
    draw::stack $head_left $res_y 2 5

    # inner height of the ring
    set height [+ [max [+ $source_y $source_y1] [+ $cap_y $cap_y1]] $margin]

    # tracks in the top cell
    foreach {leaf dx dy} [list pair $pair_x $pair_y mirror $mirror_x $mirror_y source $source_x $source_y] {
        foreach side {below above} {
            dict for {net span} [dict get [set $leaf] $side] {
                lassign $span y x0 x1
                set track($leaf.$side.$net) [list [+ $y $dy] [+ $x0 $dx] [+ $x1 $dx]]
            }
        }
    }
    lassign [lrange [dict get $pair centres] 1 3] x_d1 x_d2 x_tail
    set x_d1   [+ $x_d1 $pair_x]
    set x_d2   [+ $x_d2 $pair_x]
    set x_tail [+ $x_tail $pair_x]

    # first stage nets
    set island_y [lindex $track(mirror.above.D2) 0]
    riser $x_d1 [list $track(pair.below.D1) $track(mirror.below.D1) $track(mirror.above.D1)]
    riser $x_d2 [list $track(pair.below.D2) $track(mirror.below.D2) $track(mirror.above.D2)]
    riser $x_tail [list $track(pair.below.TAIL) $track(source.below.TAIL)]

    # output net from the resistor end
    draw::stack $head_right $res_y 2 4
    riser $head_right [list [list $res_y $head_right $head_right] \
        $track(mirror.below.OUT) $track(source.below.OUT)]

    # top plate to D2 through a Metal5 island
    set tv1         [+ [draw::rule TV1.a] [* 2 [draw::rule TV1.c]]]
    set plate       [- [/ $cc_side 2.0] $inset]
    set cap_mid_x   [+ $cap_x [/ [+ $cap_x0 $cap_x1] 2.0]]
    set cap_mid_y   [+ $cap_y [/ [+ $cap_y0 $cap_y1] 2.0]]
    set tm_end      [+ $x_d2 [/ $tv1 2.0] [- [draw::rule TV1.d] [draw::rule TV1.c]]]
    set tm_half     [/ [draw::rule TM1.a] 2.0]
    draw::square via4 $x_d2 $island_y $via
    draw::square m5 $x_d2 $island_y $tv1
    draw::square via5 $x_d2 $island_y $tv1
    draw::rect m6 [- $cap_mid_x $plate] [- $cap_mid_y $plate] [+ $cap_mid_x $plate] [+ $cap_mid_y $plate]
    draw::rect m6 $cap_mid_x [- $island_y $tm_half] $tm_end [+ $island_y $tm_half]

    # mirror tap out to the ring
    set half_tap    [/ [draw::tap_width] 2.0]
    set m1_half     [+ [- $half_tap [draw::rule Cnt.c]] [draw::rule M1.c1]]
    set tap_x       [+ $mirror_x [dict get $mirror tap_x1]]
    set tap_y       [+ $mirror_y [dict get $mirror tap_y]]
    draw::rect psd $tap_x [- $tap_y $half_tap] $width [+ $tap_y $half_tap]
    draw::rect m1 [- $tap_x $line] [- $tap_y $m1_half] [+ $width $line] [+ $tap_y $m1_half]

    # substrate guard ring on VSS
    draw::guard_ring 0 0 $width $height

    # ports in the order of the schematic

    # Put VSS on the ring's Metal1 beside its contacts: over a contact,
    # Magic moves the label to the contact layer.
    set ring_x [+ $width [/ [draw::rule Cnt.c] 2.0]]
    set out_y  [/ [+ $res_y [lindex $track(mirror.below.OUT) 0]] 2.0]
    pin VDD $track(source.below.VDD) 1
    draw::pin VSS m1 $ring_x [/ $height 2.0] 2
    pin INP $track(pair.above.INP) 3
    pin INN $track(pair.above.INN) 4
    draw::pin OUT m4 $head_right $out_y 5
    pin VBP $track(source.above.VBP) 6

    set outer [* 2 [draw::tap_width]]
    puts [format "wien_amp: ring outside %.3f um by %.3f um, %.0f um2" \
        [+ $width $outer] [+ $height $outer] [* [+ $width $outer] [+ $height $outer]]]
}

# ============================================================================
# Main
# ============================================================================

drc off
if {[catch {
    source lib/size.tcl
    source lib/netlist.tcl
    wien_amp::build [size::read build/size/wien_osc.tcl]
    draw::write wien_amp
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
