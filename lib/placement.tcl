# ----------------------------------------------------------------------------
# placement.tcl   unit placement of the Wien capacitor array
# ----------------------------------------------------------------------------

package provide alosize::placement 1.0

namespace eval placement {
    variable header {group row col}
    variable group  {^(Cs|Cp)\.(fixed|[FC](0|[1-9][0-9]*))$}
    variable arms   {Cs Cp}
}

# ============================================================================
# Entries
# ============================================================================

# A whole number 0 or more, returned without leading zeros so that expr
# never reads it as octal.
proc placement::whole {value what} {
    if {![regexp {^[0-9]+$} $value]} {
        error "placement: $what '$value' is not a whole number 0 or more"
    }
    set digits [string trimleft $value 0]
    return [expr {$digits eq "" ? 0 : $digits}]
}

# The entries checked and normalised, each labelled in messages by its
# noun and number (line 5 of a file, entry 3 of a list).
proc placement::check {entries context noun numbers} {
    variable header
    variable group
    set checked {}
    set held    [dict create]
    foreach fields $entries number $numbers {
        set where [string trim "$context $noun $number"]
        if {[llength $fields] != [llength $header]} {
            error "placement: $where has [llength $fields] fields, not [llength $header]"
        }
        lassign $fields name row col
        if {$name ne "dummy" && ![regexp $group $name]} {
            error "placement: $where: group '$name' is not dummy or ARM.NAME\
                   (ARM Cs or Cp, NAME fixed, F or C and a bit number)"
        }
        set row [whole $row "$where: row"]
        set col [whole $col "$where: col"]

        set position [list $row $col]
        if {[dict exists $held $position]} {
            error "placement: $where repeats row $row, col $col of $noun [dict get $held $position]"
        }
        dict set held $position $number
        lappend checked [list $name $row $col]
    }
    return $checked
}

proc placement::numbers {entries} {
    set numbers {}
    for {set index 1} {$index <= [llength $entries]} {incr index} {
        lappend numbers $index
    }
    return $numbers
}

# ============================================================================
# Placement file
# ============================================================================

proc placement::write {path entries {writer alosize}} {
    variable header
    if {[llength $entries] == 0} {
        error "placement: no unit to write to $path"
    }
    if {[string match "*\n*" $writer]} {
        error "placement: writer '$writer' spans more than one line"
    }
    set checked [check $entries "" entry [numbers $entries]]

    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# placement of the Wien capacitor array, written by $writer"
    puts $channel [join $header \t]
    foreach entry $checked {
        puts $channel [join $entry \t]
    }
    close $channel
    return $path
}

# Entries of a placement file as {group row col}, in the order written.
proc placement::read {path} {
    variable header
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "placement: placement file $path is missing or unreadable"
    }

    # Tcl's read is called by its full name, because placement::read
    # shadows it inside this namespace.
    set text [::read $channel]
    close $channel

    # lines
    set entries     {}
    set numbers     {}
    set header_line 0
    set number      0
    foreach line [split $text "\n"] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$header_line == 0} {
            if {$line ne [join $header \t]} {
                error "placement: placement file $path line $number: '[string map {\t <TAB>} $line]'\
                       is not the header group<TAB>row<TAB>col"
            }
            set header_line $number
            continue
        }
        lappend entries [split $line \t]
        lappend numbers $number
    }
    if {$header_line == 0} {
        error "placement: placement file $path has no header line group<TAB>row<TAB>col"
    }
    if {[llength $entries] == 0} {
        error "placement: placement file $path holds no unit after its header on line $header_line"
    }
    return [check $entries "placement file $path" line $numbers]
}

# ============================================================================
# Offsets
# ============================================================================

# Count and centroid offset from the array centre, in pitches, of each
# group and then of each arm, as a dict keyed by name.
proc placement::offsets {entries groups} {
    variable group
    variable arms
    set entries [check $entries "" entry [numbers $entries]]
    if {[llength $entries] == 0} {
        error "placement: no unit is placed"
    }

    # groups
    set sums [dict create]
    foreach name $groups {
        if {![regexp $group $name]} {
            error "placement: '$name' among the groups is not ARM.NAME\
                   (ARM Cs or Cp, NAME fixed, F or C and a bit number)"
        }
        if {[dict exists $sums $name]} {
            error "placement: group $name is listed twice among the groups"
        }
        dict set sums $name {0 0 0}
    }
    foreach arm $arms {
        dict set sums $arm {0 0 0}
    }

    # extent
    lassign [lindex $entries 0] - row_min col_min
    set row_max $row_min
    set col_max $col_min
    foreach entry $entries {
        lassign $entry - row col
        set row_min [expr {min($row_min, $row)}]
        set row_max [expr {max($row_max, $row)}]
        set col_min [expr {min($col_min, $col)}]
        set col_max [expr {max($col_max, $col)}]
    }

    # sums
    foreach entry $entries {
        lassign $entry name row col
        if {$name eq "dummy"} {
            continue
        }
        if {![dict exists $sums $name]} {
            error "placement: group $name is placed but is not among the groups"
        }
        foreach key [list $name [lindex [split $name .] 0]] {
            lassign [dict get $sums $key] count rows cols
            dict set sums $key [list [incr count] [incr rows $row] [incr cols $col]]
        }
    }

    # Offsets are taken from whole-number sums and twice the centre with one
    # division at the end, to keep a symmetric placement at 0.0 with no
    # rounding residue.
    set result [dict create]
    dict for {name sum} $sums {
        lassign $sum count rows cols
        if {$count == 0} {
            error "placement: [expr {$name in $arms ? "arm" : "group"}] $name has no unit"
        }
        set dx [expr {double(2 * $cols - $count * ($col_min + $col_max)) / (2 * $count)}]
        set dy [expr {double(2 * $rows - $count * ($row_min + $row_max)) / (2 * $count)}]
        dict set result $name [dict create count $count dx $dx dy $dy distance [expr {hypot($dx, $dy)}]]
    }
    return $result
}

# ============================================================================
# Report
# ============================================================================

# A value in pitches to 3 decimals, with no sign on a rounded zero.
proc placement::pitches {value} {
    set text [format %.3f $value]
    if {$text eq "-0.000"} {
        return 0.000
    }
    return $text
}

proc placement::report {path entries groups title source} {
    set offsets [offsets $entries $groups]

    # rows
    set rows    {}
    set largest ""
    dict for {name offset} $offsets {
        dict with offset {
            lappend rows [list $name $count [pitches $dx] [pitches $dy] [pitches $distance]]
            if {$name in $groups && ($largest eq "" || $distance > [lindex $largest 1])} {
                set largest [list $name $distance]
            }
        }
    }

    # table
    set header {group units dx dy distance}
    set widths [lmap column $header {string length $column}]
    foreach row $rows {
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }
    set rule   [join [lmap width $widths {string repeat = $width}] "  "]
    set format [join [lmap width $widths {format "%%-%ds" $width}] "  "]

    set lines [list \
        ".. [string repeat - 74]" \
        ".. [file tail $path]   centroid offsets of the Wien capacitor array" \
        ".. [string repeat - 74]" \
        "" \
        $title \
        [string repeat = [string length $title]] \
        "" \
        "The table below gives the unit count of each group and the offset of its" \
        "centroid from the array centre in pitches, as placed in $source." \
        "" \
        $rule [string trimright [format $format {*}$header]] $rule]
    foreach row $rows {
        lappend lines [string trimright [format $format {*}$row]]
    }
    lappend lines $rule "" \
        "The largest distance of any group is [pitches [lindex $largest 1]] pitches, at [lindex $largest 0]."

    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $rows
}
