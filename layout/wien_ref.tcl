# ----------------------------------------------------------------------------
# wien_ref.tcl   layout of the wien_osc divider and bypass
# ----------------------------------------------------------------------------

source layout/draw.tcl

namespace eval wien_ref {
    namespace path {::tcl::mathop ::tcl::mathfunc ::draw}

    # drawn sizes
    variable via      0.20
    variable pad      0.40
    variable line     0.30
    variable strip    0.29
    variable inset    0.20
    variable pitch    0.02
}

# ----------------------------------------------------------------
# TopVia1 area with its Metal5 border
# ----------------------------------------------------------------

proc wien_ref::tv1_size {} {
    return [expr {[rule TV1.a] + 2 * [rule TV1.c]}]
}

# ----------------------------------------------------------------
# Via stack of single cuts
# ----------------------------------------------------------------

proc wien_ref::stack {x y bottom top} {
    variable via
    variable pad
    for {set level $bottom} {$level <= $top} {incr level} {
        if {$level < 5 || $level == $top} {
            square m$level $x $y $pad
        }
    }
    for {set level $bottom} {$level < $top} {incr level} {
        if {$level == 5} {
            square via5 $x $y [tv1_size]
        } else {
            square via$level $x $y $via
        }
    }
}

# ----------------------------------------------------------------
# Floor plan of the bypass tiles
# ----------------------------------------------------------------

proc wien_ref::plan {sizes} {
    variable pitch
    variable strip
    set mos_w [dict get $sizes ref.bypass.mos_w]
    set mos_l [dict get $sizes ref.bypass.mos_l]
    set cap_w [dict get $sizes ref.bypass.cap_w]
    set cap_l [dict get $sizes ref.bypass.cap_l]
    set tiles [dict get $sizes ref.bypass.tiles]
    set kit $sg13g2::ruleset

    # generator geometry
    set contact  [dict get $kit contact_size]
    set diff_x   [+ [/ $mos_l 2.0] [dict get $kit gate_to_diffcont] [/ $contact 2.0] [dict get $kit diff_surround]]
    set sd_x     [+ [/ $mos_l 2.0] [dict get $kit gate_to_diffcont]]
    set gate_y   [+ [/ $mos_w 2.0] [dict get $kit gate_to_polycont]]
    set poly_y   [+ $gate_y [/ $contact 2.0] [dict get $kit poly_surround]]
    set strip_y  [+ $gate_y [/ $strip 2.0]]
    set tap_w    [+ [rule Cnt.a] [* 2 [rule Cnt.c]]]

    # Run the ties 50 nm past the gate implant, or pSD leaves a sliver at their ends.
    set tap_y    [+ [/ $mos_w 2.0] [rule pSD.i1] 0.05]

    # tile pitch
    set px [max [+ [* 2 [+ $diff_x [rule Act.b]]] $tap_w] [+ $cap_w [rule MIM.b]]]
    set py [max [+ [* 2 $poly_y] [rule Mn.b]] [+ $cap_l [rule MIM.b]]]

    # group columns and rows
    set columns [max 1 [expr {int(round(sqrt($tiles / 2.0)))}]]
    set rows    [expr {int(ceil(double($tiles) / $columns))}]

    # the two wells
    set ring [+ [/ $tap_w 2.0] [rule NW.e1]]
    set gap  [+ [* 2 $ring] [rule NW.b1]]

    return [dict create \
        mos_w $mos_w mos_l $mos_l cap_w $cap_w cap_l $cap_l tiles $tiles \
        px [ceil_to $px $pitch] py [ceil_to $py $pitch] \
        columns $columns rows $rows ring $ring gap [ceil_to $gap $pitch] \
        sd_x $sd_x gate_y $gate_y strip_y $strip_y tap_w $tap_w tap_y $tap_y]
}

# ----------------------------------------------------------------
# Column and row of a tile
# ----------------------------------------------------------------

proc wien_ref::tile_at {plan index} {
    set columns [dict get $plan columns]
    return [list [expr {$index % $columns}] [expr {$index / $columns}]]
}

# ----------------------------------------------------------------
# Tile present at a column and row
# ----------------------------------------------------------------

proc wien_ref::has_tile {plan column row} {
    set columns [dict get $plan columns]
    if {$column < 0 || $column >= $columns || $row < 0} {
        return 0
    }
    return [expr {$row * $columns + $column < [dict get $plan tiles]}]
}

# ----------------------------------------------------------------
# Bypass group of MOS and MIM tiles
# ----------------------------------------------------------------

proc wien_ref::group {plan x0 role} {
    variable line
    variable via
    variable inset
    dict with plan {}
    set top_y [* [- $rows 1] $py]

    # MOS and MIM tiles
    for {set index 0} {$index < $tiles} {incr index} {
        lassign [tile_at $plan $index] column row
        set x [+ $x0 [* [+ $column 0.5] $px]]
        set y [* $row $py]
        place wien_ref_mos $x $y
        place wien_ref_mim $x $y
    }

    # n-well and its ties
    set well_x1 [+ $x0 [* $columns $px]]
    rect nwell [- $x0 $ring] [- 0 $tap_y [rule NW.e1]] \
               [+ $well_x1 $ring] [+ $top_y $tap_y [rule NW.e1]]
    for {set column 0} {$column <= $columns} {incr column} {
        set x [+ $x0 [* $column $px]]
        tap hvnsd hvnsc [- $x [/ $tap_w 2.0]] [- $tap_y] [+ $x [/ $tap_w 2.0]] [+ $top_y $tap_y]
    }

    # sources and drains to ties
    set reach [- [/ $mos_w 2.0] [rule Cnt.c]]
    for {set index 0} {$index < $tiles} {incr index} {
        lassign [tile_at $plan $index] column row
        set x [+ $x0 [* [+ $column 0.5] $px]]
        set y [* $row $py]
        rect m1 [- $x [/ $px 2.0]] [- $y $reach] [- $x $sd_x] [+ $y $reach]
        rect m1 [+ $x $sd_x] [- $y $reach] [+ $x [/ $px 2.0]] [+ $y $reach]
    }

    # bottom plates and top plates
    set m5_edge_x [+ [/ $px 2.0] [/ $tap_w 2.0] $via]
    set m5_edge_y [+ [/ $cap_l 2.0] [rule MIM.c]]
    set tm_edge_x [- [/ $cap_w 2.0] $inset]
    set tm_edge_y [- [/ $cap_l 2.0] $inset]
    for {set index 0} {$index < $tiles} {incr index} {
        lassign [tile_at $plan $index] column row
        set x [+ $x0 [* [+ $column 0.5] $px]]
        set y [* $row $py]
        set left   [expr {[has_tile $plan [- $column 1] $row] ? [/ $px 2.0] : $m5_edge_x}]
        set right  [expr {[has_tile $plan [+ $column 1] $row] ? [/ $px 2.0] : $m5_edge_x}]
        set below  [expr {[has_tile $plan $column [- $row 1]] ? [/ $py 2.0] : $m5_edge_y}]
        set above  [expr {[has_tile $plan $column [+ $row 1]] ? [/ $py 2.0] : $m5_edge_y}]
        rect m5 [- $x $left] [- $y $below] [+ $x $right] [+ $y $above]

        # top plate, with bridges to the right and upwards
        set right [expr {[has_tile $plan [+ $column 1] $row] ? [- $px $tm_edge_x] : $tm_edge_x}]
        if {[has_tile $plan $column [+ $row 1]]} {
            set above [- $py $tm_edge_y]
        } elseif {$row == $rows - 1} {
            set above [+ [/ $cap_l 2.0] [rule MIM.c]]
        } else {
            set above $tm_edge_y
        }
        rect m6 [- $x $tm_edge_x] [- $y $tm_edge_y] [+ $x $right] [+ $y $tm_edge_y]
        rect m6 [- $x $tm_edge_x] [- $y $tm_edge_y] [+ $x $tm_edge_x] [+ $y $above]
        if {[has_tile $plan [+ $column 1] $row] && ([has_tile $plan [+ $column 1] [+ $row 1]]
                                                   || $row == $rows - 1)} {
            rect m6 [- $x $tm_edge_x] [- $y $tm_edge_y] [+ $x $right] [+ $y $above]
        }
    }

    # gate columns
    set end [+ [/ $via 2.0] [rule Mn.c1]]
    for {set column 0} {$column < [min $columns $tiles]} {incr column} {
        set x [+ $x0 [* [+ $column 0.5] $px]]
        set last [expr {($tiles - 1 - $column) / $columns}]
        if {$role eq "gate_tap2"} {
            set high [+ $top_y [bus_via_y $plan]]
        } else {
            set high [+ [* $last $py] $gate_y $end]
        }
        rect m3 [- $x [/ $line 2.0]] [- 0 $gate_y $end] [+ $x [/ $line 2.0]] $high
        for {set row 0} {$row <= $last} {incr row} {
            set y [* $row $py]
            square via2 $x [- $y $gate_y] $via
            square via2 $x [+ $y $gate_y] $via
        }
    }

    # bottom plates to their net
    if {$role eq "gate_tap2"} {
        for {set column 0} {$column <= $columns} {incr column} {
            set x [+ $x0 [* $column $px]]
            for {set row 0} {$row < $rows} {incr row} {
                if {[has_tile $plan [- $column 1] $row] || [has_tile $plan $column $row]} {
                    tie_stack $x [* $row $py]
                }
            }
        }
    } else {
        for {set index 0} {$index < $tiles} {incr index} {
            lassign [tile_at $plan $index] column row
            set x [+ $x0 [* [+ $column 0.5] $px]]
            if {$row > 0} {
                stack $x [- [* $row $py] [/ $py 2.0]] 3 5
            } else {
                stack $x [- [/ $cap_l -2.0] [/ [rule MIM.c] 2.0]] 3 5
            }
        }
    }
}

# ----------------------------------------------------------------
# Well tie up to the bottom plates
# ----------------------------------------------------------------

proc wien_ref::tie_stack {x y} {
    variable via
    variable line
    rect m2 [- $x [/ $line 2.0]] [- $y $line] [+ $x [/ $line 2.0]] [+ $y $line]
    square via1 $x $y $via
    square via2 $x $y $via
    stack $x $y 3 5
}

# ----------------------------------------------------------------
# Height of the bus vias
# ----------------------------------------------------------------

proc wien_ref::bus_via_y {plan} {
    set island [+ [/ [dict get $plan cap_l] 2.0] [rule MIM.c] [rule Mn.f]]
    return [+ $island [/ [tv1_size] 2.0]]
}

# ----------------------------------------------------------------
# Top plate bus
# ----------------------------------------------------------------

proc wien_ref::top_bus {plan x_high x_low} {
    variable via
    variable pad
    dict with plan {}
    set top_y [* [- $rows 1] $py]
    set via_y [+ $top_y [bus_via_y $plan]]
    set half  [/ [tv1_size] 2.0]

    # points that reach the bus
    set points {}
    for {set column 0} {$column <= $columns} {incr column} {
        lappend points [+ $x_high [* $column $px]]
    }
    for {set column 0} {$column < [min $columns $tiles]} {incr column} {
        lappend points [+ $x_low [* [+ $column 0.5] $px]]
    }
    set first [lindex $points 0]
    set last  [lindex $points end]
    set wide  [+ [/ [rule TV1.a] 2.0] [rule TV1.d]]

    # bus strips
    set m2_low [+ $top_y $strip_y [rule Mn.e] 0.01]
    rect m2 [- $first $half] $m2_low [+ $last $half] [+ $via_y $half]
    rect m5 [- $first $half] [- $via_y $half] [+ $last $half] [+ $via_y $half]
    set tm_low [+ $top_y [/ $cap_l 2.0] [rule MIM.c]]
    set tm_high [+ $via_y $half [- [rule TV1.d] [rule TV1.c]]]
    set tm_high [max $tm_high [+ $tm_low [rule TM1.a]]]
    rect m6 [- $first $wide] $tm_low [+ $last $wide] $tm_high

    # TAP2 ties up to the bus
    set tie_y [+ $m2_low [/ $pad 2.0]]
    set half_m1 [+ [/ [rule Cnt.a] 2.0] [rule M1.c1]]
    for {set column 0} {$column <= $columns} {incr column} {
        set x [+ $x_high [* $column $px]]
        rect m1 [- $x $half_m1] [- [+ $top_y $tap_y] $pad] [+ $x $half_m1] [+ $tie_y [/ $pad 2.0]]
        square via1 $x $tie_y $via
    }

    # stacks to the top plates
    foreach x $points {
        stack $x $via_y 2 6
    }
    return $tm_high
}

# ----------------------------------------------------------------
# Divider device cells
# ----------------------------------------------------------------

proc wien_ref::divider_cells {sizes} {

    # Move the diffusion contacts out by 90 nm: at the narrowest width the
    # generator leaves their metal closer than M1.b to the gate contact.
    set contact [+ [dict get $sg13g2::ruleset gate_to_diffcont] 0.09]

    set cells {}
    set k 0
    foreach mult [dict get $sizes ref.mult] {
        incr k
        set w [snap [* [dict get $sizes ref.unit_w] $mult]]
        set bbox [device wien_ref_nmos$k sg13_lv_nmos \
            [dict create w $w l [dict get $sizes ref.l] nf 1 m 1 topc 0 botc 1 gate_to_diffcont $contact]]
        lappend cells [list wien_ref_nmos$k $w $bbox]
    }
    return $cells
}

# ----------------------------------------------------------------
# Divider row of diode-connected nMOS
# ----------------------------------------------------------------

proc wien_ref::divider {cells x_left top_y} {
    variable via
    variable pad
    variable line
    variable strip

    # centre line below the tie
    set high 0
    foreach cell $cells {
        set high [max $high [lindex $cell 2 3]]
    }
    set y [- $top_y $high]

    # devices from VDD to VSS
    set end_in [+ [/ [rule Cnt.a] 2.0] [rule Cnt.c]]
    set x $x_left
    set ends {}
    foreach cell [lreverse $cells] {
        lassign $cell name w bbox
        lassign $bbox bx0 by0 bx1 by1
        set cx [- $x $bx0]
        place $name $cx $y
        set drain  [+ $cx $bx0 $end_in]
        set source [- [+ $cx $bx1] $end_in]
        set gate_y [+ $y $by0 $end_in]

        # gate to drain
        rect m2 [- $drain [/ $via 2.0]] [- $gate_y [/ $strip 2.0]] [+ $drain $pad $via] [+ $y [/ $via 2.0]]

        # end pads of minimum area
        foreach end [list $drain $source] {
            rect m1 [- $end $end_in] [- $y [/ $via 2.0]] [+ $end $end_in] [+ $y $pad]
            rect m2 [- $end [/ $via 2.0]] [- $y [/ $via 2.0]] [+ $end [/ $via 2.0]] [+ $y $pad $line]
        }
        lappend ends [list $drain $source]
        set x [+ $cx $bx1 [rule Act.b]]
    }

    # junctions between neighbours
    set joints {}
    foreach left [lrange $ends 0 end-1] right [lrange $ends 1 end] {
        set a [lindex $left 1]
        set b [lindex $right 0]
        rect m2 [- $a [/ $via 2.0]] [- $y [/ $via 2.0]] [+ $b [/ $via 2.0]] [+ $y [/ $via 2.0]]
        lappend joints [/ [+ $a $b] 2.0]
    }
    return [dict create y $y right [- $x [rule Act.b]] \
        vdd [lindex $ends 0 0] vss [lindex $ends end 1] joints $joints]
}

# ----------------------------------------------------------------
# Whole cell
# ----------------------------------------------------------------

proc wien_ref::build {sizes} {
    variable line
    variable via
    variable pad
    set plan [plan $sizes]
    dict with plan {}

    # device cells
    device wien_ref_mos sg13_hv_pmos [dict create w $mos_w l $mos_l nf 1 m 1 guard 0]
    device wien_ref_mim cap_cmim [dict create w $cap_w l $cap_l nx 1 ny 1]
    set cells [divider_cells $sizes]

    load wien_ref -silent
    box values 0 0 0 0

    # TAP2 well, then VSS well
    set x_high $ring
    set x_low  [+ $x_high [* $columns $px] $gap]
    group $plan $x_high gate_vdd
    group $plan $x_low gate_tap2
    set cell_top [top_bus $plan $x_high $x_low]
    set cell_right [+ $x_low [* $columns $px] $ring]

    # divider row
    set tie_high [- 0 $tap_y [rule NW.e1] [rule NW.f]]
    set tie_low  [- $tie_high $tap_w]
    set row [divider $cells 0 [- $tie_low [rule pSD.j] 0.2]]
    set y_n [dict get $row y]
    lassign [dict get $row joints] tap3 tap2 tap1

    # substrate tie between the wells and the row
    set edge [rule pSD.c1]
    tap psd psc $edge $tie_low [- [max $cell_right [dict get $row right]] $edge] $tie_high
    set half_m1 [+ [/ [rule Cnt.a] 2.0] [rule M1.c1]]
    for {set column 0} {$column <= $columns} {incr column} {
        set x [+ $x_low [* $column $px]]
        rect m1 [- $x $half_m1] [+ $tie_low [rule Cnt.c]] [+ $x $half_m1] [- $pad $tap_y]
    }

    # VSS of the lowest device
    set vss [dict get $row vss]
    rect m1 [- $vss [/ $line 2.0]] $y_n [+ $vss [/ $line 2.0]] [+ $tie_low [rule Cnt.c]]

    # VDD from a gate column
    set x_vdd [+ $x_high [/ $px 2.0]]
    set x_end [dict get $row vdd]
    wire m3 $x_vdd $y_n $x_vdd [- $gate_y] $line
    wire m3 $x_end $y_n $x_vdd $y_n $line
    square via2 $x_end $y_n $via

    # TAP2 from a gate column
    set x_tap2 [+ $x_low [/ $px 2.0]]
    wire m3 $x_tap2 $y_n $x_tap2 [- $gate_y] $line
    wire m3 $tap2 $y_n $x_tap2 $y_n $line
    square via2 $tap2 $y_n $via

    # ports
    pin VDD  m5 [+ $x_high $px] [- [/ $cap_l -2.0] 0.3] 1
    pin VSS  m1 $x_low [/ [- $tie_high $tap_y] 2.0] 2
    pin TAP1 m2 $tap1 $y_n 3
    pin TAP2 m6 [/ $cell_right 2.0] [- $cell_top 0.5] 4
    pin TAP3 m2 $tap3 $y_n 5
}

# ============================================================================
# Main
# ============================================================================

drc off
if {[catch {
    source lib/size.tcl
    wien_ref::build [size::read build/size/wien_osc.tcl]
    draw::write wien_ref
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
