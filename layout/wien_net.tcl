# ----------------------------------------------------------------------------
# wien_net.tcl   layout of the Wien network with its trim banks
# ----------------------------------------------------------------------------

source layout/draw.tcl
source layout/switch.tcl
source layout/net_unit.tcl
source layout/net_rhigh.tcl

namespace eval wien_net {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # drawn sizes
    variable via      0.20
    variable line     0.30
    variable track    0.60
    variable end      0.25
    variable margin   1.00
    variable spacing  0.80
    variable clear    1.00
    variable stagger  1.00
    variable rpitch   0.80
    variable rail     0.50
    variable tail     1.50

    # inner grid side and the arm of each row, repeated upwards
    variable side     16
    variable pattern  {Cs Cp Cp Cs}
}

# ============================================================================
# Measuring
# ============================================================================

# ----------------------------------------------------------------
# Bounding box of one layer in a cell
# ----------------------------------------------------------------

# The area, when given, is {x0 y0 x1 y1} in microns.
proc wien_net::extent {cell layer {area {}}} {
    load $cell -silent
    select top cell
    if {$area ne ""} {
        box values {*}[lmap value $area {format %.3fum $value}]
    }
    select area $layer
    set empty [expr {[lindex [what -list] 0] eq ""}]
    set bbox [lmap value [select bbox] {expr {$value}}]
    select clear
    if {$empty} {
        error "wien_net: cell $cell holds no $layer"
    }
    return $bbox
}

# ----------------------------------------------------------------
# Half side of a layer centred in a cell
# ----------------------------------------------------------------

proc wien_net::half {cell layer} {
    return [lindex [extent $cell $layer] 2]
}

# ----------------------------------------------------------------
# Middle of a span
# ----------------------------------------------------------------

proc wien_net::mid {span} {
    lassign $span low high
    return [expr {($low + $high) / 2.0}]
}

# ============================================================================
# Plan of the capacitor array
# ============================================================================

# ----------------------------------------------------------------
# Bit names of the trim banks
# ----------------------------------------------------------------

proc wien_net::tags {sizes} {
    set tags {}
    for {set i 0} {$i < [dict get $sizes wien.fine_bits]} {incr i} {
        lappend tags F$i
    }
    for {set i 0} {$i < [dict get $sizes wien.coarse_bits]} {incr i} {
        lappend tags C$i
    }
    return $tags
}

# ----------------------------------------------------------------
# Arm of an inner row
# ----------------------------------------------------------------

proc wien_net::arm {row} {
    variable pattern
    return [lindex $pattern [expr {$row % [llength $pattern]}]]
}

# ----------------------------------------------------------------
# Group names in report order
# ----------------------------------------------------------------

proc wien_net::groups {sizes} {
    set groups {}
    foreach arm {Cs Cp} {
        foreach name [list fixed {*}[tags $sizes]] {
            lappend groups $arm.$name
        }
    }
    return $groups
}

# ----------------------------------------------------------------
# Units of each group and grid position
# ----------------------------------------------------------------

# Returns {group row col} for every unit, dummies included, on a grid whose
# rows and columns 0 and side + 1 are the dummy ring. Each group of an arm
# takes cells in pairs that are point-symmetric about the centre. The two
# groups of odd count share the pair nearest the centre, the smaller one
# on its lower cell; the other pairs are dealt along a serpentine scan of
# the arm's lower rows so that each group spreads evenly over the array.
proc wien_net::plan {sizes} {
    variable side
    set structure [wien::sized $sizes]
    set counts [dict create fixed [dict get $structure fixed]]
    foreach tag [tags $sizes] units [wien::bit_units $structure] {
        dict set counts $tag $units
    }
    set centre [/ [- $side 1] 2.0]
    set last   [+ $side 1]

    set plan {}
    foreach arm {Cs Cp} {

        # lower cells of the arm, serpentine
        set cells {}
        set turn 0
        for {set row 0} {$row < $side / 2} {incr row} {
            if {[arm $row] ne $arm} {
                continue
            }
            set columns {}
            for {set col 0} {$col < $side} {incr col} {
                lappend columns $col
            }
            if {$turn} {
                set columns [lreverse $columns]
            }
            set turn [expr {!$turn}]
            foreach col $columns {
                lappend cells [list $row $col]
            }
        }
        set total 0
        dict for {name units} $counts {
            incr total $units
        }
        if {$total != 2 * [llength $cells]} {
            error "wien_net: $arm has $total units for [* 2 [llength $cells]] cells"
        }

        # odd groups on the pairs nearest the centre
        set odd {}
        dict for {name units} $counts {
            if {$units % 2} {
                lappend odd [list $name $units]
            }
        }
        set odd [lsort -integer -index 1 $odd]
        set nearest [lsort -real -index 0 [lmap cell $cells {
            lassign $cell row col
            list [hypot [- $row $centre] [- $col $centre]] $row $col
        }]]
        set split {}
        foreach {low high} $odd {
            lassign [lindex $nearest [llength $split]] - row col
            lappend split [list $row $col [lindex $low 0] [lindex $high 0]]
        }
        set taken [lmap entry $split {lrange $entry 0 1}]

        # pairs dealt to the largest deficit
        set pairs [dict create]
        dict for {name units} $counts {
            dict set pairs $name [expr {$units / 2}]
        }
        set rest [lmap cell $cells {
            if {$cell in $taken} continue
            set cell
        }]
        set dealt [dict map {name units} $pairs {expr 0}]
        set step 0
        foreach cell $rest {
            incr step
            set best ""
            dict for {name units} $pairs {
                set deficit [expr {double($units) * $step / [llength $rest] - [dict get $dealt $name]}]
                if {$units > [dict get $dealt $name] && ($best eq "" || $deficit > $most)} {
                    set best $name
                    set most $deficit
                }
            }
            dict incr dealt $best
            lassign $cell row col
            lappend split [list $row $col $best $best]
        }

        foreach entry $split {
            lassign $entry row col lower upper
            lappend plan [list $arm.$lower [+ $row 1] [+ $col 1]] \
                         [list $arm.$upper [- $side $row] [- $side $col]]
        }
    }

    # dummy ring
    for {set col 0} {$col <= $last} {incr col} {
        lappend plan [list dummy 0 $col] [list dummy $last $col]
    }
    for {set row 1} {$row < $last} {incr row} {
        lappend plan [list dummy $row 0] [list dummy $row $last]
    }
    return [lsort -integer -index 1 [lsort -integer -index 2 $plan]]
}

# ============================================================================
# Wiring
# ============================================================================

# ----------------------------------------------------------------
# Metal1 column down to a Metal3 trunk
# ----------------------------------------------------------------

# Via1 on the column, Metal2 across to the trunk, Via2 on the trunk.
proc wien_net::drop {x y x_trunk} {
    variable via
    variable line
    draw::square via1 $x $y $via
    draw::wire m2 $x $y $x_trunk $y $line
    draw::square via2 $x_trunk $y $via
}

# ----------------------------------------------------------------
# Metal2 joint between two resistor heads
# ----------------------------------------------------------------

proc wien_net::joint {x y0 y1} {
    variable via
    variable line
    draw::square via1 $x $y0 $via
    draw::square via1 $x $y1 $via
    draw::wire m2 $x $y0 $x $y1 $line
}

# ----------------------------------------------------------------
# Resistor head up to a Metal3 line
# ----------------------------------------------------------------

proc wien_net::rise {x y0 y1} {
    variable via
    variable line
    draw::square via1 $x $y0 $via
    draw::wire m2 $x $y0 $x $y1 $line
    draw::square via2 $x $y1 $via
}

# ============================================================================
# Whole cell
# ============================================================================

# From the bottom: Rs and Rp in their guard ring, then the capacitor array
# with the Cs switches on its left and the Cp switches on its right. Every
# Cs row sends its nets on Metal4 to the left trunks and every Cp row to
# the right ones; a row's top plate leaves through TopVia1 in the gap
# column between the inner grid and the dummy ring.
proc wien_net::build {sizes} {
    variable via
    variable line
    variable track
    variable end
    variable margin
    variable spacing
    variable clear
    variable stagger
    variable rpitch
    variable rail
    variable tail
    variable side
    set last  [+ $side 1]
    set tap_w [draw::tap_width]
    set inset [- [draw::rule Cnt.c] [draw::rule M1.c1]]

    # leaf cells
    set unit  [net_unit::draw $sizes]
    set rhigh [net_rhigh::draw $sizes]
    set tags  [tags $sizes]
    set switch_l [dict get $sizes wien.switch_l]
    foreach tag $tags w [dict get $sizes wien.switch_w] {
        switch::build wien_net_cs_$tag $w $switch_l [dict get $sizes bias.su_inv_w] $switch_l
        switch::pass  wien_net_cp_$tag $w $switch_l
    }
    set plate [dict get $unit plate]
    set top   [dict get $unit top]

    # array pitch and the gap column of the top plate exits
    set pitch  [draw::ceil_to [+ [* 2 $plate] [draw::rule Mn.e]] 0.05]
    set tv1    [+ [draw::rule TV1.a] [* 2 [draw::rule TV1.c]]]
    set tm_pad [+ [/ [draw::rule TV1.a] 2.0] [draw::rule TV1.d]]
    set tm_low [/ [draw::rule TM1.a] 2.0]
    set exit   [+ $plate [draw::rule Mn.e] [/ $tv1 2.0]]
    set reach  [+ $exit $tm_pad [draw::rule TM1.b] $top]
    set gap    [draw::ceil_to [- [+ $reach 0.01] $pitch] 0.05]

    # track slots of a row, the top plate in the middle
    set names [list fixed {*}$tags]
    set middle [expr {[llength $names] / 2}]
    set slots [linsert $names $middle top]

    # trunk order from the array outwards: Cs on INP, bits, WS and Cp on
    # INP, bits, VCM, so that INP leaves inwards and WS and VCM outwards
    set order [dict create Cs [list fixed {*}$tags top] Cp [list top {*}$tags fixed]]

    # ----------------------------------------------------------------
    # Resistor rows
    # ----------------------------------------------------------------

    foreach key {count half head} {
        set $key [dict get $rhigh $key]
    }
    set breadth [dict get $rhigh side]
    set rows   [+ [* 2 $count] 2]
    set rx     [+ $tap_w $clear $head $stagger [/ $line 2.0]]
    set x_ls   [- $rx $head]
    set x_rs   [+ $rx $head]
    set x_lp   [- $x_ls $stagger]
    set x_rp   [+ $x_rs $stagger]
    set x_tie  [+ $x_rp $stagger]
    set ring_x1 [+ [max [+ $rx $half] [+ $x_tie [/ $line 2.0]]] $clear]
    set row_low [+ $tap_w $clear $breadth]
    set ry {}
    for {set k 0} {$k < $rows} {incr k} {
        lappend ry [+ $row_low [* [- $rows 1 $k] $rpitch]]
    }
    set ring_y1 [+ [lindex $ry 0] $breadth $clear]
    set ring_top [+ $ring_y1 $tap_w]
    set width [+ $ring_x1 $tap_w]

    # rows from the top: dummy, then Rs and Rp of each segment from the last
    set rs_row [dict create]
    set rp_row [dict create]
    for {set s 1} {$s <= $count} {incr s} {
        dict set rs_row $s [lindex $ry [+ [* 2 [- $count $s]] 1]]
        dict set rp_row $s [lindex $ry [+ [* 2 [- $count $s]] 2]]
    }

    # ----------------------------------------------------------------
    # Floor plan above the resistors
    # ----------------------------------------------------------------

    # columns and rows of the array, relative to its dummy corner
    set col_x {}
    set row_y {}
    for {set j 0} {$j <= $last} {incr j} {
        lappend col_x [+ [* $j $pitch] [expr {$j >= 1 ? $gap : 0}] [expr {$j >= $last ? $gap : 0}]]
        lappend row_y [* $j $pitch]
    }

    # switch cell widths
    set cs_w 0
    set cp_w 0
    foreach tag $tags {
        set cs_w [max $cs_w [dict get $switch::geometry wien_net_cs_$tag width]]
        set cp_w [max $cp_w [dict get $switch::geometry wien_net_cp_$tag width]]
    }
    set fan [* [- [llength $slots] 1] $track]

    # left and right of the array, relative to it
    set trunk_left   [- [lindex $col_x 0] $plate $margin]
    set cells_left   [- $trunk_left $fan $margin $cs_w]
    set vss_left     [- $cells_left $rail]
    set vdd_left     [- $vss_left $rail $line]
    set trunk_right  [+ [lindex $col_x end] $plate $margin]
    set jog          [+ $trunk_right $fan $margin]
    set cells_right  [+ $jog $spacing]
    set vss_right    [+ $cells_right $cp_w $rail]
    set vdd_right    [+ $vss_right $rail $line]
    set upper        [+ [- $vdd_right $vdd_left] $line]
    if {$upper > $width} {
        error "wien_net: the array and switches span $upper um over resistors of $width um"
    }

    # array origin, centred over the resistors
    set x0 [- [/ $width 2.0] [/ [+ $vdd_left $vdd_right] 2.0]]
    set y0 [+ $ring_top $spacing $plate]
    foreach name {trunk_left cells_left vss_left vdd_left trunk_right jog cells_right vss_right vdd_right} {
        set $name [+ [set $name] $x0]
    }
    set col_x [lmap x $col_x {+ $x $x0}]
    set row_y [lmap y $row_y {+ $y $y0}]
    set x_first [lindex $col_x 1]
    set x_last  [lindex $col_x $side]
    set y_bottom [lindex $row_y 0]
    set y_top    [lindex $row_y end]

    # trunk positions by arm and group name
    set trunk_x [dict create]
    foreach arm {Cs Cp} direction {-1 1} start [list $trunk_left $trunk_right] {
        set k 0
        foreach name [dict get $order $arm] {
            dict set trunk_x $arm $name [+ $start [* $direction $k $track]]
            incr k
        }
    }

    # channel under the bottom dummy row, INP above the ends of WS and VCM
    set y_ends  [- $y_bottom $tail]
    set y_inp   [+ $y_ends [* 2 $track]]
    set y_stack [+ $y_bottom $tail]

    load wien_net -silent
    box values 0 0 0 0

    # ----------------------------------------------------------------
    # Capacitor units
    # ----------------------------------------------------------------

    set entries {}
    set reached [dict create]
    foreach unit [plan $sizes] {
        lassign $unit group row col
        set x [lindex $col_x $col]
        set y [lindex $row_y $row]
        draw::place wien_net_unit $x $y
        lappend entries $unit
        if {$group eq "dummy"} {
            continue
        }
        set name [lindex [split $group .] 1]
        set y_track [+ $y [* [- [lsearch $slots $name] $middle] $track]]
        draw::square via4 $x $y_track $via
        dict lappend reached "$row $name" $x
    }

    # ----------------------------------------------------------------
    # Rows: top plates, exits and bottom plate tracks
    # ----------------------------------------------------------------

    set spans [dict create]
    for {set row 1} {$row <= $side} {incr row} {
        set arm [arm [- $row 1]]
        set y [lindex $row_y $row]

        # top plate strip and its exit
        draw::rect m6 [- $x_first $top] [- $y $top] [+ $x_last $top] [+ $y $top]
        if {$arm eq "Cs"} {
            set island [- $x_first $exit]
            draw::rect m6 [- $island $tm_pad] [- $y $tm_low] $x_first [+ $y $tm_low]
        } else {
            set island [+ $x_last $exit]
            draw::rect m6 $x_last [- $y $tm_low] [+ $island $tm_pad] [+ $y $tm_low]
        }
        draw::square m5 $island $y $tv1
        draw::square via5 $island $y $tv1
        draw::square via4 $island $y $via

        # tracks to the trunks
        foreach name $slots {
            set x_trunk [dict get $trunk_x $arm $name]
            set y_track [+ $y [* [- [lsearch $slots $name] $middle] $track]]
            if {$name eq "top"} {
                set xs [list $island]
            } elseif {[dict exists $reached "$row $name"]} {
                set xs [dict get $reached "$row $name"]
            } else {
                continue
            }
            set far [expr {$arm eq "Cs" ? [max {*}$xs] : [min {*}$xs]}]
            draw::wire m4 $x_trunk $y_track $far $y_track $line
            draw::square via3 $x_trunk $y_track $via
            dict lappend spans "$arm $name" $y_track
        }
    }

    # ----------------------------------------------------------------
    # Dummy ring on VSS
    # ----------------------------------------------------------------

    set xl [lindex $col_x 0]
    set xr [lindex $col_x end]
    foreach size [list $plate $top] layer {m5 m6} {
        draw::rect $layer [- $xl $size] [- $y_bottom $size] [+ $xr $size] [+ $y_bottom $size]
        draw::rect $layer [- $xl $size] [- $y_top $size] [+ $xr $size] [+ $y_top $size]
        draw::rect $layer [- $xl $size] [- $y_bottom $size] [+ $xl $size] [+ $y_top $size]
        draw::rect $layer [- $xr $size] [- $y_bottom $size] [+ $xr $size] [+ $y_top $size]
    }

    # top plates to bottom plates between the MIMs of the top and bottom rows
    for {set j 1} {$j < $side} {incr j} {
        set x [/ [+ [lindex $col_x $j] [lindex $col_x [+ $j 1]]] 2.0]
        draw::square via5 $x $y_bottom $tv1
        draw::square via5 $x $y_top $tv1
    }

    # down to the left VSS rail
    draw::stack $xl $y_stack 1 5
    draw::wire m1 $vss_left $y_stack $xl $y_stack $line

    # ----------------------------------------------------------------
    # Switches
    # ----------------------------------------------------------------

    # bands from the top, EN lines of each pair in line
    set bands {}
    set total 0
    foreach tag $tags {
        set cs [dict get $switch::geometry wien_net_cs_$tag]
        set cp [dict get $switch::geometry wien_net_cp_$tag]
        set offset [- [mid [dict get $cs EN]] [mid [dict get $cp EN]]]
        set low    [min 0 $offset]
        set high   [max [dict get $cs height] [+ $offset [dict get $cp height]]]
        lappend bands [list $tag $offset $low $high]
        set total [+ $total [- $high $low]]
    }
    set total [+ $total [* [- [llength $tags] 1] $spacing]]
    set band_top [+ [/ [+ $y_bottom $y_top] 2.0] [/ $total 2.0]]
    if {$total > [lindex $row_y $side] - [lindex $row_y 1]} {
        error "wien_net: the switches need $total um beside an inner array of\
               [- [lindex $row_y $side] [lindex $row_y 1]] um"
    }

    # Metal1 of a tie, and the VDD via's distance from the cell side
    set tie  [- $tap_w [* 2 $inset]]
    set step [+ [draw::rule NW.e] $inset [/ $via 2.0] [draw::rule M1.c1]]

    set rails [dict create vss_left {} vdd_left {} vss_right {} vdd_right {}]
    foreach band $bands {
        lassign $band tag offset low high
        set cs [dict get $switch::geometry wien_net_cs_$tag]
        set cp [dict get $switch::geometry wien_net_cp_$tag]
        set ys [- $band_top $high]
        set yp [+ $ys $offset]
        set band_top [- [+ $ys $low] $spacing]
        set xs $cells_left
        set xp $cells_right
        draw::place wien_net_cs_$tag $xs $ys
        draw::place wien_net_cp_$tag $xp $yp

        # columns to their trunks
        foreach arm {Cs Cp} geometry [list $cs $cp] x [list $xs $xp] y [list $ys $yp] {
            lassign [dict get $geometry A] a_x a_low a_high
            lassign [dict get $geometry B] b_x b_low b_high
            set y_a [+ $y $a_high [- $end]]
            set y_b [+ $y $b_low $end]
            if {$y_a - $y_b < $line + [draw::rule Mn.b]} {
                error "wien_net: the columns of the $arm $tag switch are too short for two drops"
            }
            drop [+ $x $a_x] $y_a [dict get $trunk_x $arm fixed]
            drop [+ $x $b_x] $y_b [dict get $trunk_x $arm $tag]
            dict lappend spans "$arm fixed" $y_a
            dict lappend spans "$arm $tag" $y_b
        }

        # EN straight across, ENB with a jog before the Cp switch
        set x_from [+ $xs [lindex [dict get $cs B] 0]]
        set x_into [+ $xp [/ [dict get $cp width] 2.0]]
        set y_en   [+ $ys [mid [dict get $cs EN]]]
        set y_tb   [+ $ys [mid [dict get $cs ENB]]]
        set y_tbp  [+ $yp [mid [dict get $cp ENB]]]
        draw::wire m1 $x_from $y_en $x_into $y_en $line
        draw::wire m1 $x_from $y_tb $jog $y_tb $line
        draw::wire m1 $jog $y_tb $jog $y_tbp $line
        draw::wire m1 $jog $y_tbp $x_into $y_tbp $line
        dict set trim $tag [list [+ $xs [dict get $cs width] $margin] $y_en]

        # supply ties to the rails
        set vss_s [+ $ys [/ $tap_w 2.0]]
        set vss_p [+ $yp [/ $tap_w 2.0]]
        set vdd_s [+ $ys [mid [dict get $cs VDD]]]
        set vdd_p [+ $yp [mid [dict get $cp VDD]]]
        set xp_end [+ $xp [dict get $cp width]]
        draw::wire m1 $vss_left $vss_s [+ $xs $line] $vss_s $tie
        draw::wire m1 [- $xp_end $line] $vss_p $vss_right $vss_p $tie
        draw::square via1 [+ $xs $step] $vdd_s $via
        draw::wire m2 $vdd_left $vdd_s [+ $xs $step] $vdd_s $line
        draw::square via1 [- $xp_end $step] $vdd_p $via
        draw::wire m2 [- $xp_end $step] $vdd_p $vdd_right $vdd_p $line
        dict lappend rails vss_left  $vss_s
        dict lappend rails vss_right $vss_p
        dict lappend rails vdd_left  $vdd_s
        dict lappend rails vdd_right $vdd_p
    }

    # supply rails, VDD joined over the top dummy row
    foreach side_name {left right} {
        set x_vss [set vss_$side_name]
        set x_vdd [set vdd_$side_name]
        draw::wire m1 $x_vss [- $ring_top [/ $tap_w 2.0]] $x_vss [max {*}[dict get $rails vss_$side_name]] $line
        draw::wire m2 $x_vdd [min {*}[dict get $rails vdd_$side_name]] $x_vdd $y_top $line
    }
    draw::wire m2 $vdd_left $y_top $vdd_right $y_top $line

    # ----------------------------------------------------------------
    # Resistors and their ends
    # ----------------------------------------------------------------

    foreach y $ry {
        draw::place wien_net_rhigh $rx $y 90
    }

    # head pads of Rs, and stubs that carry Rp out past the Rs joints
    dict for {s y} $rs_row {
        draw::square m1 $x_ls $y $draw::pad
        draw::square m1 $x_rs $y $draw::pad
    }
    dict for {s y} $rp_row {
        draw::wire m1 $x_lp $y $x_ls $y $line
        draw::wire m1 $x_rs $y [expr {$s == 1 ? $x_tie : $x_rp}] $y $line
    }

    # series joints, Rs from OUT on the left, Rp from INP on the right
    for {set s 1} {$s < $count} {incr s} {
        set odd [expr {$s % 2}]
        joint [expr {$odd ? $x_rs : $x_ls}] [dict get $rs_row $s] [dict get $rs_row [+ $s 1]]
        joint [expr {$odd ? $x_lp : $x_rp}] [dict get $rp_row $s] [dict get $rp_row [+ $s 1]]
    }

    # guard ring, the dummies' heads tied to it
    draw::guard_ring $tap_w $tap_w $ring_x1 $ring_y1
    foreach x [list $x_ls $x_rs] {
        draw::wire m1 $x [lindex $ry 0] $x [+ $ring_y1 [/ $tap_w 2.0]] $line
        draw::wire m1 $x [lindex $ry end] $x [/ $tap_w 2.0] $line
    }

    # WS from the last Rs segment
    set y [dict get $rs_row $count]
    set x_trunk [dict get $trunk_x Cs top]
    rise $x_ls $y $y_ends
    draw::wire m3 $x_ls $y_ends $x_trunk $y_ends $line
    dict lappend spans "Cs top" $y_ends

    # VCM from the last Rp segment
    set y [dict get $rp_row $count]
    set x_trunk [dict get $trunk_x Cp fixed]
    rise $x_rp $y $y_ends
    draw::wire m3 $x_trunk $y_ends $x_rp $y_ends $line
    dict lappend spans "Cp fixed" $y_ends

    # INP from the first Rp segment to both INP trunks
    set y [dict get $rp_row 1]
    draw::square via1 $x_tie $y $via
    draw::wire m2 $x_tie $y $x_tie $y_inp $line
    set x_inp [dict get $trunk_x Cs fixed]
    draw::wire m2 $x_inp $y_inp $x_tie $y_inp $line
    draw::square via2 $x_inp $y_inp $via
    draw::square via2 [dict get $trunk_x Cp top] $y_inp $via
    dict lappend spans "Cs fixed" $y_inp
    dict lappend spans "Cp top" $y_inp

    # ----------------------------------------------------------------
    # Trunks
    # ----------------------------------------------------------------

    dict for {key heights} $spans {
        lassign $key arm name
        set x [dict get $trunk_x $arm $name]
        draw::wire m3 $x [min {*}$heights] $x [max {*}$heights] $line
    }

    # ----------------------------------------------------------------
    # Ports in the order of the schematic
    # ----------------------------------------------------------------

    set y_out [dict get $rs_row 1]
    set vdd_y [min {*}[dict get $rails vdd_left]]
    draw::pin VDD m2 $vdd_left $vdd_y 1
    draw::pin VSS m1 $vss_left [/ [+ $ring_top $y_stack] 2.0] 2
    draw::pin OUT m1 $x_ls $y_out 3
    draw::pin INP m3 [dict get $trunk_x Cs fixed] [+ $y_inp $tail] 4
    draw::pin VCM m3 [dict get $trunk_x Cp fixed] $y_ends 5
    set index 5
    set fine 0
    set coarse 0
    foreach tag $tags {
        if {[string index $tag 0] eq "F"} {
            set name "TRIM_FINE\[$fine\]"
            incr fine
        } else {
            set name "TRIM_COARSE\[$coarse\]"
            incr coarse
        }
        draw::pin $name m1 {*}[dict get $trim $tag] [incr index]
    }

    set height [+ $y_top $plate]
    puts [format "wien_net: %.3f um by %.3f um, %.0f um2" $width $height [* $width $height]]
    return $entries
}

# ============================================================================
# Main
# ============================================================================

drc off
if {[catch {
    foreach library {size netlist ngspice passive wien placement} {
        source lib/$library.tcl
    }
    set sizes [size::read build/size/wien_osc.tcl]
    set entries [wien_net::build $sizes]
    draw::write wien_net
    placement::write build/gds/wien_net.placement $entries layout/wien_net.tcl
    placement::report build/reports/wien_net_placement.rst $entries [wien_net::groups $sizes] \
        "Placement of the Wien capacitor array" layout/wien_net.tcl
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
