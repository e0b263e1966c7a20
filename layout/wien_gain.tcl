# ----------------------------------------------------------------------------
# wien_gain.tcl   layout of the wien_osc capacitive gain network
# ----------------------------------------------------------------------------

namespace eval wien_gain {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # drawn sizes
    variable lane        2.40
    variable island      1.00
    variable channel     3.00
    variable inn_inset   2.00
    variable vcm_inset   0.90
    variable floor       2.00
    variable strip       1.00
    variable cap_gap     0.40
    variable row_gap     1.00
    variable switch_gap  0.50
    variable chain_gap   1.60
    variable lane_width  1.30
    variable reach_a     0.35
    variable reach_en    0.95
    variable end_y       0.50

    # bank rows below the switches, each listed from the left
    variable rows {{4 2} {3 1 0}}
}

# ----------------------------------------------------------------
# Bounding box of a cell
# ----------------------------------------------------------------

proc wien_gain::extent {cell} {
    load $cell -silent
    select top cell
    set bbox [lmap value [box values] {expr {$value}}]
    select clear
    return $bbox
}

# ----------------------------------------------------------------
# TopVia1 island from TopMetal1 down to Metal4
# ----------------------------------------------------------------

proc wien_gain::island {x y} {
    set tv1 [+ [draw::rule TV1.a] [* 2 [draw::rule TV1.c]]]
    draw::square m6 $x $y [draw::rule TM1.a]
    draw::square via5 $x $y $tv1
    draw::square m5 $x $y $tv1
    draw::square via4 $x $y $draw::via
    draw::square m4 $x $y $draw::pad
}

# ----------------------------------------------------------------
# Whole cell
# ----------------------------------------------------------------

# Cb fills the left of the cell with the LPF and VX chains under it, the
# LPF chain lowest. To its right the LPF capacitors sit at the bottom, over
# the pseudo-resistors, and the varactor units at the top, by the end of the
# VX sheet; C2 closes the right side, with the switch row under it and the
# bank capacitors under the switches.
proc wien_gain::build {sizes} {
    variable lane
    variable island
    variable channel
    variable inn_inset
    variable vcm_inset
    variable floor
    variable strip
    variable cap_gap
    variable row_gap
    variable switch_gap
    variable chain_gap
    variable lane_width
    variable reach_a
    variable reach_en
    variable end_y
    variable rows
    set line   $draw::line
    set pad    $draw::pad
    set via    $draw::via
    set margin [/ [draw::rule MIM.c] 2.0]
    set wide   [draw::rule TM1.a]
    set limit  [dict get $sizes layout.cmim_side_max]

    # capacitor cells
    set cb_units [dict get $sizes load.cb_units]
    if {$cb_units % 2} {
        error "wien_gain: Cb is drawn in two rows, but it has $cb_units units"
    }
    set cb [gain_cap::unit wien_gain_cb [dict get $sizes load.cb_unit_side] $limit]
    set cf [gain_cap::unit wien_gain_cf [dict get $sizes gain.lpf_side] $limit]
    set c2 [gain_cap::unit wien_gain_c2 [dict get $sizes gain.c2_side] $limit]
    set bits {}
    set bit 0
    foreach side [dict get $sizes gain.bit_sides] {
        lappend bits [gain_cap::unit wien_gain_bit$bit $side $limit]
        incr bit
    }
    if {[lsort -integer [concat {*}$rows]] ne [lsort -integer [lsearch -all $bits *]]} {
        error "wien_gain: the bank rows hold bits [concat {*}$rows], and the sizing has [llength $bits]"
    }

    # other leaf cells
    set vx_chain  [gain_chain::draw $sizes wien_gain_chain wien_gain_rhigh gain.vx_w gain.vx_l]
    set lpf_chain [gain_chain::draw $sizes wien_gain_lpf wien_gain_lpf_rhigh gain.lpf_w gain.lpf_l]
    set varactor  [gain_varactor::draw $sizes]
    set pseudo    [gain_pseudo::draw $sizes]
    set l         [dict get $sizes gain.switch_l]
    set leaf      [switch::build wien_gain_switch [dict get $sizes gain.switch_w] $l \
                       [dict get $sizes bias.su_inv_w] $l]
    lassign [extent wien_gain_switch] - - leaf_w leaf_h

    load wien_gain -silent
    box values 0 0 0 0

    # Cb array on one Metal5 sheet (VX) under one top plate (OUT)
    set columns [/ $cb_units 2]
    set plate   [dict get $cb plate]
    set pitch   [+ [* 2 [dict get $cb mim]] [draw::rule MIM.b]]
    set width   [+ [* 2 $plate] [* [- $columns 1] $pitch]]
    set height  [+ [* 2 $plate] $pitch]
    for {set j 0} {$j < 2} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            draw::place wien_gain_cb [+ $plate [* $i $pitch]] [+ $plate [* $j $pitch]]
        }
    }
    set edge [- $plate [dict get $cb top]]
    draw::rect m5 0 0 $width $height
    draw::rect m6 $edge $edge [- $width $edge] [- $height $edge]

    # LPF and VX chains under the array, the lowest row level with the OUT
    # island at the bottom edge of the top plate
    set chain_x  [/ $width 2.0]
    set lpf_base [+ $edge [/ $wide 2.0]]
    set vx_base  [+ $lpf_base [dict get $lpf_chain height] $chain_gap]
    foreach {name chain} [list LPF $lpf_chain VX $vx_chain] {
        if {[dict get $chain half] > $chain_x} {
            error "wien_gain: the $name segments are longer than the Cb array is wide"
        }
    }
    if {$vx_base + [dict get $vx_chain height] + [dict get $vx_chain half_width] > $height} {
        error "wien_gain: the LPF and VX chains are taller than the Cb array"
    }
    draw::place wien_gain_lpf $chain_x $lpf_base
    draw::place wien_gain_chain $chain_x $vx_base
    lassign [dict get $vx_chain last] x y
    set vx_x   [+ $chain_x $x]
    set vx_y   [+ $vx_base $y]
    set vx_end [expr {$x > 0 ? $width - $margin : $margin}]
    draw::wire m1 $vx_x $vx_y $vx_end $vx_y
    draw::stack $vx_end $vx_y 1 5
    lassign [dict get $vx_chain first] x y
    set vctrl_y [+ $vx_base $y]
    draw::wire m1 $margin $vctrl_y [+ $chain_x $x] $vctrl_y

    # varactor units at the top of the middle column
    set column_x [+ $width $lane]
    lassign [dict get $varactor bbox] ux0 uy0 ux1 uy1
    set var_y  [- $height $uy1]
    set var_xs {}
    for {set k 0} {$k < [dict get $sizes gain.var_units]} {incr k} {
        set x [+ [- $column_x $ux0] [* $k [+ [- $ux1 $ux0] [draw::rule NW.b1]]]]
        draw::place wien_gain_varactor $x $var_y
        lappend var_xs $x
    }
    set gate_y [+ $var_y [lindex [dict get $varactor vx] 1]]
    draw::rect m5 [- $width $line] [- $gate_y [/ $strip 2.0]] \
                  [+ [lindex $var_xs end] $pad] [+ $gate_y [/ $strip 2.0]]

    # LPF capacitors in a row at the bottom of the middle column, on one
    # Metal5 sheet (VSS) under one top plate (OUTF)
    set cf_units  [dict get $sizes gain.lpf_units]
    set cf_plate  [dict get $cf plate]
    set cf_pitch  [+ [* 2 [dict get $cf mim]] [draw::rule MIM.b]]
    set cf_width  [+ [* 2 $cf_plate] [* [- $cf_units 1] $cf_pitch]]
    set cf_height [* 2 $cf_plate]
    if {$cf_height + [draw::rule Mn.b] > $gate_y - $strip / 2.0} {
        error "wien_gain: the LPF capacitors reach the VX strip of the varactor units"
    }
    for {set i 0} {$i < $cf_units} {incr i} {
        draw::place wien_gain_cf [+ $column_x $cf_plate [* $i $cf_pitch]] $cf_plate
    }
    set cf_edge [- $cf_plate [dict get $cf top]]
    draw::rect m5 $column_x 0 [+ $column_x $cf_width] $cf_height
    draw::rect m6 [+ $column_x $cf_edge] $cf_edge [- [+ $column_x $cf_width] $cf_edge] [- $cf_height $cf_edge]

    # pseudo-resistors under the capacitors, at the right of the column
    lassign [dict get $pseudo bbox] px0 py0 px1 py1
    set column_w [max [- $px1 $px0] [- [+ [lindex $var_xs end] $ux1] $column_x] $cf_width]
    set pseudo_x [- [+ $column_x $column_w] $px1]
    set pseudo_y [- $floor $py0]
    if {$pseudo_y + $py1 + [draw::rule NW.b1] > $var_y + $uy0} {
        error "wien_gain: the pseudo-resistors reach the varactor units"
    }
    draw::place wien_gain_pseudo $pseudo_x $pseudo_y
    foreach net {OUTF INN INP} {
        lassign [dict get $pseudo taps $net] x y
        set tap($net) [list [+ $pseudo_x $x] [+ $pseudo_y $y]]
    }

    # C2 in the top right corner
    set bank_x   [+ $column_x $column_w $channel]
    set c2_plate [dict get $c2 plate]
    set c2_x     [+ $bank_x $c2_plate]
    set c2_y     [- $height $c2_plate]
    set c2_low   [- $height [* 2 $c2_plate]]
    set c2_width [* 2 $c2_plate]
    draw::place wien_gain_c2 $c2_x $c2_y
    gain_cap::top $c2 $c2_x $c2_y

    # bank rows, top-aligned, with a TopMetal1 band across each. The rows
    # are placed Mn.f apart, because the plates of bits 4 and 3 are wider
    # than 10 um and face each other across them over more than 10 um.
    set leaf_y [- $c2_low $switch_gap $leaf_h]
    set row_top [- $leaf_y $row_gap]
    set caps [dict create]
    foreach row $rows {
        set x $bank_x
        set tallest 0
        set centres {}
        foreach bit $row {
            set unit [lindex $bits $bit]
            set half [dict get $unit plate]
            if {2 * [dict get $unit top] < $wide} {
                error "wien_gain: the top plate of bit $bit is narrower than TopMetal1"
            }
            set cx [+ $x $half]
            set cy [- $row_top $half]
            draw::place wien_gain_bit$bit $cx $cy
            gain_cap::top $unit $cx $cy
            dict set caps $bit [list $cx $cy $half]
            lappend centres $cx
            set x [+ $cx $half $cap_gap]
            set tallest [max $tallest [* 2 $half]]
        }
        if {$x - $cap_gap > $bank_x + $c2_width} {
            error "wien_gain: bank row {$row} is wider than C2"
        }
        set band_y1 [- $row_top $edge]
        draw::rect m6 [lindex $centres 0] [- $band_y1 $wide] [lindex $centres end] $band_y1
        set band_y0 [- $band_y1 $wide]
        set row_top [- $row_top $tallest [draw::rule Mn.f]]
    }

    # TopMetal1 bar from C2 down the left edge of the rows
    set bar_x [+ $bank_x $edge]
    draw::rect m6 $bar_x $band_y0 [+ $bar_x $wide] [- $c2_y [dict get $c2 top]]

    # switch row: leaves in the order of their capacitors, each A lane
    # over its own capacitor
    set order [lmap pair [lsort -real -index 1 [lmap bit [dict keys $caps] \
        {list $bit [lindex [dict get $caps $bit] 0]}]] {lindex $pair 0}]
    set step [+ $leaf_w $lane_width]
    set low  0
    set high [- $c2_width [* [- [llength $order] 1] $step] $leaf_w $reach_en [/ $pad 2.0]]
    set k 0
    foreach bit $order {
        lassign [dict get $caps $bit] cx cy half
        set offset [+ [* $k $step] $leaf_w $reach_a]
        set low  [max $low [- [+ [- $cx $bank_x $half] $pad] $offset]]
        set high [min $high [- [- [+ $cx $half] $bank_x $pad] $offset]]
        incr k
    }
    if {$low > $high} {
        error "wien_gain: no place of the switch row puts every A lane over its capacitor"
    }
    set start [draw::snap [/ [+ $low $high] 2.0]]

    # leaves, their lanes and lines
    foreach name {A B EN VDD VSS} {
        lassign [dict get $leaf $name] - x y
        set port($name) [list $x $y]
    }
    set k 0
    set lanes  [dict create]
    set leaves {}
    foreach bit $order {
        set leaf_x  [+ $bank_x $start [* $k $step]]
        set a_lane  [+ $leaf_x $leaf_w $reach_a]
        set en_lane [+ $leaf_x $leaf_w $reach_en]
        draw::place wien_gain_switch $leaf_x $leaf_y
        lassign $port(A) x y
        set a_x  [+ $leaf_x $x]
        set a_y  [+ $leaf_y $y]
        lassign $port(B) x y
        set b_x  [+ $leaf_x $x]
        set b_y  [+ $leaf_y $y]
        lassign $port(EN) x y
        set en_x [+ $leaf_x $x]
        set en_y [+ $leaf_y $y]

        # A and EN out to their lanes on Metal1
        foreach {x0 x1 y} [list $a_x $a_lane $a_y $en_x $en_lane $en_y] {
            draw::wire m1 $x0 $y $x1 $y
            draw::square via1 $x1 $y $via
            draw::square m2 $x1 $y $pad
        }
        draw::square via1 $b_x $b_y $via
        draw::square m2 $b_x $b_y $pad

        # B up to C2, A down to its capacitor, EN down to the port
        set b_top [+ $c2_low $margin]
        draw::wire m2 $b_x $b_y $b_x $b_top
        draw::stack $b_x $b_top 2 5
        lassign [dict get $caps $bit] - cy half
        set a_end [- [+ $cy $half] $margin]
        draw::wire m2 $a_lane $a_y $a_lane $a_end
        draw::stack $a_lane $a_end 2 5
        draw::wire m2 $en_lane $en_y $en_lane $end_y
        draw::square m2 $en_lane $end_y $pad
        dict set lanes $bit $en_lane
        lappend leaves $leaf_x
        incr k
    }

    # VDD and VSS rails along the row
    set rail_w [- [draw::tap_width] [* 2 [- [draw::rule Cnt.c] [draw::rule M1.c1]]]]
    set first [+ [lindex $leaves 0] [/ $leaf_w 2.0]]
    set last  [+ [lindex $leaves end] [/ $leaf_w 2.0]]
    foreach net {VDD VSS} {
        set rail($net) [+ $leaf_y [lindex $port($net) 1]]
        draw::wire m1 $first $rail($net) $last $rail($net) $rail_w
    }
    set rail_x [+ [lindex $leaves 0] $leaf_w [/ $lane_width 2.0]]

    # VSS rail out to the corner of the LPF sheet, then down to Metal5
    set vss_x [- [+ $column_x $cf_width] $margin]
    set vss_y [- $cf_height $margin]
    draw::wire m1 $vss_x $rail(VSS) $first $rail(VSS) $rail_w
    draw::stack $vss_x $rail(VSS) 1 2
    draw::wire m2 $vss_x $rail(VSS) $vss_x $vss_y
    draw::stack $vss_x $vss_y 2 5

    # INN: C2 top plate to an island left of C2, then Metal4 to the
    # pseudo-resistor tie and the varactor stacks
    set inn_x [- $bank_x $inn_inset]
    island $inn_x $c2_y
    draw::rect m6 [- $inn_x [/ $wide 2.0]] [- $c2_y [/ $wide 2.0]] $c2_x [+ $c2_y [/ $wide 2.0]]
    lassign $tap(INN) tap_x tap_y
    set var_line [+ $var_y [lindex [dict get $varactor inn] 1]]
    draw::wire m4 $inn_x $tap_y $inn_x $var_line
    draw::wire m4 $tap_x $tap_y $inn_x $tap_y
    draw::stack $tap_x $tap_y 1 4
    draw::wire m4 [lindex $var_xs 0] $var_line $inn_x $var_line

    # VCM: C2 bottom plate down to Metal3
    set vcm_x [- $bank_x $vcm_inset]
    set vcm_y [- $c2_y [/ $c2_plate 2.0]]
    draw::wire m3 $vcm_x $vcm_y [+ $bank_x $margin] $vcm_y
    draw::stack [+ $bank_x $margin] $vcm_y 3 5

    # OUT: Cb top plate to an island left of the array, then Metal1 to the
    # head of the LPF chain
    lassign [dict get $lpf_chain first] x y
    set out_x [- $island]
    set out_y [+ $lpf_base $y]
    island $out_x $out_y
    draw::rect m6 [- $out_x [/ $wide 2.0]] [- $out_y [/ $wide 2.0]] [+ $edge $line] [+ $out_y [/ $wide 2.0]]
    draw::stack $out_x $out_y 1 4
    draw::wire m1 $out_x $out_y [+ $chain_x $x] $out_y

    # OUTF: the far head of the LPF chain out to the lane, down the lane on
    # Metal4 to an island under the LPF top plate, then Metal4 to the
    # pseudo-resistor tie. The island keeps TM1.b from the Cb top plate.
    lassign [dict get $lpf_chain last] x y
    set head_x [+ $chain_x $x]
    set head_y [+ $lpf_base $y]
    set outf_x [+ [- $width $edge] [draw::rule TM1.b] [/ $wide 2.0]]
    lassign $tap(OUTF) tap_x tap_y
    draw::wire m1 $head_x $head_y $outf_x $head_y
    draw::stack $outf_x $head_y 1 4
    draw::wire m4 $outf_x $head_y $outf_x $tap_y
    island $outf_x $tap_y
    draw::rect m6 [- $outf_x [/ $wide 2.0]] [- $tap_y [/ $wide 2.0]] \
                  [+ $column_x $cf_edge $line] [+ $tap_y [/ $wide 2.0]]
    draw::wire m4 $outf_x $tap_y $tap_x $tap_y
    draw::stack $tap_x $tap_y 1 4

    # INP tie up to Metal2, gate spines
    lassign $tap(INP) tap_x tap_y
    draw::stack $tap_x $tap_y 1 2
    foreach net {PR_FB PR_INP} {
        lassign [dict get $pseudo spines $net] x y
        set spine($net) [list [+ $pseudo_x $x] [+ $pseudo_y $y]]
        draw::square m2 {*}$spine($net) $pad
    }

    # ports in the order of the schematic
    draw::pin VDD   m1 $rail_x $rail(VDD) 1
    draw::pin VSS   m1 $rail_x $rail(VSS) 2
    draw::pin OUT   m6 0 $out_y 3
    draw::pin INN   m6 [/ [+ $inn_x $bank_x] 2.0] $c2_y 4
    draw::pin INP   m2 [lindex $tap(INP) 0] [+ [lindex $tap(INP) 1] [* 0.75 $via]] 5
    draw::pin VCM   m3 $vcm_x $vcm_y 6
    draw::pin VCTRL m1 $margin $vctrl_y 7
    set index 7
    for {set bit 0} {$bit < [llength $bits]} {incr bit} {
        draw::pin TRIM_GAIN\[$bit\] m2 [dict get $lanes $bit] $end_y [incr index]
    }
    foreach net {PR_FB PR_INP} {
        draw::pin $net m2 {*}$spine($net) [incr index]
    }

    lassign [extent wien_gain] x0 y0 x1 y1
    puts [format "wien_gain: %.3f um by %.3f um, %.0f um2" [- $x1 $x0] [- $y1 $y0] [* [- $x1 $x0] [- $y1 $y0]]]
}

# ============================================================================
# Main
# ============================================================================

drc off
if {[catch {
    source lib/size.tcl
    source lib/netlist.tcl
    source layout/draw.tcl
    source layout/bias_core.tcl
    source layout/switch.tcl
    source layout/gain_cap.tcl
    source layout/gain_chain.tcl
    source layout/gain_varactor.tcl
    source layout/gain_pseudo.tcl
    wien_gain::build [size::read build/size/wien_osc.tcl]
    draw::write wien_gain
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
