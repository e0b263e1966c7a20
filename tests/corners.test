# ----------------------------------------------------------------------------
# corners.test   picks of the corner report
# ----------------------------------------------------------------------------

set low  {process ss res typ cap typ temp -40 vdd 1.2 tap_v 0.28 i_ref_na 2}
set high {process ff res typ cap typ temp 85 vdd 1.2 tap_v 0.32 i_ref_na 34}

test corners-1 {least tap, one order} -body {
    dict get [corners::extreme [list $low $high] tap_v least] process
} -result ss

test corners-2 {least tap, other order} -body {
    dict get [corners::extreme [list $high $low] tap_v least] process
} -result ss

test corners-3 {greatest current, one order} -body {
    dict get [corners::extreme [list $low $high] i_ref_na greatest] process
} -result ff

test corners-4 {greatest current, other order} -body {
    dict get [corners::extreme [list $high $low] i_ref_na greatest] process
} -result ff

test corners-5 {a missing figure fails} -body {
    corners::extreme [list [dict remove $low tap_v]] tap_v least
} -returnCodes error -result {corners: a row has no tap_v}

test corners-6 {a garbled figure fails} -body {
    corners::extreme [list [dict replace $low tap_v x]] tap_v least
} -returnCodes error -result {corners: tap_v 'x' is not a number}

test corners-7 {no rows fail} -body {
    corners::extreme {} tap_v least
} -returnCodes error -result {corners: no rows}

test corners-8 {the passive spread is the greatest change at one MOS corner} -body {
    set other [dict replace $low res bcs tap_v 0.2815]
    format %.4f [corners::passive_spread [list $low $other $high] tap_v]
} -result 0.0015

test corners-9 {the bench is read without its title and end} -body {
    set body [corners::bench bench/ref.sp netlist/wien_ref.spice]
    list [regexp {^\.include \S+/netlist/wien_ref.spice\n} $body] [regexp {ref bench of} $body] \
        [regexp -line {^\.end$} $body]
} -result {1 0 0}

test corners-10 {a missing bench fails} -body {
    corners::bench bench/no_such.sp netlist/wien_ref.spice
} -returnCodes error -result {corners: no bench at bench/no_such.sp}

test corners-11 {the ref bench at one corner agrees with a run of the bare stack} -body {
    set corner {process ff res bcs cap bcs temp 85 vdd 1.32}
    set body [corners::bench bench/ref.sp netlist/wien_ref.spice]
    set bench [ngspice::run corners_check $body $corners::figures -corner $corner]
    set size [size::read build/size/wien_osc.tcl]
    set stack [divider::point corners_stack [dict get $size ref.mult] [dict get $size ref.unit_w] \
        [dict get $size ref.l] $corner]
    list [expr {abs([dict get $bench tap_v] - [dict get $stack t1]) < 1e-4}] \
        [expr {abs([dict get $bench i_ref_na] / ([dict get $stack i] * 1e9) - 1) < 0.01}]
} -result {1 1}
