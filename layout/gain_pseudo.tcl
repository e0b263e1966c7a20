# ----------------------------------------------------------------------------
# gain_pseudo.tcl   INN pseudo-resistor devices of wien_gain
# ----------------------------------------------------------------------------

namespace eval gain_pseudo {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # drawn sizes
    variable gap        0.40
    variable stub       0.26
    variable pitch_step 0.02

    # gate spines, in um from the left edge of the rows
    variable spines {PR_FB 2.00 PR_INP 2.80}

    # wells from the bottom: body net, side of its tie column and rows of
    # {device drain gate}
    variable wells {
        INP  left  {{replica PR_INP PR_INP}}
        OUTF left  {{replica PR_FB PR_FB} {pair INN PR_INP}}
        INN  right {{pair OUTF PR_FB}}
    }
}

# ----------------------------------------------------------------
# Pseudo-resistor cell
# ----------------------------------------------------------------

# Draws wien_gain_pseudo: one n-well for each body net, each holding its
# PMOS rows with the sources on the side of a tie column that takes the body
# and the sources, over a tie strip. A drain on the body net of another well
# is joined to the source of that well's row by a Metal1 strap across the
# gap between the wells, and each gate net has a Metal2 spine. Returns the
# bounding box, the tie of each well at its lowest source and the lowest
# point of each spine.
proc gain_pseudo::draw {sizes} {
    variable gap
    variable stub
    variable pitch_step
    variable spines
    variable wells
    set via   $draw::via
    set pad   $draw::pad
    set h     [/ $stub 2.0]
    set limit [dict get $sizes layout.segment_l]

    # device cells
    set devices [dict create]
    foreach {kind w_key l_key} {
        replica  gain.pr_replica_w gain.pr_replica_l
        pair     gain.pr_w         gain.pr_l
    } {
        lassign [netlist::segments [dict get $sizes $l_key] $limit] count length
        if {$count != 1} {
            error "gain_pseudo: the $kind device is drawn straight, but its length makes $count segments"
        }
        dict set devices $kind [bias_core::device wien_gain_pseudo_$kind sg13_lv_pmos \
            [dict get $sizes $w_key] $length top]
    }

    # row pitch
    set tallest 0
    dict for {kind geometry} $devices {
        lassign [dict get $geometry bbox] - by0 - by1
        set tallest [max $tallest [- $by1 $by0]]
    }
    set pitch [* $pitch_step [ceil [/ [+ $tallest [draw::rule Gat.b]] $pitch_step]]]

    load wien_gain_pseudo -silent
    box values 0 0 0 0

    set tap_w  [draw::tap_width]
    set inset  [- [draw::rule Cnt.c] [draw::rule M1.c1]]
    set well_e [draw::rule NW.e]
    set rows_x [+ $tap_w $gap]
    set right  0
    set y      0
    set taps     [dict create]
    set strips   [dict create]
    set landings [dict create]
    set sources  [dict create]
    set drains   [dict create]
    foreach {body side rows} $wells {
        set sign     [expr {$side eq "left" ? 1 : -1}]
        set low      $y
        set strip_y0 [+ $low $well_e]
        set strip_y1 [+ $strip_y0 $tap_w]
        set edge     0
        set stubs    {}
        set y        ""
        foreach row $rows {
            lassign $row kind drain gate
            set geometry [dict get $devices $kind]
            dict with geometry {}
            lassign $bbox bx0 by0 bx1 by1
            if {$y eq ""} {
                set y [- [+ $strip_y1 $gap] $by0]
                set tie_y [+ $y [/ [+ $sd_y0 $sd_y1] 2.0]]
            }
            set x [- $rows_x $bx0]
            draw::place wien_gain_pseudo_$kind $x $y
            set edge [max $edge [+ $x $bx1]]
            set high [+ $y $by1]

            # source on the side of the tie, drain on the other
            set source_x [- $x [* $sign $sd]]
            set drain_x  [+ $x [* $sign $sd]]
            lappend stubs [list $source_x [+ $y [/ [+ $sd_y0 $sd_y1] 2.0]]]
            dict lappend sources $body [list $source_x [+ $y $sd_y0] [+ $y $sd_y1]]

            # diode link from the gate to the drain
            if {$drain eq $gate} {
                draw::rect m1 [+ $x [* $sign [- $gate_x $via]]] [+ $y $gate_y0] \
                              [+ $drain_x [* $sign $h]] [+ $y $sd_y0 $h]
            } else {
                dict lappend drains $drain [list $drain_x [+ $y $sd_y0] [+ $y $sd_y1]]
            }

            # gate landing under the spine
            set spine_x [dict get $spines $gate]
            if {$spine_x < $x - $gate_x + $pad || $spine_x > $x + $gate_x - $pad} {
                error "gain_pseudo: the $gate spine at $spine_x um misses the gate strip of a $kind row"
            }
            set gate_y [+ $y [/ [+ $gate_y0 $gate_y1] 2.0]]
            bias_core::landing $spine_x $gate_y
            dict lappend landings $gate $gate_y
            set y [+ $y $pitch]
        }

        # tie column on its side, sources to the tie, and well
        if {$side eq "left"} {
            set tie_x0 0
            set right  [max $right $edge]
        } else {
            set tie_x0 [+ $edge $gap]
            set right  [max $right [+ $tie_x0 $tap_w $well_e]]
        }
        set tie_x1   [+ $tie_x0 $tap_w]
        set tie_edge [expr {$side eq "left" ? $tie_x1 - $inset : $tie_x0 + $inset}]
        draw::tap nsd nsc $tie_x0 $strip_y0 $tie_x1 [- $high $well_e]
        foreach point $stubs {
            lassign $point source_x sd_mid
            draw::rect m1 $tie_edge [- $sd_mid $h] [+ $source_x [* $sign $h]] [+ $sd_mid $h]
        }
        draw::rect nwell [- $well_e] $low $right $high
        dict set taps $body [list [/ [+ $tie_x0 $tie_x1] 2.0] $tie_y]
        dict set strips $body [list $side $strip_y0 $strip_y1 0 [- $right $well_e]]
        set y [+ $high [draw::rule NW.b1]]
    }

    # drain straps across the well gaps, each to the nearest source of its
    # net over or under it
    set straps {}
    dict for {net ends} $drains {
        foreach end $ends {
            lassign $end x y0 y1
            set found {}
            set best  Inf
            foreach source [expr {[dict exists $sources $net] ? [dict get $sources $net] : {}}] {
                lassign $source source_x source_y0 source_y1
                if {abs($source_x - $x) < 1e-6 && abs($source_y0 - $y0) < $best} {
                    set found [list $source_y0 $source_y1]
                    set best  [abs [- $source_y0 $y0]]
                }
            }
            if {$found eq ""} {
                error "gain_pseudo: no source of $net lies over or under its drain at $x um"
            }
            set y0 [min $y0 [lindex $found 0]]
            set y1 [max $y1 [lindex $found 1]]
            draw::rect m1 [- $x $h] $y0 [+ $x $h] $y1
            lappend straps [list $net $x $y0 $y1]
        }
    }

    # Run a tie strip under every well, short of the straps of other nets
    # that cross it: the longest rows reach farther than LU.a from the tie
    # column.
    dict for {body strip} $strips {
        lassign $strip side y0 y1 x0 x1
        foreach strap $straps {
            lassign $strap net x strap_y0 strap_y1
            if {$net ne $body && $strap_y0 < $y1 && $strap_y1 > $y0} {
                if {$side eq "left"} {
                    set x1 [min $x1 [- $x $h [draw::rule M1.b]]]
                } else {
                    set x0 [max $x0 [+ $x $h [draw::rule M1.b]]]
                }
            }
        }
        draw::tap nsd nsc $x0 $y0 $x1 $y1
    }

    # gate spines
    set ends [dict create]
    dict for {net heights} $landings {
        set x [dict get $spines $net]
        set y0 [min {*}$heights]
        draw::wire m2 $x $y0 $x [max {*}$heights]
        dict set ends $net [list $x $y0]
    }

    return [dict create bbox [list [- [draw::rule NW.e]] 0 $right [- $y [draw::rule NW.b1]]] \
        taps $taps spines $ends]
}
