# ----------------------------------------------------------------------------
# divider.test   sizing of the divider stack and VCM bypass
# ----------------------------------------------------------------------------

set spec  [spec::read spec/wien_osc.tcl]
set table [limits::read signoff/wien_osc.limits.toml]
set tt    [limits::corner $table tt]

# ============================================================================
# Picks
# ============================================================================

set close {{1 2 4 8} {0.299 0.600 0.901}}
set far   {{1 2 3 4} {0.285 0.574 0.878}}

test divider-1 {best takes the least worst error, one order} -body {
    lrange [divider::best [list $close $far] {0.3 0.6 0.9}] 0 0
} -result {{1 2 4 8}}

test divider-2 {best takes the least worst error, other order} -body {
    lrange [divider::best [list $far $close] {0.3 0.6 0.9}] 0 0
} -result {{1 2 4 8}}

test divider-3 {best breaks a tie by the fewer units} -body {
    lindex [divider::best {{{1 3 6 9} {0.3 0.6 0.9}} {{1 2 4 8} {0.3 0.6 0.9}}} {0.3 0.6 0.9}] 0
} -result {1 2 4 8}

test divider-4 {best with no candidates fails} -body {
    divider::best {} {0.3 0.6 0.9}
} -returnCodes error -result {divider: no candidate stacks to choose from}

test divider-5 {best with a short tap list fails} -body {
    divider::best {{{1 2 4 8} {0.3 0.6}}} {0.3 0.6 0.9}
} -returnCodes error -result {divider: candidate 1 2 4 8 has 2 taps, not 3}

test divider-6 {shortest takes the shortest length within the target, one order} -body {
    divider::shortest {{40 45e-9} {45 39e-9} {50 35e-9}} 40e-9
} -result {45 39e-9}

test divider-7 {shortest takes the shortest length within the target, other order} -body {
    divider::shortest {{50 35e-9} {45 39e-9} {40 45e-9}} 40e-9
} -result {45 39e-9}

test divider-8 {shortest with every length just past the target fails} -body {
    divider::shortest {{40 40.1e-9} {45 40.01e-9}} 40e-9
} -returnCodes error -result {divider: no length holds the current within 40 nA; the least is 40.01 nA at 45 um}

test divider-9 {shortest with a garbled current fails} -body {
    divider::shortest {{40 abc}} 40e-9
} -returnCodes error -result {divider: current 'abc' at length 40 is not a number}

test divider-10 {a current just past the 50 nA limit is refused} -body {
    divider::check_budget 50.1e-9 50e-9 ff_hot
} -returnCodes error -result {divider: the branch current at ff_hot is 50.1 nA, past the limit of 50 nA}

test divider-11 {a current just within the 50 nA limit passes} -body {
    divider::check_budget 49.9e-9 50e-9 ff_hot
} -result {}

test divider-12 {a garbled current is refused} -body {
    divider::check_budget {} 50e-9 ff_hot
} -returnCodes error -result {divider: can't compare current '' with limit '50e-9'}

test divider-13 {tiles take the least tile capacitance, one order} -body {
    divider::tiles 50e-12 {{tt 3.5e-12} {ss_cold 3.4e-12} {ff_hot 3.6e-12}}
} -result {15 ss_cold 3.4e-12}

test divider-14 {tiles take the least tile capacitance, other order} -body {
    divider::tiles 50e-12 {{ff_hot 3.6e-12} {ss_cold 3.4e-12} {tt 3.5e-12}}
} -result {15 ss_cold 3.4e-12}

test divider-15 {tiles round up just past a whole count} -body {
    list [lindex [divider::tiles 50e-12 {{tt 5e-12}}] 0] [lindex [divider::tiles 50.01e-12 {{tt 5e-12}}] 0]
} -result {10 11}

test divider-16 {tiles with a garbled capacitance fail} -body {
    divider::tiles 50e-12 {{tt 0}}
} -returnCodes error -result {divider: tile capacitance '0' at tt is not a positive number}

# ============================================================================
# Hand calculation
# ============================================================================

# Slope factor n of the unit device from its slope in deep weak inversion.
proc slope_factor {length} {
    set body [join [list \
        "vd d 0 0.3" \
        "vg g 0 0" \
        "x1 d g 0 0 sg13_lv_nmos w=0.15u l=${length}u ng=1" \
        ".control" \
        "dc vg 0 0.1 0.1" \
        "let id = -i(vd)" \
        "let n = 0.1 / (0.025865 * ln(id\[1\] / id\[0\]))" \
        "echo \"n = \$&n\"" \
        ".endc"] "\n"]
    return [dict get [ngspice::run slope_factor $body n -corner {process tt temp 27 vdd 0.6}] n]
}

# Lowest tap of four stacked diode-connected devices in weak inversion,
# bodies at ground: each V(k)/n - V(k-1) + Ut ln(W(k)/W(1)) equals V(1)/n.
proc hand_tap {vdd widths n} {
    set ut 0.025865
    set w1 [lindex $widths 0]
    set sum $vdd
    set power [expr {$n ** 3}]
    foreach w [lrange $widths 1 end] {
        set sum [expr {$sum + $power * $ut * log($w / $w1)}]
        set power [expr {$power / $n}]
    }
    return [expr {$sum / (1 + $n + $n ** 2 + $n ** 3)}]
}

set n [slope_factor 45]
set corner_low {process tt temp 27 vdd 0.6}

test divider-17 {the sized stack's tap agrees with the hand calculation at 0.6 V} -body {
    set size [size::read build/size/wien_osc.tcl]
    set simulated [dict get [divider::point hand_sized [dict get $size ref.mult] 0.15 [dict get $size ref.l] $corner_low] t1]
    set hand [hand_tap 0.6 [dict get $size ref.widths] $n]
    expr {abs($simulated / $hand - 1) < 0.10 ? "agrees" : "simulated $simulated, hand $hand"}
} -result agrees

test divider-18 {the stack in reversed order misses the hand calculation} -body {
    set simulated [dict get [divider::point hand_reversed {8 4 2 1} 0.15 45 $corner_low] t1]
    set hand [hand_tap 0.6 {0.15 0.3 0.6 1.2} $n]
    expr {abs($simulated / $hand - 1) > 0.10}
} -result 1

# The hand calculation takes one slope factor for all four devices and no
# narrow-width shift, so it can't resolve a swap of the two lowest devices,
# which moves TAP1 by about 5% at 0.6 V. This case fails and is a listed miss.
test divider-adjacent-swap {two adjacent devices in swapped order miss the hand calculation} -body {
    set simulated [dict get [divider::point hand_swapped {2 1 4 8} 0.15 45 $corner_low] t1]
    set hand [hand_tap 0.6 {0.15 0.3 0.6 1.2} $n]
    expr {abs($simulated / $hand - 1) > 0.10}
} -result 1

test divider-19 {the slope factor lies in the range of a bulk MOS} -body {
    expr {$n > 1.05 && $n < 1.6}
} -result 1

# ============================================================================
# Sizing
# ============================================================================

test divider-20 {the committed specification sizes to taps within 5 mV at tt} -body {
    set result [divider::size $spec $table]
    set errors [lmap tap [dict get $result taps] target {0.3 0.6 0.9} {expr {abs($tap - $target) < 0.005}}]
    list [dict get $result mult] $errors [expr {[dict get $result current] < 40e-9}]
} -result {{1 2 4 8} {1 1 1} 1}

test divider-21 {a specification whose only length passes the current target is refused} -body {
    divider::size [spec::parse [spec_with divider.lengths {{20}}] case] $table
} -returnCodes error -match glob -result {divider: no length holds the current within 40 nA; the least is * at 20 um}

# ============================================================================
# Bypass tile
# ============================================================================

set tile [divider::tile_run tile_tt $spec $tt]

test divider-22 {the MIM of a tile agrees with 1.5 fF/um2 times its area} -body {
    set hand [expr {1.5e-15 * [dict get $spec bypass.cap_w] * [dict get $spec bypass.cap_l]}]
    expr {abs([dict get $tile c_cap] / $hand - 1) < 0.03}
} -result 1

# The charge drawn by a 20 mV ramp around VDD/2 gives the MOS capacitance
# a second way, from a transient run.
test divider-23 {the MOS of a tile agrees with a transient charge measurement} -body {
    set body [join [list \
        "vtap tap 0 pwl(0 0.59 10u 0.61)" \
        "xmos 0 tap 0 0 sg13_hv_pmos w=[dict get $spec bypass.mos_w]u l=[dict get $spec bypass.mos_l]u ng=1" \
        ".control" \
        "tran 0.05u 10u" \
        "meas tran i_mid avg i(vtap) from=4u to=6u" \
        "let c_ramp = abs(i_mid) / (0.02 / 10e-6)" \
        "echo \"c_ramp = \$&c_ramp\"" \
        ".endc"] "\n"]
    set ramp [dict get [ngspice::run tile_ramp $body c_ramp -corner $tt] c_ramp]
    expr {abs([dict get $tile c_mos] / $ramp - 1) < 0.03 ? "agrees" : "ac [dict get $tile c_mos], ramp $ramp"}
} -result agrees

test divider-24 {the width ratios agree with a swept run of the two lowest devices} -body {
    set ratios [divider::width_ratios ratios_check {1 2 4 8} 0.15 45 $tt]
    set body [join [list \
        "vd1 d1 0 0.3" "vd2 d2 0 0.3" "vg g 0 0" \
        "x1 d1 g 0 0 sg13_lv_nmos w=0.15u l=45u ng=1" \
        "x2 d2 g 0 0 sg13_lv_nmos w=0.3u l=45u ng=1" \
        ".control" "dc vg 0 0.1 0.05" \
        "let share = i(vd2)\[2\] / i(vd1)\[2\]" \
        "echo \"share = \$&share\"" ".endc"] "\n"]
    set share [dict get [ngspice::run ratios_sweep $body share -corner $tt] share]
    list [lindex $ratios 0] [expr {abs([lindex $ratios 1] / $share - 1) < 0.01}]
} -result {1.0 1}
