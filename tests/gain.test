# ----------------------------------------------------------------------------
# gain.test   formulas, checks and runs of the gain network
# ----------------------------------------------------------------------------

set gain_spec  [spec::read spec/wien_osc.tcl]
set gain_table [limits::read signoff/wien_osc.limits.toml]
set gain_size  [size::read build/size/wien_osc.tcl]

# ============================================================================
# Formulas
# ============================================================================

test gain-1 {the closed-loop gain is 1 + C2/(C1 + Cvar)} -body {
    gain::formula 2e-12 1e-12
} -result 3.0

test gain-2 {a garbled capacitance in the formula fails} -body {
    gain::formula 2p 1e-12
} -returnCodes error -result {gain: capacitance '2p' is not a positive number}

test gain-3 {the varactor in series with Cb} -body {
    format %.3g [gain::series 1e-12 9e-12]
} -result 9e-13

# (1 + C2/Cmax)(1 + C2/Cmin) must equal 9 x 0.93 x 1.17 = 9.7929.
test gain-4 {the ideal centre puts the geometric mean of the loop gain on the target's} -body {
    set c2 [gain::c2_centre 0.3e-12 0.45e-12 0.93 1.17]
    format %.4f [expr {(1 + $c2 / 0.45e-12) * (1 + $c2 / 0.3e-12)}]
} -result 9.7929

test gain-5 {a leg that does not tune fails the centre} -body {
    gain::c2_centre 0.45e-12 0.45e-12 0.93 1.17
} -returnCodes error -result {gain: the leg must range over positive values, not 0.45e-12 to 0.45e-12}

test gain-6 {the bits of a code, least significant first} -body {
    gain::bits 19 5
} -result {1 1 0 0 1}

test gain-7 {a code past the width fails} -body {
    gain::bits 32 5
} -returnCodes error -result {gain: code '32' is not a code of 5 bits}

test gain-8 {the VCTRL points run from 0 to VDD} -body {
    set points [gain::points 1.08 12]
    list [llength $points] [lindex $points 0] [lindex $points 6] [lindex $points end]
} -result {13 0.0000 0.5400 1.0800}

test gain-9 {a sweep of one step fails} -body {
    gain::points 1.2 1
} -returnCodes error -result {gain: the VCTRL sweep needs 2 or more steps, not '1'}

# ============================================================================
# DC error
# ============================================================================

proc gain_error_row {corner inn vx} {
    return [dict create corner $corner inn_off $inn inn_ir $inn vx_off $vx]
}

test gain-10 {an INN error just past 20 mV fails, naming the corner} -body {
    gain::check_errors [list [gain_error_row tt 1e-3 1e-3] [gain_error_row ff_hot 20.01e-3 1e-3]] 20e-3
} -returnCodes error -result {gain: DC error past 20.0 mV: inn_off = 20.01 mV at ff_hot, inn_ir = 20.01 mV at ff_hot}

test gain-11 {a VX error just past 20 mV fails in the other order of corners} -body {
    gain::check_errors [list [gain_error_row ss_cold 1e-3 20.01e-3] [gain_error_row tt 1e-3 1e-3]] 20e-3
} -returnCodes error -result {gain: DC error past 20.0 mV: vx_off = 20.01 mV at ss_cold}

test gain-12 {errors just under 20 mV pass} -body {
    gain::check_errors [list [gain_error_row tt 19.99e-3 19.99e-3]] 20e-3
} -result {}

test gain-13 {a garbled error fails} -body {
    gain::check_errors [list [gain_error_row tt abc 1e-3]] 20e-3
} -returnCodes error -result {gain: DC error inn_off 'abc' at tt is not a number}

test gain-14 {no corners fail the error check} -body {
    gain::check_errors {} 20e-3
} -returnCodes error -result {gain: no corners to check the DC error at}

# ============================================================================
# Runs
# ============================================================================

test gain-15 {the measured C2 of every code rises, in steps of at most 2% of the tt code's} -body {
    set tt [limits::corner $gain_table tt]
    lassign [gain::bank_run gain_15 $gain_size $tt 2] measured
    trim::check_monotonic $measured
    set c2 [lindex $measured [dict get $gain_size gain.tt_code]]
    set largest 0
    for {set code 1} {$code < [llength $measured]} {incr code} {
        set largest [expr {max($largest, [lindex $measured $code] - [lindex $measured [expr {$code - 1}]])}]
    }
    expr {$largest / $c2 <= 0.02 ? "holds" : "largest step [expr {$largest / $c2}]"}
} -result holds

# Closed-loop gain OUT/INP of the amplifier with the gain network at tt, the
# tt code and mid VCTRL, at 25 kHz.
proc gain_closed {name size} {
    set tt [limits::corner $::gain_table tt]
    set vdd [dict get $tt vdd]
    set code [dict get $size gain.tt_code]
    set width [llength [dict get $size gain.bit_sides]]
    set bits [lmap i [netlist::range $width] {string cat tg $i}]
    set lines [list [netlist::wien_ref $size alosize] [netlist::wien_bias $size alosize] \
        [netlist::wien_amp $size alosize] [netlist::wien_gain $size alosize] \
        "vdd   vdd 0 {vdd}" \
        "xref  vdd 0 tap1 vcm tap3 wien_ref" \
        "xbias vdd 0 tap1 vbp pr_fb pr_inp wien_bias" \
        "xamp  vdd 0 inp inn out vbp wien_amp" \
        "xgain vdd 0 out inn inp vcm vctrl [join $bits] pr_fb pr_inp wien_gain" \
        "vctrl vctrl 0 [lindex [gain::points $vdd 12] 6]" \
        "einp  inp vs vcm 0 1" \
        "vs    vs 0 dc 0 ac 1"]
    foreach bit $bits value [gain::bits $code $width] {
        lappend lines "v$bit $bit 0 [expr {$value ? $vdd : 0}]"
    }
    lappend lines ".option gmin=1e-15" [format ".nodeset v(vbp)=%.3f v(inn)=%.3f v(out)=%.3f" [expr {$vdd - 0.35}] [expr {$vdd / 2}] [expr {$vdd / 2}]] \
        ".control" "ac lin 1 25e3 25e3" "let g = abs(v(out) / v(inp))" {echo "g = $&g"} ".endc"
    return [dict get [ngspice::run $name [join $lines "\n"] g -corner $tt] g]
}

# The amplifier's open-loop gain at 25 kHz is about 35 at 90 degrees, so its
# error in the magnitude of a gain of 3 is about 0.4%. The pseudo-resistor
# from OUT to INN adds a few fF to the leg, which this formula leaves out.
test gain-16 {OUT/INP at mid VCTRL is 1 + C2/(C1 + Cvar) within 1%, with Cvar from the C-V sweep} -body {
    set tt [limits::corner $gain_table tt]
    set code [dict get $gain_size gain.tt_code]
    lassign [gain::bank_run gain_16_bank $gain_size $tt 12] measured
    set c2 [lindex $measured $code]
    set cv [gain::cv_study [dict replace $gain_spec gain.vctrl_steps 12] $gain_table $gain_size tt]
    set column [dict get {hvp 1 svar 2} [dict get $gain_size gain.varactor]]
    set cvar [expr {[lindex [lindex [dict get $cv tt rows] 6] $column] * [dict get $gain_size gain.var_units]}]
    set cb [lindex [passive::cmim_run gain_16_cb [dict get $gain_size load.cb_side] $tt] 0]
    set hand [gain::formula $c2 [gain::series $cvar $cb]]
    set sim [gain_closed gain_16 $gain_size]
    expr {abs($sim / $hand - 1) < 0.01 ? "agrees" : "simulated $sim, formula $hand"}
} -result agrees

test gain-16a {OUT/INP at mid VCTRL is 1 + C2/Cleg within 1%, with the leg measured in the cell} -body {
    set tt [limits::corner $gain_table tt]
    lassign [gain::bank_run gain_16a_bank $gain_size $tt 12] measured leg
    set hand [gain::formula [lindex $measured [dict get $gain_size gain.tt_code]] [lindex $leg 6]]
    set sim [gain_closed gain_16a $gain_size]
    expr {abs($sim / $hand - 1) < 0.01 ? "agrees" : "simulated $sim, formula $hand"}
} -result agrees

test gain-16b {the inverted network of the first plan, C2 in the leg, gives the reciprocal and fails the formula} -body {
    set tt [limits::corner $gain_table tt]
    lassign [gain::bank_run gain_16b_bank $gain_size $tt 12] measured leg
    set c2 [lindex $measured [dict get $gain_size gain.tt_code]]
    set inverted [gain::formula [lindex $leg 6] $c2]
    set sim [gain_closed gain_16b $gain_size]
    expr {abs($sim / $inverted - 1) > 0.5 ? "caught" : "simulated $sim, inverted formula $inverted"}
} -result caught

# The design target asks for 0.02 of margin on both loop-gain limits at the
# margin-rule pick, which the bisection finds (tests gain-20 and gain-21).
foreach {index corner} {17 ss_cold 18 ss_cold_fast_rc} {
    test gain-$index "the picked code holds the design target at $corner" -body {
        set last [expr {(1 << [llength [dict get $gain_size gain.bit_sides]]) - 1}]
        set study [gain::bisect_study gain_$index $gain_size $gain_table [list $corner] $last 12 0.95 1.15]
        set loop [gain::loop_table $study $corner]
        set pick [trim::best $loop [dict keys $loop] 0.95 1.15]
        expr {[dict get $pick least] <= [dict get $gain_spec gain.target_low]
              && [dict get $pick greatest] >= [dict get $gain_spec gain.target_high]
              ? "holds" : "code [dict get $pick code]: [dict get $pick least] to [dict get $pick greatest]"}
    } -result holds
}

test gain-19 {a loop table written by the study reads back through the pick rule's reader} -body {
    set study [dict create tt [dict create 3 {{0.0 0.91 21000} {0.6 1.18 21100}} 4 {{0.0 0.93 21000} {0.6 1.2 21100}}]]
    gain::write_table build/test_runs/gain_19/loop_tt.tsv $study tt
    trim::read_loop build/test_runs/gain_19/loop_tt.tsv
} -result {3 {{0.0 0.91} {0.6 1.18}} 4 {{0.0 0.93} {0.6 1.2}}}

# ============================================================================
# Bisection of the margin rule
# ============================================================================

# Stand-in for the loop runs: at each corner the loop gain rises by 0.01 a
# code from the corner's offset, and spans 0.22 over VCTRL. The margin rule
# on 0.95 and 1.15 balances where the least loop gain is 0.94, so an offset
# of 0.703 picks code 24 and one of 0.8037 code 14.
set gain_offsets {tt 0.703 ss_cold 0.8037 ff_hot 0.9337 ff_hot_low 0.6363}
proc gain_fake_plan {label size table plan steps} {
    global gain_offsets gain_visits
    set study [dict create]
    foreach {name codes} $plan {
        foreach code $codes {
            set least [expr {[dict get $gain_offsets $name] + 0.01 * $code}]
            dict set study $name $code [list [list 0.0 $least 25000] [list 1.2 [expr {$least + 0.22}] 25000]]
            dict lappend gain_visits $name $code
        }
    }
    return $study
}

# The bisection's pick and its count of visited codes at each corner.
proc gain_bisect {corners} {
    global gain_visits
    set gain_visits [dict create]
    rename ::gain::plan_study ::gain::plan_study_runs
    rename ::gain_fake_plan ::gain::plan_study
    try {
        set study [gain::bisect_study gain_fake {} {} $corners 31 12 0.95 1.15]
    } finally {
        rename ::gain::plan_study ::gain_fake_plan
        rename ::gain::plan_study_runs ::gain::plan_study
    }
    set picks {}
    foreach name $corners {
        set loop [gain::loop_table $study $name]
        lappend picks $name [dict get [trim::best $loop [dict keys $loop] 0.95 1.15] code] \
            [llength [lsort -unique [dict get $gain_visits $name]]]
    }
    return $picks
}

# The full scan of the same stand-in, for comparison.
proc gain_scan {name} {
    set loop [dict create]
    for {set code 0} {$code <= 31} {incr code} {
        set least [expr {[dict get $::gain_offsets $name] + 0.01 * $code}]
        dict set loop $code [list [list 0.0 $least] [list 1.2 [expr {$least + 0.22}]]]
    }
    return [dict get [trim::best $loop [dict keys $loop] 0.95 1.15] code]
}

test gain-20 {the bisection picks the full scan's code at two corners, in both orders, visiting at most 7 codes} -body {
    list [gain_bisect {tt ss_cold}] [gain_bisect {ss_cold tt}] [gain_scan tt] [gain_scan ss_cold]
} -result {{tt 24 7 ss_cold 14 7} {ss_cold 14 7 tt 24 7} 24 14}

# From below the bisection visits 0, 31, 15, 7, 3 and 1, from above 0, 31,
# 15, 23, 27, 29 and 30.
test gain-21 {the bisection finds picks next to either end of the codes} -body {
    list [gain_bisect {ff_hot ff_hot_low}] [gain_scan ff_hot] [gain_scan ff_hot_low]
} -result {{ff_hot 1 6 ff_hot_low 30 7} 1 30}
