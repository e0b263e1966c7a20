# ----------------------------------------------------------------------------
# probe.tcl   device probes of a bench on extracted netlists
# ----------------------------------------------------------------------------

package provide alosize::probe 1.0

namespace eval probe {}

# ============================================================================
# Netlists
# ============================================================================

# Device lines of the subcircuit of a cell, as dicts of name, nodes (drain,
# gate, source, bulk for a MOS) and model. Continuation lines are joined.
proc probe::devices {text cell} {
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set found 0
    set devices {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $cell]
            incr found $inside
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] ne "x"} {
            continue
        }
        set nodes {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend nodes $word
        }
        if {[llength $nodes] < 2} {
            error "probe: device line '$line' of $cell has no model"
        }
        lappend devices [dict create name $first nodes [lrange $nodes 0 end-1] \
            model [string tolower [lindex $nodes end]]]
    }
    if {$found == 0} {
        error "probe: no subcircuit $cell in the netlist"
    }
    return $devices
}

# ============================================================================
# Matching
# ============================================================================

# Instances of an extracted cell that stand for one schematic device: the
# same model on the same nets, drain and source in either order. Parallel
# fingers all match.
proc probe::match {schematic extracted cell device} {
    set wanted {}
    foreach entry [devices $schematic $cell] {
        if {[dict get $entry name] eq [string tolower $device]} {
            set wanted $entry
        }
    }
    if {$wanted eq ""} {
        error "probe: the schematic of $cell has no device $device"
    }
    set nodes [lmap node [dict get $wanted nodes] {string tolower $node}]
    if {[llength $nodes] != 4} {
        error "probe: $device of $cell is not a four-terminal device"
    }
    lassign $nodes drain gate source bulk
    set swapped [list $source $gate $drain $bulk]
    set names {}
    foreach entry [devices $extracted $cell] {
        set have [lmap node [dict get $entry nodes] {string tolower $node}]
        if {[dict get $entry model] ne [dict get $wanted model]} {
            continue
        }
        if {$have eq $nodes || $have eq $swapped} {
            lappend names [dict get $entry name]
        }
    }
    if {[llength $names] == 0} {
        error "probe: no device of the extracted $cell matches $device ([dict get $wanted model] on [join $nodes {, }])"
    }
    return $names
}

# ============================================================================
# Decks
# ============================================================================

# Rewrites each probe @n.INSTANCE.DEVICE.nMODEL[PARAMETER] of a deck whose
# device is not in the netlist it will run on into the sum over the matching
# extracted instances. Cells maps each instance of the deck to its cell, and
# the two texts dicts map each cell to its schematic and its netlist. Only
# the drain current and gm are summed. The kit's model reports both in the
# direction of conduction, so a finger drawn with drain and source exchanged
# adds with the same sign.
proc probe::rewrite {body cells schematics netlists} {
    set pattern {@n\.([a-z0-9_]+)\.([a-z0-9_]+)\.n([a-z0-9_]+)\[([a-z0-9_]+)\]}
    set result ""
    set start 0
    foreach {whole instance device model parameter} [regexp -all -inline -indices -nocase $pattern $body] {
        lassign $whole from to
        append result [string range $body $start [expr {$from - 1}]]
        set start [expr {$to + 1}]
        set text [string range $body $from $to]
        set name [string tolower [string range $body {*}$instance]]
        if {![dict exists $cells $name]} {
            error "probe: the deck probes instance $name, which it does not place"
        }
        set cell [dict get $cells $name]
        set dev [string tolower [string range $body {*}$device]]
        set present [lsearch -exact [lmap entry [devices [dict get $netlists $cell] $cell] {dict get $entry name}] $dev]
        if {$present >= 0} {
            append result $text
            continue
        }
        set quantity [string tolower [string range $body {*}$parameter]]
        if {$quantity ni {ids gm}} {
            error "probe: $quantity of $dev can't be summed over fingers"
        }
        set terms {}
        foreach match [match [dict get $schematics $cell] [dict get $netlists $cell] $cell $dev] {
            lappend terms "@n.$name.$match.n[string range $body {*}$model]\[$quantity\]"
        }
        append result "([join $terms { + }])"
    }
    append result [string range $body $start end]
    return $result
}

# Instances of a deck and their cells, from its X lines whose last word is
# one of the cells.
proc probe::instances {body cells} {
    set found {}
    foreach line [split $body "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {[string index $first 0] eq "x" && [lindex $words end] in $cells} {
            dict set found $first [lindex $words end]
        }
    }
    return $found
}
