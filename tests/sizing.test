# ----------------------------------------------------------------------------
# sizing.test   Wien R and C, kit passives and the bias cell
# ----------------------------------------------------------------------------

set spec    [spec::read spec/wien_osc.tcl]
set table   [limits::read signoff/wien_osc.limits.toml]
set tt      [limits::corner $table tt]
set sized   [size::read build/size/wien_osc.tcl]
set pi      [expr {acos(-1)}]

# ============================================================================
# Wien R and C
# ============================================================================

test sizing-1 {C for 25 kHz at 2 MOhm against the hand value 3.1831 pF} -body {
    format %.4f [expr {[wien::capacitance 25e3 2e6] * 1e12}]
} -result 3.1831

test sizing-2 {the paper's pair gives 26.57 kHz} -body {
    format %.2f [expr {[wien::frequency 1e6 5.99e-12] / 1e3}]
} -result 26.57

test sizing-3 {a zero or garbled frequency or resistance fails} -body {
    list [catch {wien::capacitance 0 2e6} a] $a [catch {wien::frequency 2e6 3p} b] $b
} -result {1 {wien: frequency '0' is not a positive number} 1 {wien: capacitance '3p' is not a positive number}}

test sizing-4 {the sized rhigh and cap_cmim give 2 MOhm and 3.183 pF in a second run, and the notes print 26.57 kHz} -body {
    set wien [wien::size $spec $tt]
    set r [lindex [passive::rhigh_run sizing_4_r [dict get $wien r_w] [list [dict get $wien r_l]] $tt] 0]
    set c [lindex [passive::cmim_run sizing_4_c [list [dict get $wien c_side]] $tt] 0]
    list [expr {abs($r / 2e6 - 1) < 0.005}] [expr {abs($c / 3.1831e-12 - 1) < 0.005}] \
        [llength [lsearch -all [dict get $wien notes] {*gives 26.57 kHz*}]]
} -result {1 1 1}

# ============================================================================
# Kit passives
# ============================================================================

test sizing-5 {a resistance just below the contact offset fails} -body {
    passive::line_length 999 3000 1000
} -returnCodes error -result {passive: 999 ohm is below the contact resistance of 1000 ohm}

test sizing-6 {a garbled slope fails} -body {
    passive::line_length 2e6 abc 1000
} -returnCodes error -result {passive: resistance per um 'abc' is not a positive number}

test sizing-7 {a pure area capacitance of 1.5 fF/um2 gives the hand side sqrt(2000) um for 3 pF} -body {
    passive::square_side 3e-12 10 40 150e-15 2400e-15
} -result 44.720

test sizing-8 {two equal fit sides fail} -body {
    passive::square_side 3e-12 10 10 150e-15 150e-15
} -returnCodes error -result {passive: the two fit sides are equal}

test sizing-9 {a zero fit point fails} -body {
    passive::square_side 3e-12 10 40 0 2400e-15
} -returnCodes error -result {passive: fit point '0' is not a positive number}

# ============================================================================
# Bias core
# ============================================================================

test sizing-10 {the core formula against its hand value, n Ut ln(4) / 1 MOhm at 27 C} -body {
    format %.3f [expr {[bias::core_current 4 1e6 27 1.3] * 1e9}]
} -result [format %.3f [expr {1.3 * 1.380649e-23 * 300.15 / 1.602176634e-19 * log(4) / 1e6 * 1e9}]]

test sizing-11 {a mirror ratio of 1 fails} -body {
    bias::core_current 1 1e6 27
} -returnCodes error -result {bias: the mirror ratio 1 must exceed 1}

test sizing-12 {a garbled resistance fails} -body {
    bias::core_current 4 1M 27
} -returnCodes error -result {bias: resistance '1M' is not a positive number}

# Rb of the sized core from a run of the bare resistor, and the core current
# from a run of the cell.
set rb [lindex [passive::rhigh_run sizing_rb [dict get $sized bias.rb_w] [list [dict get $sized bias.rb_l]] $tt] 0]
set core [dict get [bias::op_run sizing_core $sized $tt] i_core]

test bias-ideal-formula {the core current at tt agrees with Ut ln(K) / Rb within 15%} -body {
    set hand [bias::core_current [dict get $sized bias.k] $rb [dict get $tt temp]]
    expr {abs($core / $hand - 1) < 0.15 ? "agrees" : "simulated [format %.4g $core], hand [format %.4g $hand]"}
} -result agrees

test sizing-13 {the core current at tt agrees with n Ut ln(K) / Rb within 15%, n from the gm/ID table's slope} -body {
    set nmos [gmid::table $tt nmos [dict get $spec gmid.lengths] [dict get $spec gmid.step]]
    set n [gmid::slope_factor $nmos [dict get $sized bias.n_l] 0.1 0.2]
    set hand [bias::core_current [dict get $sized bias.k] $rb [dict get $tt temp] $n]
    expr {abs($core / $hand - 1) < 0.15 ? "agrees" : "simulated [format %.4g $core], hand [format %.4g $hand], n $n"}
} -result agrees

test sizing-14 {a core current of zero is the zero-current state and fails} -body {
    bias::check_started {i_core 0} tt
} -returnCodes error -result {bias: the operating point at tt has a core current of '0' A, the zero-current state}

test sizing-15 {a core current of 1 nA passes the start check} -body {
    bias::check_started {i_core 1e-9} tt
} -result {}

test sizing-16 {a target that one run can't reach fails when the count of runs is spent} -body {
    set saved $bias::rounds
    set bias::rounds 1
    set failed [catch {bias::trim_rb $sized [expr {$core * 1.1}] $tt} message]
    set bias::rounds $saved
    list $failed [string match {bias: the core current did not settle within 2.0% of * in 1 runs (last *)} $message]
} -result {1 1}

test sizing-27 {a target that needs an Rb under 1 um fails before it is run} -body {
    bias::trim_rb $sized 1e-3 $tt
} -returnCodes error -match glob -result {bias: the core current of 1 mA would need Rb of l = * um, under 1 um}

# ============================================================================
# Pseudo-resistor outputs
# ============================================================================

# The reactance of 2 pF at 25 kHz is 3.183 MOhm, so 30 times is 95.5 MOhm.
# The resistances below are chosen around it.
set x2p  [expr {1.0 / (2 * $pi * 25e3 * 2e-12)}]
set r30  [expr {30 * $x2p}]
set short [list 100 [list tt [expr {$r30 * 0.999}] 1.0 hot [expr {$r30 * 2}] 1.0]]
set long  [list 200 [list tt [expr {$r30 * 2}] 1.0 hot [expr {$r30 * 1.001}] 1.0]]

test sizing-17 {the pick takes the shortest length that holds at every corner, one order} -body {
    lindex [gain::pr_pick [list $short $long] 2e-12 30 1.0] 0
} -result 200

test sizing-18 {the pick takes the shortest length that holds at every corner, other order} -body {
    lindex [gain::pr_pick [list $long $short] 2e-12 30 1.0] 0
} -result 200

test sizing-19 {the pick names the corner that binds} -body {
    lindex [gain::pr_pick [list $long] 2e-12 30 1.0] 2
} -result hot

test sizing-20 {a resistance just below the limit at one corner leaves no length} -body {
    gain::pr_pick [list $short] 2e-12 30 1.0
} -returnCodes error -result {gain: no length up to 100 um holds the resistance at 30 times the leg's reactance at every corner (at the longest, 29.97 times at tt)}

test sizing-21 {a garbled resistance fails} -body {
    gain::pr_pick [list {100 {tt abc 1.0}}] 2e-12 30 1.0
} -returnCodes error -result {gain: corner tt at length 100 has 'abc', not a positive number}

test sizing-22 {an incomplete set of corner points fails} -body {
    gain::pr_pick [list {100 {tt 1e8}}] 2e-12 30 1.0
} -returnCodes error -result {gain: length 100 has no whole set of corner points}

test sizing-23 {no lengths fail} -body {
    gain::pr_pick {} 2e-12 30 1.0
} -returnCodes error -result {gain: no lengths to size the pseudo-resistor from}

test sizing-23a {a capacitance of cap bcs raises the reactance and lowers the share} -body {
    set entry [list 100 [list tt [expr {$r30 * 1.05}] 0.9]]
    gain::pr_pick [list $entry] 2e-12 30 1.0
} -returnCodes error -match glob -result {*at the longest, 28.35 times at tt)}

# ============================================================================
# Input pair
# ============================================================================

test sizing-24 {an input device just past the gate-area limit fails} -body {
    amp::check_area 10.01 1 10
} -returnCodes error -result {amp: the input device of 10.01 x 1 um has 10.01 um2 of gate, past 10 um2}

test sizing-25 {an input device just within the gate-area limit passes} -body {
    amp::check_area 9.99 1 10
} -result 9.99

test sizing-26 {a garbled width fails} -body {
    amp::check_area 1u 1 10
} -returnCodes error -result {amp: gate size '1u' is not a positive number}

# ============================================================================
# Output drive
# ============================================================================

test sizing-28 {the Wien load alone at 0.3 V and 2 MOhm is the plan's 71 nA peak} -body {
    set both [amp::load_peak 0.3 25e3 2e6 1e-12]
    set gain [expr {2 * $pi * 25e3 * 1e-12 * 0.3}]
    format %.1f [expr {($both - $gain) * 1e9}]
} -result 70.7

test sizing-29 {a source current just below the peak load fails} -body {
    amp::check_drive {{tt 2e-7 1e-7} {ss_cold 0.999e-7 1e-7}}
} -returnCodes error -result {amp: at ss_cold the second stage sources 99.9 nA, less than the peak load of 100 nA}

test sizing-30 {the least drive ratio is found in either order} -body {
    list [amp::check_drive {{tt 3e-7 1e-7} {ss_cold 1.3e-7 1e-7}}] \
        [amp::check_drive {{ss_cold 1.3e-7 1e-7} {tt 3e-7 1e-7}}]
} -result {{ss_cold 1.3} {ss_cold 1.3}}

test sizing-31 {a garbled drive current fails} -body {
    amp::check_drive {{tt abc 1e-7}}
} -returnCodes error -result {amp: drive current 'abc' at tt is not a positive number}

test sizing-32 {no corners fail the drive check} -body {
    amp::check_drive {}
} -returnCodes error -result {amp: no corners to check the output drive at}
