# ----------------------------------------------------------------------------
# trim.test   checks of the TRIM_GAIN bank and its code choice
# ----------------------------------------------------------------------------

# Path of a committed loop table.
proc trim_case {name} {
    return [file join tests cases trim $name]
}

# Writes a loop table under the run root and returns its path.
proc trim_table {name text} {
    set path [file join build test_runs trim $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Loop of each code, gain = base + swing sqrt(vctrl / 1.2) from 0 to 1.2 V,
# concave like a depletion varactor.
proc trim_curve {bases swing} {
    set loop [dict create]
    dict for {code base} $bases {
        foreach vctrl {0 0.2 0.4 0.6 0.8 1.0 1.2} {
            dict lappend loop $code [list $vctrl [format %.4f [expr {$base + $swing * sqrt($vctrl / 1.2)}]]]
        }
    }
    return $loop
}

set trim_bases {0 0.82 1 0.85 2 0.88 3 0.91 4 0.94 5 0.97 6 1.00}

# ============================================================================
# Loop table
# ============================================================================

test trim-1 {a good table reads back by code, sorted by vctrl} -body {
    trim::read_loop [trim_case good.tsv]
} -result {3 {{0 0.912} {0.6 1.046} {1.2 1.128}} 4 {{0 0.931} {0.6 1.090} {1.2 1.172}} 5 {{0 0.948} {0.6 1.112} {1.2 1.196}}}

test trim-2 {a missing file fails} -body {
    trim::read_loop [trim_case no_such.tsv]
} -returnCodes error -result {trim: loop table tests/cases/trim/no_such.tsv is missing or unreadable}

test trim-3 {a garbled header fails} -body {
    trim::read_loop [trim_case garbled_header.tsv]
} -returnCodes error -result {trim: loop table tests/cases/trim/garbled_header.tsv line 2: 'code<TAB>vctl<TAB>gain' is not the header code<TAB>vctrl<TAB>gain}

test trim-4 {a non-numeric gain fails} -body {
    trim::read_loop [trim_case non_numeric_gain.tsv]
} -returnCodes error -result {trim: loop table tests/cases/trim/non_numeric_gain.tsv line 4: gain '1.O46' is not a positive number}

test trim-5 {a short row fails} -body {
    trim::read_loop [trim_case short_row.tsv]
} -returnCodes error -result {trim: loop table tests/cases/trim/short_row.tsv line 4 has 2 fields, not 3}

test trim-6 {a repeated row fails, though its vctrl is written another way} -body {
    trim::read_loop [trim_case repeated_row.tsv]
} -returnCodes error -result {trim: loop table tests/cases/trim/repeated_row.tsv line 6 repeats code 4 at vctrl 0.60 of line 4}

test trim-7 {a code with one VCTRL point fails} -body {
    trim::read_loop [trim_case one_point.tsv]
} -returnCodes error -result {trim: loop table tests/cases/trim/one_point.tsv line 3: code 3 has a single VCTRL point, not two or more}

test trim-8 {codes with different VCTRL sets fail} -body {
    trim::read_loop [trim_case mixed_vctrl.tsv]
} -returnCodes error -result {trim: loop table tests/cases/trim/mixed_vctrl.tsv line 6: code 4 has VCTRL {0 0.5 1.2}, not the {0 0.6 1.2} of code 3}

test trim-9 {a fractional code fails} -body {
    trim::read_loop [trim_table fractional_code.tsv "code\tvctrl\tgain\n2.5\t0\t0.93\n2.5\t1.2\t1.17\n"]
} -returnCodes error -match glob -result {trim: loop table */fractional_code.tsv line 2: code '2.5' is not a whole number 0 or more}

test trim-10 {a gain of zero fails} -body {
    trim::read_loop [trim_table zero_gain.tsv "code\tvctrl\tgain\n2\t0\t0\n2\t1.2\t1.17\n"]
} -returnCodes error -match glob -result {trim: loop table */zero_gain.tsv line 2: gain '0' is not a positive number}

test trim-11 {a table with only its header fails} -body {
    trim::read_loop [trim_table header_only.tsv "# no rows\ncode\tvctrl\tgain\n\n"]
} -returnCodes error -match glob -result {trim: loop table */header_only.tsv holds no rows after its header on line 2}

# ============================================================================
# Range
# ============================================================================

test trim-12 {least and greatest are found in either order of the points} -body {
    set points {{0 0.931} {0.6 1.090} {1.2 1.172} {0.3 1.021}}
    list [trim::range $points] [trim::range [lreverse $points]]
} -result {{0.931 1.172} {0.931 1.172}}

# ============================================================================
# Margin
# ============================================================================

test trim-13 {a least gain just above the low limit gives a negative margin} -body {
    expr {[trim::margin 0.9501 1.20 0.95 1.15] < 0}
} -result 1

test trim-14 {a greatest gain just below the high limit gives a negative margin} -body {
    expr {[trim::margin 0.90 1.1499 0.95 1.15] < 0}
} -result 1

test trim-15 {a gain exactly at both limits gives a margin of 0} -body {
    expr {[trim::margin 0.95 1.15 0.95 1.15] == 0}
} -result 1

# ============================================================================
# Pick
# ============================================================================

# Aiming at 1.05 at mid VCTRL sets the base near 0.88, so the concave
# curve tops out at 1.12 and misses the high limit.
test trim-16 {the margin rule picks another code than aiming at 1.05 at mid VCTRL} -body {
    set loop [trim_curve $trim_bases 0.24]
    set aimed ""
    dict for {code points} $loop {
        set distance [expr {abs([lindex $points [expr {[llength $points] / 2}] 1] - 1.05)}]
        if {$aimed eq "" || $distance < $closest} {
            set aimed   $code
            set closest $distance
        }
    }
    set pick [trim::pick $loop [dict keys $loop] 0.95 1.15]
    list $aimed [dict get $pick code] [expr {$aimed != [dict get $pick code]}] \
        [dict get $pick least] [dict get $pick greatest] [format %.4f [dict get $pick margin]]
} -result {2 4 1 0.9400 1.1800 0.0100}

test trim-17 {the pick does not depend on the order of the candidates} -body {
    set loop [trim_curve $trim_bases 0.24]
    set up   [trim::pick $loop {0 1 2 3 4 5 6} 0.95 1.15]
    set down [trim::pick $loop {6 5 4 3 2 1 0} 0.95 1.15]
    list [dict get $up code] [expr {$up eq $down}]
} -result {4 1}

# Code 4 is held by the low limit and code 9 by the high limit, both at
# 0.02, and in floating point code 9 comes out a few bits larger.
test trim-18 {a tie goes to the lower code in either order} -body {
    set loop {4 {{0 0.93} {1.2 1.20}} 6 {{0 0.96} {1.2 1.19}} 9 {{0 0.90} {1.2 1.17}}}
    list [dict get [trim::pick $loop {4 6 9} 0.95 1.15] code] \
        [dict get [trim::pick $loop {9 6 4} 0.95 1.15] code]
} -result {4 4}

test trim-19 {a table where no code holds both limits fails, naming the best} -body {
    trim::pick [trim::read_loop [trim_case no_hold.tsv]] {0 1 2 3} 0.95 1.15
} -returnCodes error -result {trim: no TRIM_GAIN code holds both limits 0.95 and 1.15; the best is code 2 with 0.98 to 1.13, margin -0.03}

test trim-20 {a candidate missing from the table fails} -body {
    trim::pick [trim::read_loop [trim_case good.tsv]] {3 4 8} 0.95 1.15
} -returnCodes error -result {trim: candidate code 8 is not in the loop table}

test trim-21 {an empty candidate list fails} -body {
    trim::pick [trim::read_loop [trim_case good.tsv]] {} 0.95 1.15
} -returnCodes error -result {trim: no candidate TRIM_GAIN codes}

# ============================================================================
# Window
# ============================================================================

test trim-22 {codes that hold both limits are listed in order} -body {
    set loop {9 {{0 0.90} {1.2 1.20}} 2 {{0 0.95} {1.2 1.15}} 5 {{0 0.97} {1.2 1.21}} 7 {{0 0.92} {1.2 1.16}}}
    list [trim::window $loop 0.95 1.15] [trim::window [trim::read_loop [trim_case good.tsv]] 0.95 1.15]
} -result {{2 7 9} {4 5}}

test trim-23 {no code holding the design target fails, naming the best} -body {
    trim::window [trim::read_loop [trim_case good.tsv]] 0.93 1.17
} -returnCodes error -result {trim: no TRIM_GAIN code holds both limits 0.93 and 1.17; the best is code 4 with 0.931 to 1.172, margin -0.001}

# ============================================================================
# Bank
# ============================================================================

# step      = 0.015 x 1 pF                 = 15 fF
# fixed     = 850 fF - 2 x 15 fF           = 820 fF
# tt code   = (1000 - 820) / 15            = 12
# first     = (850 - 820) / 15             = 2
# last      = floor((1200 - 820) / 15)     = floor(25.3) = 25
# span_low  = 820 / 1000 - 1               = -18%
# span_high = (820 + 31 x 15) / 1000 - 1   = +28.5%
test trim-24 {a normal bank agrees with the hand calculation} -body {
    set bank [trim::bank 1e-12 0.015 0.02 0.85e-12 1.2e-12 2 5]
    dict with bank {
        format {%.4g %.4g %d %d %d %d %d %.4f %.4f} \
            $step $fixed $bits $codes $tt_code $first $last $span_low $span_high
    }
} -result {1.5e-14 8.2e-13 5 32 12 2 25 -0.1800 0.2850}

test trim-25 {a step of 2.01% against a limit of 2% fails} -body {
    trim::bank 1e-12 0.0201 0.02 0.85e-12 1.2e-12 2 5
} -returnCodes error -result {trim: a step of 2.01% of C2 is above the limit of 2%}

# 27 steps of 15 fF from 850 fF and 2 spare at each end fill all 31.
test trim-26 {a span of exactly 31 steps fits} -body {
    dict get [trim::bank 1e-12 0.015 0.02 0.85e-12 1.255e-12 2 5] last
} -result 29

test trim-27 {a span that needs more than 31 steps fails} -body {
    trim::bank 1e-12 0.015 0.02 0.85e-12 1.3e-12 2 5
} -returnCodes error -result {trim: C2 from 8.5e-13 to 1.3e-12 F with 2 spare steps at each end needs 34.00 steps of 1.5e-14 F, more than the 31 of 5 bits}

test trim-28 {a least need above the greatest fails} -body {
    trim::bank 1e-12 0.015 0.02 1.2e-12 0.85e-12 2 5
} -returnCodes error -result {trim: the least C2 needed, 1.2e-12 F, is above the greatest, 8.5e-13 F}

test trim-29 {a non-number fails} -body {
    trim::bank 1p 0.015 0.02 0.85e-12 1.2e-12 2 5
} -returnCodes error -result {trim: C2 '1p' is not a positive number}

test trim-30 {a fractional spare count fails} -body {
    trim::bank 1e-12 0.015 0.02 0.85e-12 1.2e-12 1.5 5
} -returnCodes error -result {trim: spare step count '1.5' is not a whole number 0 or more}

test trim-31 {spare steps that reach below 0 F fail} -body {
    trim::bank 1e-12 0.015 0.02 0.02e-12 0.3e-12 2 5
} -returnCodes error -result {trim: 2 spare steps of 1.5e-14 F below 2e-14 F leave C2 at code 0 at -1e-14 F, not positive}

test trim-32 {a design C2 outside the bank fails} -body {
    trim::bank 1e-12 0.015 0.02 1.1e-12 1.3e-12 2 5
} -returnCodes error -result {trim: C2 of 1e-12 F lies outside the bank, 1.07e-12 to 1.535e-12 F}

# ============================================================================
# Capacitance
# ============================================================================

test trim-33 {the codes 0 to 31 of a normal bank increase} -body {
    set bank [trim::bank 1e-12 0.015 0.02 0.85e-12 1.2e-12 2 5]
    set values {}
    for {set code 0} {$code < [dict get $bank codes]} {incr code} {
        lappend values [expr {[dict get $bank fixed] + $code * [dict get $bank step]}]
    }
    list [llength $values] [format %.4g [lindex $values [dict get $bank tt_code]]] \
        [trim::check_monotonic $values]
} -result {32 1e-12 {}}

test trim-34 {a list with one step down fails, naming it} -body {
    trim::check_monotonic {1e-12 1.015e-12 1.01e-12 1.045e-12}
} -returnCodes error -result {trim: value 2 (1.01e-12) is not above value 1 (1.015e-12)}

test trim-35 {a single value fails} -body {
    trim::check_monotonic {1e-12}
} -returnCodes error -result {trim: 1 value(s) hold no pair to compare}
