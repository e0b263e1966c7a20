# ----------------------------------------------------------------------------
# placement.test   checks of the Wien array placement report
# ----------------------------------------------------------------------------

set placement_runs build/test_runs/placement
file delete -force $placement_runs

set placement_groups {
    Cs.fixed Cs.F0 Cs.F1 Cs.F2 Cs.F3 Cs.C0 Cs.C1 Cs.C2
    Cp.fixed Cp.F0 Cp.F1 Cp.F2 Cp.F3 Cp.C0 Cp.C1 Cp.C2
}

set placement_legend {
    -  dummy
    A  Cs.fixed  B  Cs.F0  C  Cs.F1  D  Cs.F2  E  Cs.F3  F  Cs.C0  G  Cs.C1  H  Cs.C2
    a  Cp.fixed  b  Cp.F0  c  Cp.F1  d  Cp.F2  e  Cp.F3  f  Cp.C0  g  Cp.C1  h  Cp.C2
}

# Each row of the interior is the reverse of its mirror row and the middle
# row is a palindrome, which places every group symmetrically about row 4,
# col 4.
# Cs.F0 is one unit at the centre, with a dummy on each of its four sides.
set placement_symmetric {
    {- - - - - - - - -}
    {- A C D E F G H -}
    {- a b c d e f g -}
    {- h A E - e a H -}
    {- D d - B - d D -}
    {- H a e - E A h -}
    {- g f e d c b a -}
    {- H G F E D C A -}
    {- - - - - - - - -}
}

# Path of a committed placement file.
proc placement_case {name} {
    return [file join tests cases placement $name]
}

# Writes a placement file under the run root and returns its path.
proc placement_text {name text} {
    set path [file join $::placement_runs $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Entries of a grid of legend keys, the first list being row 0.
proc placement_grid {grid} {
    set entries {}
    set row 0
    foreach tokens $grid {
        set col 0
        foreach token $tokens {
            lappend entries [list [dict get $::placement_legend $token] $row $col]
            incr col
        }
        incr row
    }
    return $entries
}

# Entries with every unit of one group moved by a step onto a dummy, which
# takes the old place of the unit and keeps the extent of the array.
proc placement_move {entries name rows cols} {
    set held [dict create]
    foreach entry $entries {
        lassign $entry group row col
        dict set held [list $row $col] $group
    }
    set moved $held
    dict for {position group} $held {
        if {$group ne $name} {
            continue
        }
        lassign $position row col
        set target [list [expr {$row + $rows}] [expr {$col + $cols}]]
        if {![dict exists $held $target] || [dict get $held $target] ne "dummy"} {
            error "placement_move: the unit of $name at $position would not land on a dummy"
        }
        dict set moved $target $name
        dict set moved $position dummy
    }
    return [lmap entry $entries {
        lassign $entry - row col
        list [dict get $moved [list $row $col]] $row $col
    }]
}

# Names whose offset is not exactly 0, less those given.
proc placement_off_centre {offsets {except {}}} {
    set names {}
    dict for {name offset} $offsets {
        if {$name ni $except && ([dict get $offset dx] != 0 || [dict get $offset dy] != 0
                || [dict get $offset distance] != 0)} {
            lappend names $name
        }
    }
    return $names
}

# Offset of the moved Cs.F0, whether every other group stays centred, and
# whether the Cs arm moves by 1/23 of the step (23 units in Cs).
proc placement_moved {rows cols} {
    set entries [placement_move [placement_grid $::placement_symmetric] Cs.F0 $rows $cols]
    set offsets [placement::offsets $entries $::placement_groups]
    set unit    [dict get $offsets Cs.F0]
    set arm     [dict get $offsets Cs]
    list [dict get $unit dx] [dict get $unit dy] [dict get $unit distance] \
        [placement_off_centre $offsets {Cs.F0 Cs}] [dict get $arm count] \
        [expr {[dict get $arm dx] == $cols / 23.0 && [dict get $arm dy] == $rows / 23.0}]
}

# ============================================================================
# Placement file
# ============================================================================

test placement-1 {write and read back give the same entries} -body {
    set entries [placement_grid $placement_symmetric]
    set path    [placement::write $placement_runs/round/symmetric.tsv $entries]
    expr {[placement::read $path] eq $entries ? [llength $entries] : "differs"}
} -result 81

test placement-2 {a written file opens with the writer and the header} -body {
    set entries {{Cs.fixed 1 1} {dummy 0 0}}
    placement::write $placement_runs/writer/default.tsv $entries
    placement::write $placement_runs/writer/given.tsv $entries layout/wien_net.tcl
    lmap name {default given} {
        set channel [open $placement_runs/writer/$name.tsv r]
        set lines [lrange [split [read $channel] "\n"] 0 1]
        close $channel
        lmap line $lines {string map {\t <TAB>} $line}
    }
} -result {{{# placement of the Wien capacitor array, written by alosize} group<TAB>row<TAB>col} {{# placement of the Wien capacitor array, written by layout/wien_net.tcl} group<TAB>row<TAB>col}}

test placement-3 {comments and blank lines are skipped and leading zeros are dropped} -body {
    placement::read [placement_text zeros.tsv \
        "# units\n\ngroup\trow\tcol\n# fixed\nCs.fixed\t08\t010\n\ndummy\t0\t00\n"]
} -result {{Cs.fixed 8 10} {dummy 0 0}}

test placement-4 {a missing placement file fails} -body {
    placement::read [placement_case no_such.tsv]
} -returnCodes error -result {placement: placement file tests/cases/placement/no_such.tsv is missing or unreadable}

test placement-5 {a file whose first line is a unit fails for its missing header} -body {
    placement::read [placement_case no_header.tsv]
} -returnCodes error -result {placement: placement file tests/cases/placement/no_header.tsv line 2: 'Cs.fixed<TAB>1<TAB>1' is not the header group<TAB>row<TAB>col}

test placement-6 {a wrong header fails} -body {
    placement::read [placement_case wrong_header.tsv]
} -returnCodes error -result {placement: placement file tests/cases/placement/wrong_header.tsv line 2: 'group<TAB>row<TAB>column' is not the header group<TAB>row<TAB>col}

test placement-7 {a file of comments only fails} -body {
    placement::read [placement_text comments.tsv "# no header\n\n# no unit\n"]
} -returnCodes error -match glob -result {placement: placement file */comments.tsv has no header line group<TAB>row<TAB>col}

test placement-8 {a file with no unit fails} -body {
    placement::read [placement_case header_only.tsv]
} -returnCodes error -result {placement: placement file tests/cases/placement/header_only.tsv holds no unit after its header on line 2}

test placement-9 {a non-numeric row fails} -body {
    placement::read [placement_case non_numeric_row.tsv]
} -returnCodes error -result {placement: placement file tests/cases/placement/non_numeric_row.tsv line 4: row '1O' is not a whole number 0 or more}

test placement-10 {a line of two fields fails} -body {
    placement::read [placement_case two_fields.tsv]
} -returnCodes error -result {placement: placement file tests/cases/placement/two_fields.tsv line 4 has 2 fields, not 3}

test placement-11 {a bad group name fails} -body {
    placement::read [placement_case bad_group.tsv]
} -returnCodes error -result {placement: placement file tests/cases/placement/bad_group.tsv line 4: group 'Cp.G0' is not dummy or ARM.NAME (ARM Cs or Cp, NAME fixed, F or C and a bit number)}

test placement-12 {group names without a bit number, with a leading zero or of an arm alone fail} -body {
    lmap name {Cs.F Cs.F01 Cs cs.fixed} {
        catch {placement::read [placement_text name.tsv "group\trow\tcol\n$name\t1\t1\n"]} message
        regexp "line 2: group '[string map {. \\.} $name]' is not dummy or ARM.NAME" $message
    }
} -result {1 1 1 1}

test placement-13 {a fractional col and a negative row fail} -body {
    lmap line {"Cs.fixed\t1\t2.5" "Cs.fixed\t-1\t2"} {
        catch {placement::read [placement_text number.tsv "group\trow\tcol\n$line\n"]} message
        regsub {^.*line 2: } $message {}
    }
} -result {{col '2.5' is not a whole number 0 or more} {row '-1' is not a whole number 0 or more}}

test placement-14 {a position held by units of two groups fails} -body {
    placement::read [placement_case twice.tsv]
} -returnCodes error -result {placement: placement file tests/cases/placement/twice.tsv line 5 repeats row 1, col 1 of line 3}

test placement-15 {writing a position twice or no unit fails} -body {
    list [catch {placement::write $placement_runs/twice.tsv {{Cs.F0 1 1} {Cp.F0 01 1}}} message] $message \
        [catch {placement::write $placement_runs/none.tsv {}} message] $message \
        [file exists $placement_runs/twice.tsv]
} -match glob -result {1 {placement: entry 2 repeats row 1, col 1 of entry 1} 1 {placement: no unit to write to */none.tsv} 0}

# ============================================================================
# Offsets
# ============================================================================

test placement-16 {a symmetric array gives zero offsets for every group and both arms} -body {
    set offsets [placement::offsets [placement_grid $placement_symmetric] $placement_groups]
    list [dict keys $offsets] [placement_off_centre $offsets] \
        [dict get $offsets Cs count] [dict get $offsets Cp count]
} -result [list [list {*}$placement_groups Cs Cp] {} 23 22]

test placement-17 {one group moved by one pitch in +col is offset by that pitch} -body {
    placement_moved 0 1
} -result {1.0 0.0 1.0 {} 23 1}

test placement-18 {one group moved by one pitch in -col is offset by that pitch} -body {
    placement_moved 0 -1
} -result {-1.0 0.0 1.0 {} 23 1}

test placement-19 {one group moved by one pitch in +row is offset by that pitch} -body {
    placement_moved 1 0
} -result {0.0 1.0 1.0 {} 23 1}

test placement-20 {one group moved by one pitch in -row is offset by that pitch} -body {
    placement_moved -1 0
} -result {0.0 -1.0 1.0 {} 23 1}

test placement-21 {an empty group fails, naming it} -body {
    set entries [lmap entry [placement_grid $placement_symmetric] {
        expr {[lindex $entry 0] eq "Cs.F3" ? [lreplace $entry 0 0 dummy] : $entry}
    }]
    placement::offsets $entries $placement_groups
} -returnCodes error -result {placement: group Cs.F3 has no unit}

test placement-22 {a placed group that is not among the groups fails} -body {
    placement::offsets [placement_grid $placement_symmetric] [lsearch -all -inline -not $placement_groups Cp.C1]
} -returnCodes error -result {placement: group Cp.C1 is placed but is not among the groups}

test placement-23 {an arm with no unit fails} -body {
    placement::offsets {{Cp.fixed 1 1} {Cp.fixed 2 2} {dummy 0 0} {dummy 3 3}} {Cp.fixed}
} -returnCodes error -result {placement: arm Cs has no unit}

test placement-24 {a unit counted twice in the entries fails} -body {
    placement::offsets [linsert [placement_grid $placement_symmetric] end {Cp.F2 4 4}] $placement_groups
} -returnCodes error -result {placement: entry 82 repeats row 4, col 4 of entry 41}

test placement-25 {a group listed twice or not of the form ARM.NAME fails} -body {
    set entries [placement_grid $placement_symmetric]
    list [catch {placement::offsets $entries [linsert $placement_groups end Cs.F0]} message] $message \
        [catch {placement::offsets $entries [linsert $placement_groups end Cs]} message] $message
} -result {1 {placement: group Cs.F0 is listed twice among the groups} 1 {placement: 'Cs' among the groups is not ARM.NAME (ARM Cs or Cp, NAME fixed, F or C and a bit number)}}

# hand.tsv holds rows 0 to 5 and cols 0 to 6 with its ring, and its centre
# is at col 3, row 2.5. Its interior, row 1 at the top, is
#
#   row 1   Cs.fixed  Cs.fixed  Cs.fixed  Cs.fixed  Cp.fixed
#   row 2   Cp.fixed  Cs.F0     Cp.fixed  Cp.fixed  Cp.F0
#   row 3   Cp.fixed  Cp.fixed  Cp.F0     Cp.fixed  Cp.fixed
#   row 4   Cp.fixed  Cs.F0     Cp.fixed  Cp.fixed  Cp.F0
#
#   Cs.fixed  4 units, cols 1+2+3+4 = 10, rows 4 x 1 = 4
#             dx = 10/4 - 3 = -1/2, dy = 4/4 - 2.5 = -3/2, distance sqrt(10)/2
#   Cs.F0     2 units at (2, 2) and (4, 2), mean col 2, mean row 3
#             dx = -1, dy = 1/2, distance sqrt(5)/2
#   Cp.fixed  11 units, cols 5+8+12+8 = 33, rows 1+6+12+12 = 31
#             dx = 33/11 - 3 = 0, dy = 31/11 - 5/2 = 7/22, distance 7/22
#   Cp.F0     3 units at (2, 5), (3, 3) and (4, 5), cols 13, rows 9
#             dx = 13/3 - 3 = 4/3, dy = 3 - 2.5 = 1/2, distance sqrt(73)/6
#   Cs        6 units, cols 10+4 = 14, rows 4+6 = 10
#             dx = 14/6 - 3 = -2/3, dy = 10/6 - 5/2 = -5/6, distance sqrt(41)/6
#   Cp        14 units, cols 33+13 = 46, rows 31+9 = 40
#             dx = 46/14 - 3 = 2/7, dy = 40/14 - 5/2 = 5/14, distance sqrt(41)/14
test placement-26 {offsets of a small array match the hand calculation to 1e-9} -body {
    set expected [dict create \
        Cs.fixed [list 4  -0.5          -1.5         [expr {sqrt(10) / 2}]] \
        Cs.F0    [list 2  -1.0          0.5          [expr {sqrt(5) / 2}]] \
        Cp.fixed [list 11 0.0           [expr {7 / 22.0}] [expr {7 / 22.0}]] \
        Cp.F0    [list 3  [expr {4 / 3.0}] 0.5       [expr {sqrt(73) / 6}]] \
        Cs       [list 6  [expr {-2 / 3.0}] [expr {-5 / 6.0}] [expr {sqrt(41) / 6}]] \
        Cp       [list 14 [expr {2 / 7.0}] [expr {5 / 14.0}] [expr {sqrt(41) / 14}]]]
    set offsets [placement::offsets [placement::read [placement_case hand.tsv]] {Cs.fixed Cs.F0 Cp.fixed Cp.F0}]
    set wrong {}
    dict for {name values} $expected {
        lassign $values count dx dy distance
        set offset [dict get $offsets $name]
        if {[dict get $offset count] != $count || abs([dict get $offset dx] - $dx) > 1e-9
                || abs([dict get $offset dy] - $dy) > 1e-9 || abs([dict get $offset distance] - $distance) > 1e-9} {
            lappend wrong $name $offset
        }
    }
    list [dict keys $offsets] $wrong
} -result {{Cs.fixed Cs.F0 Cp.fixed Cp.F0 Cs Cp} {}}

# ============================================================================
# Report
# ============================================================================

test placement-27 {the report of the small array lists every group, both arms and the largest distance} -body {
    set path $placement_runs/report/hand.rst
    placement::report $path [placement::read [placement_case hand.tsv]] {Cs.fixed Cs.F0 Cp.fixed Cp.F0} \
        "Wien array placement" tests/cases/placement/hand.tsv
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text
} -result ".. --------------------------------------------------------------------------
.. hand.rst   centroid offsets of the Wien capacitor array
.. --------------------------------------------------------------------------

Wien array placement
====================

The table below gives the unit count of each group and the offset of its
centroid from the array centre in pitches, as placed in tests/cases/placement/hand.tsv.

========  =====  ======  ======  ========
group     units  dx      dy      distance
========  =====  ======  ======  ========
Cs.fixed  4      -0.500  -1.500  1.581
Cs.F0     2      -1.000  0.500   1.118
Cp.fixed  11     0.000   0.318   0.318
Cp.F0     3      1.333   0.500   1.424
Cs        6      -0.667  -0.833  1.067
Cp        14     0.286   0.357   0.457
========  =====  ======  ======  ========

The largest distance of any group is 1.581 pitches, at Cs.fixed.
"

test placement-28 {two groups of unequal distance give the same largest in both orders} -body {
    set entries [placement::read [placement_case hand.tsv]]
    lmap groups {{Cs.F0 Cp.F0 Cp.fixed Cs.fixed} {Cs.fixed Cp.fixed Cp.F0 Cs.F0}} {
        set path $placement_runs/order/[join $groups _].rst
        placement::report $path $entries $groups "Wien array placement" hand.tsv
        set channel [open $path r]
        set last [lindex [split [string trimright [read $channel]] "\n"] end]
        close $channel
        set last
    }
} -result {{The largest distance of any group is 1.581 pitches, at Cs.fixed.} {The largest distance of any group is 1.581 pitches, at Cs.fixed.}}

test placement-29 {the report returns its rows, and a rounded zero has no sign} -body {
    list [placement::report $placement_runs/report/rows.rst [placement::read [placement_case hand.tsv]] \
            {Cs.fixed Cs.F0 Cp.fixed Cp.F0} "Wien array placement" hand.tsv] \
        [placement::pitches -0.0004] [placement::pitches -0.0005001]
} -result {{{Cs.fixed 4 -0.500 -1.500 1.581} {Cs.F0 2 -1.000 0.500 1.118} {Cp.fixed 11 0.000 0.318 0.318} {Cp.F0 3 1.333 0.500 1.424} {Cs 6 -0.667 -0.833 1.067} {Cp 14 0.286 0.357 0.457}} 0.000 -0.001}
