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
    variable spines {PR_FB 3.0 PR_INN 5.0 PR_INP 7.0}

    # wells from the bottom: body net and rows of {device drain gate}
    variable wells {
        OUT {{replica PR_FB PR_FB} {feedback NFB PR_FB}}
        INN {{feedback NFB PR_INP} {c2 NC2 PR_INP}}
        VCM {{c2 NC2 PR_INN} {replica PR_INN PR_INN}}
        INP {{replica PR_INP PR_INP}}
    }
}

# ----------------------------------------------------------------
# Pseudo-resistor cell
# ----------------------------------------------------------------

# Draws wien_gain_pseudo: one n-well for each body net, each holding its
# PMOS rows with the sources on the left, where a tie column takes the body
# and the sources, over a tie strip. A drain shared by two rows is joined by
# a Metal1 strap across the gap between their wells, and each gate net has a
# Metal2 spine. Returns the bounding box, the tie of each well at its lowest
# source and the lowest point of each spine.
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
        c2       gain.pr_w         gain.pr_c2_l
        feedback gain.pr_w         gain.pr_fb_l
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
    set drains   [dict create]
    foreach {body rows} $wells {
        set low      $y
        set strip_y0 [+ $low $well_e]
        set strip_y1 [+ $strip_y0 $tap_w]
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
            set right [max $right [+ $x $bx1]]
            set high [+ $y $by1]

            # source to the tie
            set sd_mid [+ $y [/ [+ $sd_y0 $sd_y1] 2.0]]
            draw::rect m1 [- $tap_w $inset] [- $sd_mid $h] [+ [- $x $sd] $h] [+ $sd_mid $h]

            # diode link from the gate to the drain
            if {$drain eq $gate} {
                draw::rect m1 [+ $x [- $gate_x $via]] [+ $y $gate_y0] [+ $x $sd $h] [+ $y $sd_y0 $h]
            } else {
                dict lappend drains $drain [list [+ $x $sd] [+ $y $sd_y0] [+ $y $sd_y1]]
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

        # tie column on the left and well
        draw::tap nsd nsc 0 $strip_y0 $tap_w [- $high $well_e]
        draw::rect nwell [- $well_e] $low $right $high
        dict set taps $body [list [/ $tap_w 2.0] $tie_y]
        dict set strips $body [list $strip_y0 $strip_y1 [- $right $well_e]]
        set y [+ $high [draw::rule NW.b1]]
    }

    # drain straps across the well gaps
    set straps {}
    dict for {net ends} $drains {
        if {[llength $ends] != 2} {
            error "gain_pseudo: drain net $net has [llength $ends] rows, and a strap joins two"
        }
        lassign $ends first second
        if {abs([lindex $first 0] - [lindex $second 0]) > 1e-6} {
            error "gain_pseudo: the rows of drain net $net end at different places"
        }
        set x [lindex $first 0]
        draw::rect m1 [- $x $h] [lindex $first 1] [+ $x $h] [lindex $second 2]
        lappend straps [list $x [lindex $first 1] [lindex $second 2]]
    }

    # Run a tie strip under every well, short of the straps that cross it:
    # the longest rows reach farther than LU.a from the tie column.
    dict for {body strip} $strips {
        lassign $strip y0 y1 x1
        foreach strap $straps {
            lassign $strap x strap_y0 strap_y1
            if {$strap_y0 < $y1 && $strap_y1 > $y0} {
                set x1 [min $x1 [- $x $h [draw::rule M1.b]]]
            }
        }
        draw::tap nsd nsc 0 $y0 $x1 $y1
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
