# ----------------------------------------------------------------------------
# bias_pseudo.tcl   pseudo-resistor sink cell of wien_bias
# ----------------------------------------------------------------------------

namespace eval bias_pseudo {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # drawn sizes
    variable pitch_step 0.02
    variable lead       0.50
    variable stub       0.26
}

# ----------------------------------------------------------------
# Pseudo-resistor sink cell
# ----------------------------------------------------------------

# Series chain of the bias.pr_l segments, one row each, folded upwards and
# joined at alternate ends on Metal1. The output lands on Metal2 at the left
# end of the lowest row and VSS leaves at the left end of the highest row
# (after an even number of rows). The gates share a Metal2 spine placed
# spine_right um in from the right edge.
proc bias_pseudo::sink {sizes spine_right} {
    variable pitch_step
    variable lead
    variable stub
    set via $draw::via
    set pad $draw::pad
    lassign [netlist::segments [dict get $sizes bias.pr_l] [dict get $sizes layout.segment_l]] count length
    if {$count % 2} {
        error "bias_pseudo: an odd number of segments ($count) ends the chain on the right"
    }
    set geometry [bias_core::device wien_bias_pseudo_n sg13_lv_nmos [dict get $sizes bias.pr_w] $length top]
    dict with geometry {}
    lassign $bbox bx0 by0 bx1 by1

    # row pitch
    set pitch [* $pitch_step [ceil [/ [+ [- $by1 $by0] [draw::rule Gat.b]] $pitch_step]]]

    load wien_bias_pseudo -silent
    box values 0 0 0 0
    set x  [- $bx0]
    set h  [/ $stub 2.0]
    set sd_y [/ [+ $sd_y0 $sd_y1] 2.0]
    set gate_y [/ [+ $gate_y0 $gate_y1] 2.0]
    set left  [- $x $sd]
    set right [+ $x $sd]
    set spine_x [- [+ $x $bx1] $spine_right]
    if {$spine_x < $x - $gate_x + $pad || $spine_x > $x + $gate_x - $pad} {
        error "bias_pseudo: the gate spine at $spine_x um misses the gate strips"
    }

    # rows and gate vias
    for {set k 0} {$k < $count} {incr k} {
        set y [* $k $pitch]
        draw::place wien_bias_pseudo_n $x $y
        draw::rect m1 [- $spine_x [/ $pad 2.0]] [- [+ $y $gate_y] $h] [+ $spine_x [/ $pad 2.0]] [+ $y $gate_y $h]
        draw::square via1 $spine_x [+ $y $gate_y] $via
    }

    # joints at alternate ends
    for {set k 0} {$k < $count - 1} {incr k} {
        set xc [expr {$k % 2 ? $left : $right}]
        draw::rect m1 [- $xc $h] [+ [* $k $pitch] $sd_y0] [+ $xc $h] [+ [* [+ $k 1] $pitch] $sd_y1]
    }

    # output landing and VSS lead
    set x_out [- $left $lead]
    draw::rect m1 $x_out [- $sd_y $h] [+ $left $h] [+ $sd_y $h]
    draw::square m1 $x_out $sd_y $pad
    draw::square via1 $x_out $sd_y $via
    draw::square m2 $x_out $sd_y $pad
    set y_last [* [- $count 1] $pitch]
    draw::rect m1 $x_out [- [+ $y_last $sd_y] $h] [+ $left $h] [+ $y_last $sd_y $h]

    # gate spine over the whole cell height
    set height [* $count $pitch]
    draw::wire m2 $spine_x [+ $by0 [/ $draw::line 2.0]] $spine_x [- [+ $by0 $height] [/ $draw::line 2.0]]

    return [dict create width [- $bx1 $bx0] height $height y0 $by0 \
        out [list $x_out $sd_y] vss [list $x_out [+ $y_last $sd_y]]]
}
