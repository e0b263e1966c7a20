# ----------------------------------------------------------------------------
# trim.tcl   sizing and code choice of the TRIM_GAIN bank
# ----------------------------------------------------------------------------

package provide alosize::trim 1.0
package require csv

namespace eval trim {
    variable header {code vctrl gain}
    variable tie    1e-9
    variable slack  1e-9
}

# ============================================================================
# Values
# ============================================================================

# A finite decimal number, returned as written.
proc trim::number {value what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || abs(double($value)) == Inf} {
        error "trim: $what '$value' is not a number"
    }
    return $value
}

proc trim::positive {value what} {
    if {[catch {number $value $what}] || $value <= 0} {
        error "trim: $what '$value' is not a positive number"
    }
    return $value
}

# A whole number 0 or more, returned without leading zeros so that expr
# never reads it as octal.
proc trim::whole {value what} {
    if {![regexp {^[0-9]+$} $value]} {
        error "trim: $what '$value' is not a whole number 0 or more"
    }
    set digits [string trimleft $value 0]
    return [expr {$digits eq "" ? 0 : $digits}]
}

# ============================================================================
# Loop table
# ============================================================================

# Loop gain of each code over VCTRL, as a dict of code to its {vctrl gain}
# pairs sorted by vctrl.
proc trim::read_loop {path} {
    variable header
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "trim: loop table $path is missing or unreadable"
    }
    set text [read $channel]
    close $channel

    # rows
    set points      [dict create]
    set first       [dict create]
    set seen        [dict create]
    set header_line 0
    set number      0
    foreach line [split $text "\n"] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$header_line == 0} {
            if {$line ne [join $header \t]} {
                error "trim: loop table $path line $number: '[string map {\t <TAB>} $line]'\
                       is not the header code<TAB>vctrl<TAB>gain"
            }
            set header_line $number
            continue
        }
        set fields [csv::split $line \t]
        if {[llength $fields] != [llength $header]} {
            error "trim: loop table $path line $number has [llength $fields] fields, not [llength $header]"
        }
        lassign $fields code vctrl gain
        set where "loop table $path line $number:"
        set code  [whole $code "$where code"]
        number $vctrl "$where vctrl"
        positive $gain "$where gain"
        set key [list $code [expr {double($vctrl)}]]
        if {[dict exists $seen $key]} {
            error "trim: loop table $path line $number repeats code $code at vctrl $vctrl\
                   of line [dict get $seen $key]"
        }
        dict set seen $key $number
        if {![dict exists $first $code]} {
            dict set first $code $number
        }
        dict lappend points $code [list $vctrl $gain]
    }
    if {$header_line == 0} {
        error "trim: loop table $path has no header line code<TAB>vctrl<TAB>gain"
    }
    if {[dict size $points] == 0} {
        error "trim: loop table $path holds no rows after its header on line $header_line"
    }

    # one VCTRL grid for every code
    set loop [dict create]
    set reference ""
    foreach code [lsort -integer [dict keys $points]] {
        set sorted [lsort -real -index 0 [dict get $points $code]]
        set line   [dict get $first $code]
        set values [lmap pair $sorted {lindex $pair 0}]
        set grid   [lmap value $values {expr {double($value)}}]
        if {[llength $sorted] < 2} {
            error "trim: loop table $path line $line: code $code has a single VCTRL point, not two or more"
        }
        if {$reference eq ""} {
            set reference [list $code $values $grid]
        } elseif {$grid ne [lindex $reference 2]} {
            error "trim: loop table $path line $line: code $code has VCTRL {$values},\
                   not the {[lindex $reference 1]} of code [lindex $reference 0]"
        }
        dict set loop $code $sorted
    }
    return $loop
}

# ============================================================================
# Margins
# ============================================================================

# Least and greatest loop gain of a list of {vctrl gain} pairs.
proc trim::range {points} {
    if {[llength $points] == 0} {
        error "trim: no loop gain points to range over"
    }
    set gains [lsort -real [lmap pair $points {
        if {[llength $pair] != 2} {
            error "trim: point '$pair' is not a vctrl and gain pair"
        }
        number [lindex $pair 1] "loop gain"
    }]]
    return [list [lindex $gains 0] [lindex $gains end]]
}

# The smaller of the distances by which the loop gain passes each limit.
proc trim::margin {least greatest low high} {
    foreach {what value} [list "least loop gain" $least "greatest loop gain" $greatest \
            "low limit" $low "high limit" $high] {
        number $value $what
    }
    if {$least > $greatest} {
        error "trim: least loop gain $least is above the greatest $greatest"
    }
    if {$low >= $high} {
        error "trim: low limit $low is not below the high limit $high"
    }
    return [expr {min($low - $least, $greatest - $high)}]
}

# ============================================================================
# Code choice
# ============================================================================

# Candidate with the largest margin, lowest code first. Margins within a
# billionth count as a tie, because a code held by the low limit and one
# held by the high limit at the same distance differ in the last bits.
proc trim::best {loop codes low high} {
    variable tie
    if {[llength $codes] == 0} {
        error "trim: no candidate TRIM_GAIN codes"
    }
    set wanted {}
    foreach code $codes {
        set code [whole $code "candidate code"]
        if {![dict exists $loop $code]} {
            error "trim: candidate code $code is not in the loop table"
        }
        lappend wanted $code
    }
    set best ""
    foreach code [lsort -integer -unique $wanted] {
        lassign [range [dict get $loop $code]] least greatest
        set margin [margin $least $greatest $low $high]
        if {$best eq "" || $margin > [dict get $best margin] + $tie} {
            set best [dict create code $code least $least greatest $greatest margin $margin]
        }
    }
    return $best
}

proc trim::shortfall {best low high} {
    return [format "trim: no TRIM_GAIN code holds both limits %g and %g; the best is code %s with %g to %g, margin %g" \
        $low $high [dict get $best code] [dict get $best least] [dict get $best greatest] [dict get $best margin]]
}

proc trim::pick {loop codes low high} {
    set best [best $loop $codes $low $high]
    if {[dict get $best margin] < 0} {
        error [shortfall $best $low $high]
    }
    return $best
}

# Codes whose loop gain reaches both limits, in increasing order.
proc trim::window {loop low high} {
    set best [best $loop [dict keys $loop] $low $high]
    set held {}
    foreach code [lsort -integer [dict keys $loop]] {
        lassign [range [dict get $loop $code]] least greatest
        if {$least <= $low && $greatest >= $high} {
            lappend held $code
        }
    }
    if {[llength $held] == 0} {
        error [shortfall $best $low $high]
    }
    return $held
}

# ============================================================================
# Bank
# ============================================================================

# Binary-weighted bank on C2 that covers the needed range of C2 with
# spare steps at each end.
proc trim::bank {c2 fraction limit need_low need_high spare bits} {
    variable slack
    foreach {what value} [list C2 $c2 "step fraction" $fraction "step limit" $limit \
            "least C2 needed" $need_low "greatest C2 needed" $need_high] {
        positive $value $what
    }
    set spare [whole $spare "spare step count"]
    set bits  [whole $bits "bit count"]
    if {$bits == 0} {
        error "trim: bit count 0 is not a positive whole number"
    }
    if {$fraction > $limit} {
        error [format "trim: a step of %g%% of C2 is above the limit of %g%%" \
            [expr {$fraction * 100}] [expr {$limit * 100}]]
    }
    if {$need_low > $need_high} {
        error [format "trim: the least C2 needed, %g F, is above the greatest, %g F" $need_low $need_high]
    }

    # steps
    set step  [expr {$fraction * $c2}]
    set codes [expr {2 ** $bits}]
    set top   [expr {$codes - 1}]
    set steps [expr {($need_high - $need_low) / $step + 2 * $spare}]
    if {$steps > $top + $slack} {
        error [format "trim: C2 from %g to %g F with %d spare steps at each end needs %.2f steps of %g F, more than the %d of %d bits" \
            $need_low $need_high $spare $steps $step $top $bits]
    }
    set fixed [expr {$need_low - $spare * $step}]
    if {$fixed <= 0} {
        error [format "trim: %d spare steps of %g F below %g F leave C2 at code 0 at %g F, not positive" \
            $spare $step $need_low $fixed]
    }

    # codes
    set position [expr {($c2 - $fixed) / $step}]
    if {$position < -$slack || $position > $top + $slack} {
        error [format "trim: C2 of %g F lies outside the bank, %g to %g F" \
            $c2 $fixed [expr {$fixed + $top * $step}]]
    }
    return [dict create \
        step      $step \
        fixed     $fixed \
        bits      $bits \
        codes     $codes \
        tt_code   [expr {int(floor($position + 0.5))}] \
        first     [expr {int(ceil(($need_low - $fixed) / $step - $slack))}] \
        last      [expr {int(floor(($need_high - $fixed) / $step + $slack))}] \
        span_low  [expr {$fixed / $c2 - 1}] \
        span_high [expr {($fixed + $top * $step) / $c2 - 1}]]
}

proc trim::check_monotonic {values} {
    if {[llength $values] < 2} {
        error "trim: [llength $values] value(s) hold no pair to compare"
    }
    set index 0
    foreach value $values {
        number $value "value $index"
        if {$index > 0 && $value <= $previous} {
            error "trim: value $index ($value) is not above value [expr {$index - 1}] ($previous)"
        }
        set previous $value
        incr index
    }
}
