# ----------------------------------------------------------------------------
# wien_bias.tcl   layout of the wien_osc constant-gm bias cell
# ----------------------------------------------------------------------------

namespace eval wien_bias {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # drawn sizes
    variable clearance 0.60
    variable margin    0.60
    variable rb_pitch  0.80
    variable stub      0.26

    # output of each pseudo-resistor sink, lowest first
    variable outputs   {PR_FB PR_INP}
}

# ----------------------------------------------------------------
# Metal1 strap to the guard ring
# ----------------------------------------------------------------

proc wien_bias::strap {ring_x x y} {
    variable stub
    set overlap [- [draw::tap_width] [draw::rule Cnt.c]]
    draw::rect m1 [- $ring_x $overlap] [- $y [/ $stub 2.0]] $x [+ $y [/ $stub 2.0]]
}

# ----------------------------------------------------------------
# Metal3 trunk from a via stack up to a core track
# ----------------------------------------------------------------

proc wien_bias::trunk {x y0 y1} {
    draw::wire m3 $x $y0 $x $y1
    draw::square via2 $x $y1 $draw::via
    draw::square m3 $x $y1 $draw::pad
}

# ----------------------------------------------------------------
# Whole cell
# ----------------------------------------------------------------

# Rows from the bottom: the two pseudo-resistor sinks, Rb, the start-up
# hold device and the core. The long rows start at x = 0; the core sits at
# their right end, where the VBN spine, NR and SU trunks run past the
# shorter Rb and hold rows.
proc wien_bias::build {sizes} {
    variable clearance
    variable margin
    variable rb_pitch
    variable stub
    variable outputs
    set pad  $draw::pad
    set line $draw::line

    # Rb segment cell, drawn vertical and placed on its side
    lassign [netlist::segments [dict get $sizes bias.rb_l] [dict get $sizes layout.segment_l]] rb_count rb_length
    if {$rb_count != 3} {
        error "wien_bias: Rb is drawn as three segments, but its length makes $rb_count"
    }
    set rhigh [draw::device wien_bias_rhigh rhigh \
        [dict create w [dict get $sizes bias.rb_w] l $rb_length m 1 nx 1 guard 0 bar 0 vias 0]]
    lassign $rhigh rx0 ry0 rx1 ry1
    lassign [bias_core::extent wien_bias_rhigh polycont] hx0 hy0 hx1 hy1
    set head [- $hy1 [/ [dict get $sg13g2::ruleset contact_size] 2.0]]
    set rb_half [/ [- $ry1 $ry0] 2.0]
    set rb_side [/ [- $rx1 $rx0] 2.0]

    # core and hold leaves
    set core [bias_core::core $sizes]
    set hold [bias_core::hold $sizes]

    # sinks, with the spine under the core's VBN landing
    set core_right [dict get $core x1]
    set vbn_from_right [- $core_right [lindex [dict get $core vbn] 0]]
    set sink   [bias_pseudo::sink $sizes $vbn_from_right]
    set width  [dict get $sink width]
    set height [dict get $sink height]

    load wien_bias -silent
    box values 0 0 0 0

    # pseudo-resistor sinks
    set y0_sink [dict get $sink y0]
    set sinks {}
    for {set k 0} {$k < [llength $outputs]} {incr k} {
        set y [- [* $k $height] $y0_sink]
        draw::place wien_bias_pseudo 0 $y
        lappend sinks $y
    }
    set sinks_top [* [llength $outputs] $height]

    # Rb rows: seg3 lowest, seg1 highest
    set rb_y0 [+ $sinks_top $clearance $rb_side]
    set rows {}
    for {set k 0} {$k < $rb_count} {incr k} {
        set y [+ $rb_y0 [* $k $rb_pitch]]
        draw::place wien_bias_rhigh $rb_half $y 90
        lappend rows $y
    }
    set rb_top [+ [lindex $rows end] $rb_side]
    set head_left  [- $rb_half $head]
    set head_right [+ $rb_half $head]

    # Rb joints
    foreach {k side} {0 right 1 left} {
        set x [expr {$side eq "left" ? $head_left : $head_right}]
        draw::rect m1 [- $x [/ $stub 2.0]] [lindex $rows $k] [+ $x [/ $stub 2.0]] [lindex $rows [+ $k 1]]
    }

    # hold row
    lassign [dict get $hold bbox] dx0 dy0 dx1 dy1
    set hold_x [- $dx0]
    set hold_y [- [+ $rb_top $clearance] $dy0]
    draw::place wien_bias_hold $hold_x $hold_y

    # core row at the right end of the sinks
    lassign [dict get $core bbox] cx0 cy0 cx1 cy1
    set core_x [- $width $core_right]
    set core_y [- [+ $hold_y $dy1 $clearance] $cy0]
    draw::place wien_bias_core $core_x $core_y
    set tracks [dict get $core tracks]

    # trunks must clear the shorter rows and meet the core tracks
    set spine_x [+ $core_x [lindex [dict get $core vbn] 0]]
    lassign [dict get $hold su] su_x su_y
    set su_x [+ $hold_x $su_x]
    set su_y [+ $hold_y $su_y]
    if {$spine_x < [max [* 2 $rb_half] [+ $hold_x $dx1]] + $clearance} {
        error "wien_bias: the VBN spine at $spine_x um runs into the Rb or hold rows"
    }
    foreach x [list $head_right $su_x] {
        if {$x < $core_x || $x > $core_x + $core_right} {
            error "wien_bias: a trunk at $x um misses the core tracks"
        }
    }

    # NR from seg1 to its track
    set nr_y [lindex $rows end]
    draw::stack $head_right $nr_y 1 3
    trunk $head_right $nr_y [+ $core_y [dict get $tracks NR]]

    # SU from the hold drain to its track
    trunk $su_x $su_y [+ $core_y [dict get $tracks SU]]

    # VBN spine from the sinks to the core
    lassign [dict get $core vbn] vbn_x vbn_y
    draw::wire m2 $spine_x [- $sinks_top [/ $line 2.0]] $spine_x [+ $core_y $vbn_y]

    # guard ring, its top side over the core's VSS rail
    lassign [dict get $sink out] out_x out_y
    set ring_x0 [min [- $margin] [- $out_x $pad]]
    set ring_y0 [- $margin]
    set ring_x1 [+ $width $margin]
    set ring_y1 [+ $core_y [lindex [dict get $core rail] 0]]
    draw::guard_ring $ring_x0 $ring_y0 $ring_x1 $ring_y1

    # VSS straps: sink ends, seg3 and the hold source
    foreach y $sinks {
        lassign [dict get $sink vss] x vy
        strap $ring_x0 $x [+ $y $vy]
    }
    strap $ring_x0 $head_left [lindex $rows 0]
    lassign [dict get $hold vss] x y
    set vss_y [+ $hold_y $y]
    strap $ring_x0 [+ $hold_x $x] $vss_y

    # ports
    set vdd_y [+ $core_y [dict get $tracks VDD]]
    set vbp_y [+ $core_y [dict get $tracks VBP]]
    draw::square m2 [+ $core_x $pad] $vdd_y $line
    draw::square m2 [+ $core_x $pad] $vbp_y $line
    lassign [dict get $hold gate] gx gy
    set tap_x [+ $hold_x $gx]
    set tap_y [+ $hold_y $gy]
    draw::wire m1 [- $tap_x $pad] $tap_y [+ $tap_x $pad] $tap_y
    draw::pin VDD  m2 [+ $core_x $pad] $vdd_y 1
    draw::pin VSS  m1 [+ $ring_x0 $pad] $vss_y 2
    draw::pin TAP1 m1 $tap_x $tap_y 3
    draw::pin VBP  m2 [+ $core_x $pad] $vbp_y 4
    foreach name $outputs y $sinks index {5 6} {
        draw::square m2 $out_x [+ $y $out_y] $pad
        draw::pin $name m2 $out_x [+ $y $out_y] $index
    }
}

# ============================================================================
# Main
# ============================================================================

drc off
if {[catch {
    source layout/draw.tcl
    source layout/bias_core.tcl
    source layout/bias_pseudo.tcl
    source lib/size.tcl
    source lib/netlist.tcl
    wien_bias::build [size::read build/size/wien_osc.tcl]
    draw::write wien_bias
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
