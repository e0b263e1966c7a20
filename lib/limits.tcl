# ----------------------------------------------------------------------------
# limits.tcl   reader of the specification table
# ----------------------------------------------------------------------------

package provide alosize::limits 1.0

namespace eval limits {
    namespace export read parse corner spec
}

# ============================================================================
# Reading
# ============================================================================

# The table is TOML, of which this reads the subset the specification uses:
# top-level keys, arrays of tables, strings, numbers, booleans, flat arrays
# and inline tables. Anything else is an error that names the line.
proc limits::read {path} {
    if {![file readable $path]} {
        error "limits: no specification table at $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

proc limits::parse {text {source table}} {
    set table [dict create]
    set current ""
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim [strip_comment $line]]
        if {$line eq ""} {
            continue
        }

        # array of tables
        if {[regexp {^\[\[\s*([A-Za-z_][\w]*)\s*\]\]$} $line -> name]} {
            dict lappend table $name [dict create]
            set current $name
            continue
        }

        # key and value
        if {![regexp {^([A-Za-z_][\w]*)\s*=\s*(.+)$} $line -> key raw]} {
            error "limits: $source line $number can't be read: $line"
        }
        if {[catch {value $raw} parsed]} {
            error "limits: $source line $number, key $key: $parsed"
        }
        if {$current eq ""} {
            dict set table $key $parsed
        } else {
            set entries [dict get $table $current]
            set last [lindex $entries end]
            if {[dict exists $last $key]} {
                error "limits: $source line $number repeats key $key"
            }
            dict set last $key $parsed
            dict set table $current [lreplace $entries end end $last]
        }
    }
    return $table
}

proc limits::strip_comment {line} {
    set quoted 0
    set index 0
    foreach char [split $line ""] {
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            return [string range $line 0 [expr {$index - 1}]]
        }
        incr index
    }
    return $line
}

# ============================================================================
# Values
# ============================================================================

proc limits::value {raw} {
    set raw [string trim $raw]
    if {[regexp {^"([^"]*)"$} $raw -> text]} {
        return $text
    }
    if {$raw in {true false}} {
        return [expr {$raw eq "true"}]
    }
    if {[string is double -strict $raw]} {
        return $raw
    }
    if {[regexp {^\[(.*)\]$} $raw -> inner]} {
        set items {}
        foreach item [split_items $inner] {
            lappend items [value $item]
        }
        return $items
    }
    if {[regexp {^\{(.*)\}$} $raw -> inner]} {
        set pairs [dict create]
        foreach item [split_items $inner] {
            if {![regexp {^\s*([A-Za-z_][\w]*)\s*=\s*(.+)$} $item -> key text]} {
                error "bad inline table entry '$item'"
            }
            dict set pairs $key [value $text]
        }
        return $pairs
    }
    error "bad value '$raw'"
}

# Splits on commas outside strings, brackets and braces.
proc limits::split_items {text} {
    set items {}
    set depth 0
    set quoted 0
    set item ""
    foreach char [split $text ""] {
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $char in {[ \{}} {
            incr depth
        } elseif {!$quoted && $char in {] \}}} {
            incr depth -1
        } elseif {!$quoted && $depth == 0 && $char eq ","} {
            lappend items [string trim $item]
            set item ""
            continue
        }
        append item $char
    }
    if {[string trim $item] ne ""} {
        lappend items [string trim $item]
    }
    return $items
}

# ============================================================================
# Look-ups
# ============================================================================

# One corner as a dict with process, vdd, temp, res and cap (typ by default).
proc limits::corner {table name} {
    if {![dict exists $table corner]} {
        error "limits: the table has no corners"
    }
    foreach entry [dict get $table corner] {
        if {[dict get $entry name] ne $name} {
            continue
        }
        foreach key {process vdd temp} {
            if {![dict exists $entry $key]} {
                error "limits: corner $name has no $key"
            }
        }
        set corner [dict create name $name res typ cap typ]
        return [dict merge $corner $entry]
    }
    error "limits: no corner named $name"
}

proc limits::corners {table} {
    set names {}
    foreach entry [dict get $table corner] {
        lappend names [dict get $entry name]
    }
    return $names
}

# One specification row as a dict.
proc limits::spec {table name} {
    foreach entry [dict get $table spec] {
        if {[dict get $entry name] eq $name} {
            return $entry
        }
    }
    error "limits: no specification row named $name"
}
