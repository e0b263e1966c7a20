# ----------------------------------------------------------------------------
# amp.test   headroom, mirror ratios and current budget of the amplifier
# ----------------------------------------------------------------------------

set amp_table [limits::read signoff/wien_osc.limits.toml]
set amp_tt    [limits::corner $amp_table tt]

# ============================================================================
# Headroom
# ============================================================================

# At 27 C, 4 Ut is 103.46 mV, so with VDD = 1.2 V and VSG = 0.4 V the tail
# reaches 4 Ut at VCM = 0.6965 V.
test amp-1 {a tail just past 4 Ut fails} -body {
    amp::headroom 1.2 0.698 0.4 0.35 0.45 27
} -returnCodes error -result {amp: the tail has 1 mV less than 4 Ut across it at VCM = 0.698 V}

test amp-2 {a tail just within 4 Ut passes} -body {
    format %.4f [lindex [amp::headroom 1.2 0.696 0.4 0.35 0.45 27] 2]
} -result 0.0005

# At -40 C, 4 Ut is 80.365 mV and the input source sits at 0.975 V.
test amp-3 {the margins agree with a hand calculation at -40 C} -body {
    lassign [amp::headroom 1.08 0.525 0.45 0.35 0.45 -40] option_n option_p tail
    set hand {0.54463 0.26463 0.02463}
    list [lindex $option_n 0] [lindex $option_p 0] \
        [lmap value [list [lindex $option_n 1] [lindex $option_p 1] $tail] expected $hand {
            expr {abs($value - $expected) < 1e-4}
        }]
} -result {nmos pmos {1 1 1}}

test amp-4 {a garbled headroom input fails} -body {
    amp::headroom 1.2 0.6 abc 0.35 0.45 27
} -returnCodes error -result {amp: headroom input 'abc' is not a number}

# ============================================================================
# Second stage
# ============================================================================

test amp-5 {the option with more headroom, one order} -body {
    amp::second_stage {{nmos 0.535} {pmos 0.286}}
} -result {nmos 0.535}

test amp-6 {the option with more headroom, other order} -body {
    amp::second_stage {{pmos 0.286} {nmos 0.535}}
} -result {nmos 0.535}

test amp-7 {a PMOS option with more headroom is taken} -body {
    list [amp::second_stage {{nmos 0.1} {pmos 0.2}}] [amp::second_stage {{pmos 0.2} {nmos 0.1}}]
} -result {{pmos 0.2} {pmos 0.2}}

test amp-8 {a best margin of zero fails} -body {
    amp::second_stage {{nmos 0} {pmos -0.01}}
} -returnCodes error -result {amp: no second-stage option has headroom (best nmos, 0 mV)}

test amp-9 {a negative best margin fails} -body {
    amp::second_stage {{nmos -0.05} {pmos -0.02}}
} -returnCodes error -result {amp: no second-stage option has headroom (best pmos, -20 mV)}

test amp-10 {an unknown kind fails} -body {
    amp::second_stage {{nmos 0.5} {cmos 0.6}}
} -returnCodes error -result {amp: second stage 'cmos' is neither nmos nor pmos}

test amp-11 {a garbled margin fails} -body {
    amp::second_stage {{nmos 0.5} {pmos x}}
} -returnCodes error -result {amp: headroom 'x' of the pmos option is not a number}

test amp-12 {no options fail} -body {
    amp::second_stage {}
} -returnCodes error -result {amp: no second-stage options}

# ============================================================================
# Mirror ratios
# ============================================================================

test amp-13 {the tail rounds up just past a whole count} -body {
    amp::ratios 30e-9 181e-9 210e-9
} -result {7 7 2}

test amp-14 {an exact tail of 180 nA over 30 nA keeps 6 units} -body {
    amp::ratios 30e-9 180e-9 270e-9
} -result {6 9 3}

# The quotient 270e-9 / 30e-9 is 9.000000000000002 in floating point.
test amp-15 {an exact tail whose quotient lands above the whole count keeps it} -body {
    amp::ratios 30e-9 270e-9 270e-9
} -result {9 9 2}

test amp-16 {a fractional second stage fails} -body {
    amp::ratios 30e-9 181e-9 270e-9
} -returnCodes error -result {amp: a second stage of 9 units over a tail of 7 units gives 2.57 load units, not a whole number}

test amp-17 {a zero core current fails} -body {
    amp::ratios 0 180e-9 270e-9
} -returnCodes error -result {amp: current '0' is not a positive number}

test amp-18 {a garbled tail current fails} -body {
    amp::ratios 30e-9 abc 270e-9
} -returnCodes error -result {amp: current 'abc' is not a positive number}

# ============================================================================
# Budget notes
# ============================================================================

set amp_row_tt   {corner tt i_ref 13e-9 i_bias 60e-9 i_tail 177e-9 i_amp 445e-9 i_total 518e-9}
set amp_row_hot  {corner ff_hot i_ref 39e-9 i_bias 144e-9 i_tail 426e-9 i_amp 1070e-9 i_total 1253e-9}
set amp_row_cold {corner ss_cold i_ref 1e-9 i_bias 29e-9 i_tail 84e-9 i_amp 212e-9 i_total 241e-9}

test amp-19 {a doubled tail just past the limit can fail the fault} -body {
    lindex [amp::budget_notes [list $amp_row_tt $amp_row_hot] {i_total 1.501e-6} ff_hot 1.5] end
} -result {the doubled tail passes the 1.5 uA limit, so tail_mirror_doubled can fail supply_current}

test amp-20 {a doubled tail just within the limit would pass the fault} -body {
    lindex [amp::budget_notes [list $amp_row_tt $amp_row_hot] {i_total 1.499e-6} ff_hot 1.5] end
} -result {the doubled tail stays within the 1.5 uA limit, so tail_mirror_doubled would pass supply_current; no current is spent on the fault}

test amp-21 {one more tail current is the fault row's total plus its tail} -body {
    lindex [amp::budget_notes [list $amp_row_tt $amp_row_hot] {i_total 1.501e-6} ff_hot 1.5] end-1
} -result {at ff_hot the real total is 1.253 uA; one more tail current makes 1.679 uA, and the run with the tail mirror ratio doubled gives 1.501 uA}

test amp-22 {a budget with no row at the fault corner fails} -body {
    amp::budget_notes [list $amp_row_tt $amp_row_cold] {i_total 1.501e-6} ff_hot 1.5
} -returnCodes error -result {amp: the budget has no row at ff_hot}

test amp-23 {the greatest total, one order} -body {
    lsearch -inline -glob [amp::budget_notes [list $amp_row_cold $amp_row_hot $amp_row_tt] {i_total 1.6e-6} tt 1.5] greatest*
} -result {greatest static total: 1.253 uA at ff_hot, against the supply_current limit of 1.5 uA}

test amp-24 {the greatest total, other order} -body {
    lsearch -inline -glob [amp::budget_notes [list $amp_row_tt $amp_row_hot $amp_row_cold] {i_total 1.6e-6} tt 1.5] greatest*
} -result {greatest static total: 1.253 uA at ff_hot, against the supply_current limit of 1.5 uA}

# ============================================================================
# Budget run
# ============================================================================

# The tail is a mirror of amp.tail_m units on VBP, so it carries that many
# core currents; 10% holds the change of VSD, and a doubled tail is 100% off.
test amp-25 {the budget at tt agrees with the mirror ratio and the branch sum} -body {
    set size [size::read build/size/wien_osc.tcl]
    set budget [amp::budget_run amp_budget_tt $size $amp_tt]
    set core [dict get [bias::op_run amp_core_tt $size $amp_tt] i_core]
    set hand [expr {[dict get $size amp.tail_m] * $core}]
    set sum [expr {[dict get $budget i_ref] + [dict get $budget i_bias] + [dict get $budget i_amp]}]
    list [expr {abs([dict get $budget i_tail] / $hand - 1) < 0.10 ? "agrees" : "tail [dict get $budget i_tail], hand $hand"}] \
        [expr {abs([dict get $budget i_total] / $sum - 1) < 0.01 ? "agrees" : "total [dict get $budget i_total], sum $sum"}]
} -result {agrees agrees}
