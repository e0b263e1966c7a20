# ----------------------------------------------------------------------------
# bank.test   checks of the Wien trim bank structure and switches
# ----------------------------------------------------------------------------

set bank_base [wien::structure 0.035 3.4 4 3]
set bank_need [wien::structure 0.035 3.4 4 3 3.39 3]

# Unit capacitance at which the bit of one unit needs a width of w um,
# with 100 kOhm at 1 um, a ratio of 0.01 and 25 kHz.
proc bank_unit_for {w} {
    return [expr {$w * 0.01 / (1.0 * 100e3 * 2 * acos(-1) * 25e3)}]
}

# ============================================================================
# Structure
# ============================================================================

# fixed    = floor(1 / 0.035) + 1          = 29, a step of 1/29 = 3.45%
# span     = 2^4 - 1                       = 15 fine units
# steps    = 2^3 - 1                       = 7 coarse steps
# range    = 3.4 x 29                      = 98.6 units at least
# coarse 7 = 29 + 15 + 7 x 7               = 93, short
# coarse 8 = 29 + 15 + 7 x 8               = 100
test bank-1 {the base structure agrees with the hand calculation} -body {
    set bank_base
} -result {fixed 29 coarse 8 total 100 fine_bits 4 coarse_bits 3}

# need      = 3.39 x (29 + 3) + 3          = 111.48 units at least
# coarse 9  = 29 + 15 + 7 x 9              = 107, short
# coarse 10 = 29 + 15 + 7 x 10             = 114
test bank-2 {a need of 3.39 to 1 with 3 spare units agrees with the hand calculation} -body {
    list [dict get $bank_need coarse] [dict get $bank_need total]
} -result {10 114}

test bank-3 {a step just above 1/29 keeps 29 fixed units, one at or just below it needs 30} -body {
    lmap step [list 0.03449 [expr {1.0 / 29}] 0.03448] {
        set fixed [dict get [wien::structure $step 3.4 4 3] fixed]
        list $fixed [expr {1.0 / $fixed < $step}]
    }
} -result {{29 1} {30 1} {30 1}}

# 100 / 29 = 3.44828
test bank-4 {a range just reached keeps the coarse step of 8} -body {
    set structure [wien::structure 0.035 3.4482 4 3]
    list [dict get $structure coarse] [dict get $structure total]
} -result {8 100}

test bank-5 {a range just missed takes a coarse step of 9} -body {
    set structure [wien::structure 0.035 3.4483 4 3]
    list [dict get $structure coarse] [dict get $structure total]
} -result {9 107}

# Coarse 14, the last under the span, gives 29 + 15 + 98 = 142, or
# 4.897 x 29. Coarse 15 would hold 4.9 but does not overlap the fine bank.
test bank-6 {a need that only the last coarse step under the fine span holds takes it} -body {
    set structure [wien::structure 0.035 3.4 4 3 4.896]
    list [dict get $structure coarse] [dict get $structure total]
} -result {14 142}

test bank-7 {a need that no coarse step under the fine span holds fails} -body {
    wien::structure 0.035 3.4 4 3 4.9
} -returnCodes error -result {wien: no coarse step under the fine span of 15 units reaches 3.4 to 1 and holds a need of 4.900 to 1 with 0 units to spare}

test bank-8 {a zero step, range, bit count or ratio fails} -body {
    lmap arguments {{0 3.4 4 3} {0.035 0 4 3} {0.035 3.4 0 3} {0.035 3.4 4 0} {0.035 3.4 4 3 0}} {
        catch {wien::structure {*}$arguments} message
        set message
    }
} -result {{wien: step '0' is not a positive number} {wien: range '0' is not a positive number} {wien: fine bits '0' is not a count} {wien: coarse bits '0' is not a count} {wien: need ratio '0' is not a positive number}}

test bank-9 {a garbled step, range, bit count, ratio or spare count fails} -body {
    lmap arguments {{3.5% 3.4 4 3} {0.035 3.4x 4 3} {0.035 3.4 four 3} {0.035 3.4 4 2.5} {0.035 3.4 4 3 1:3} {0.035 3.4 4 3 1 -1}} {
        catch {wien::structure {*}$arguments} message
        set message
    }
} -result {{wien: step '3.5%' is not a positive number} {wien: range '3.4x' is not a positive number} {wien: fine bits 'four' is not a count} {wien: coarse bits '2.5' is not a count} {wien: need ratio '1:3' is not a positive number} {wien: spare '-1' is not a count}}

# ============================================================================
# Codes
# ============================================================================

# Code 37 is fine 5 and coarse 2, 5 + 2 x 8 = 21 units.
test bank-10 {units of a code count the fine bits low and the coarse bits high} -body {
    lmap code {0 15 16 37 127} {wien::units $bank_base $code}
} -result {0 15 8 21 71}

test bank-11 {a code out of range, negative or garbled fails} -body {
    lmap code {128 -1 1x} {
        catch {wien::units $bank_base $code} message
        set message
    }
} -result {{wien: code '128' is not a code of 7 bits} {wien: code '-1' is not a code of 7 bits} {wien: code '1x' is not a code of 7 bits}}

test bank-12 {the ordered codes rise by one unit each from 0 to total less fixed} -body {
    set units [lmap code [wien::ordered $bank_base] {wien::units $bank_base $code}]
    set counts {}
    for {set n 0} {$n <= 100 - 29} {incr n} {
        lappend counts $n
    }
    list [llength $units] [expr {$units eq $counts}]
} -result {72 1}

# 9 units are coarse 1 and fine 1 (code 17), not fine 9 (code 9), and 63
# units are coarse 7 and fine 7 (code 119), not coarse 6 and fine 15.
test bank-13 {a count just above a coarse step takes the highest coarse setting} -body {
    set order [wien::ordered $bank_base]
    lmap n {7 8 9 63 71} {lindex $order $n}
} -result {7 16 17 119 127}

test bank-14 {a coarse step beyond the reach of the fine bank fails} -body {
    wien::ordered {fixed 10 coarse 20 total 73 fine_bits 2 coarse_bits 2}
} -returnCodes error -result {wien: 4 units can't be set}

test bank-15 {bit units are 1 2 4 8, then the coarse multiples} -body {
    list [wien::bit_units $bank_base] [wien::bit_units $bank_need]
} -result {{1 2 4 8 8 16 32} {1 2 4 8 10 20 40}}

# ============================================================================
# Unit
# ============================================================================

# low    = 5 pF / (114 - 3)                = 45.045 fF
# high   = 1.6 pF / (29 + 3)               = 50.000 fF
# unit   = sqrt(45.045 x 50)               = 47.458 fF
# margin = sqrt(50 / 45.045) = sqrt(1.11)  = 1.0536 at each end
test bank-16 {the unit sits at the geometric mean with equal margins at both ends} -body {
    set unit [wien::unit $bank_need 1.6e-12 5e-12 3]
    format {%.3f %.4f %.4f} [expr {$unit * 1e15}] \
        [expr {1.6e-12 / $unit / (29 + 3)}] [expr {(114 - 3) / (5e-12 / $unit)}]
} -result {47.458 1.0536 1.0536}

# The bank holds 111 / 32 = 3.46875 to 1 with 3 units to spare.
test bank-17 {a need just inside the bank fits with a spare of 3 units at each end} -body {
    set unit [wien::unit $bank_need 1.6e-12 5.549e-12 3]
    list [expr {1.6e-12 / $unit >= 32}] [expr {5.549e-12 / $unit <= 111}]
} -result {1 1}

test bank-18 {a need just too wide fails} -body {
    wien::unit $bank_need 1.6e-12 5.5504e-12 3
} -returnCodes error -result {wien: the need of 1.6 to 5.55 pF (3.47 to 1) does not fit 29 to 114 units with 3 to spare at each end}

test bank-19 {a swapped pair that would fit fails, the least need coming first} -body {
    wien::unit $bank_need 5e-12 1.6e-12 3
} -returnCodes error -result {wien: the least need 5e-12 is above the greatest 1.6e-12}

# 1.6 to 8 pF is 5 to 1, far beyond the 3.47 to 1 of the bank.
test bank-20 {a swapped pair too wide for the bank fails as the ordered pair does} -body {
    list [catch {wien::unit $bank_need 1.6e-12 8e-12 3}] [catch {wien::unit $bank_need 8e-12 1.6e-12 3}]
} -result {1 1}

# ============================================================================
# Switches
# ============================================================================

# reactance = 1 / (2 pi 25 kHz x 8 x 44.49 fF)    = 17.887 MOhm
# limit     = 0.01 x 17.887 MOhm                 = 178.87 kOhm
# width     = 1 um x 100 kOhm / 178.87 kOhm      = 0.5591 um, up to 0.56
# The bits of 1 and 2 units need 0.070 and 0.140 um and are held at 0.15.
test bank-21 {the switch of the bit of 8 units agrees with the hand calculation} -body {
    wien::switch_sizes $bank_base 44.49e-15 100e3 1 0.01 25e3
} -result {0.15 0.15 0.28 0.56 0.56 1.12 2.24}

test bank-22 {widths round up to the next 0.01 um} -body {
    lmap w {0.2799 0.2801 0.1501} {
        lindex [wien::switch_sizes $bank_base [bank_unit_for $w] 100e3 1 0.01 25e3] 0
    }
} -result {0.28 0.29 0.16}

test bank-23 {no width falls below 0.15 um} -body {
    list [wien::switch_sizes $bank_base 1e-15 100e3 1 0.01 25e3] \
        [lindex [wien::switch_sizes $bank_base [bank_unit_for 0.1201] 100e3 1 0.01 25e3] 0]
} -result {{0.15 0.15 0.15 0.15 0.15 0.15 0.15} 0.15}

test bank-24 {a garbled or zero input fails} -body {
    lmap arguments {{44.49f 100e3 1 0.01 25e3} {44.49e-15 100k 1 0.01 25e3} {44.49e-15 100e3 0 0.01 25e3}
        {44.49e-15 100e3 1 1% 25e3} {44.49e-15 100e3 1 0.01 0}} {
        catch {wien::switch_sizes $bank_base {*}$arguments} message
        set message
    }
} -result {{wien: unit '44.49f' is not a positive number} {wien: on-resistance '100k' is not a positive number} {wien: width '0' is not a positive number} {wien: ratio '1%' is not a positive number} {wien: frequency '0' is not a positive number}}
