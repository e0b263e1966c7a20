# ----------------------------------------------------------------------------
# bias.tcl   sizing of the constant-gm bias cell
# ----------------------------------------------------------------------------

package provide alosize::bias 1.0
package require alosize::ngspice
package require alosize::gmid
package require alosize::passive
package require alosize::netlist

namespace eval bias {
    variable rounds    4
    variable tolerance 0.02
}

# ============================================================================
# Hand formulas
# ============================================================================

# Core current of the weak-inversion constant-gm cell with its resistor in
# the source of the wide device and both bodies at VSS, I = n Ut ln(K) / Rb.
# With n = 1 this is the bulk-referenced ideal.
proc bias::core_current {k rb temp {n 1.0}} {
    foreach {what value} [list "mirror ratio" $k resistance $rb "slope factor" $n] {
        if {![string is double -strict $value] || $value <= 0} {
            error "bias: $what '$value' is not a positive number"
        }
    }
    if {$k <= 1} {
        error "bias: the mirror ratio $k must exceed 1"
    }
    return [expr {$n * [gmid::thermal_voltage $temp] * log($k) / $rb}]
}

# ============================================================================
# Runs
# ============================================================================

# Operating point of the bias cell at one corner, with its outputs held at
# half the supply. Extra lines may add devices on the VBP node, and probes
# is a dict of more figures and their expressions.
proc bias::op_run {name size corner {extra {}} {probes {}}} {
    set vdd [dict get $corner vdd]
    set lines [list [netlist::wien_ref $size alosize] [netlist::wien_bias $size alosize] \
        "vdd vdd 0 {vdd}" \
        "vref vref 0 {vdd}" \
        "xref vref 0 tap1 tap2 tap3 wien_ref" \
        "vpf pr_fb 0 {vdd/4}" \
        "vpn pr_inp 0 {vdd/4}" \
        "xb vdd 0 tap1 vbp pr_fb pr_inp wien_bias" \
        {*}$extra \
        [format ".nodeset v(vbp)=%.3f" [expr {$vdd - 0.35}]] \
        ".control" "op" \
        "let i_core = @n.xb.xmn1.nsg13_lv_nmos\[ids\]" \
        "let i_wide = @n.xb.xmn2.nsg13_lv_nmos\[ids\]" \
        "let i_total = -i(vdd)" \
        "let v_rb = v(xb.nr)" \
        "let i_hold = @n.xb.xmsl1.nsg13_lv_nmos\[ids\]" \
        "echo \"i_hold = \$&i_hold\"" \
        "echo \"i_core = \$&i_core\"" \
        "echo \"i_wide = \$&i_wide\"" \
        "echo \"i_total = \$&i_total\"" \
        "let i_pr_fb = i(vpf)" \
        "echo \"i_pr_fb = \$&i_pr_fb\"" \
        "echo \"v_rb = \$&v_rb\""]
    dict for {figure expression} $probes {
        lappend lines "let $figure = $expression" "echo \"$figure = \$&$figure\""
    }
    lappend lines ".endc"
    set values [ngspice::run $name [join $lines "\n"] \
        [list i_core i_wide i_total i_pr_fb v_rb i_hold {*}[dict keys $probes]] -corner $corner]
    check_started $values [dict get $corner name]
    return $values
}

# The operating point must not be the cell's zero-current state.
proc bias::check_started {values corner} {
    set current [dict get $values i_core]
    if {![string is double -strict $current] || $current < 1e-10} {
        error "bias: the operating point at $corner has a core current of '$current' A, the zero-current state"
    }
}

# ============================================================================
# Sizing
# ============================================================================

proc bias::size {spec table corners nmos pmos ref} {
    set design [limits::corner $table [dict get $spec bias.design_corner]]
    set temp   [dict get $design temp]
    set ut     [gmid::thermal_voltage $temp]
    set ib     [dict get $spec bias.core_current]
    set k      [dict get $spec bias.k]
    set n_l    [dict get $spec bias.core_l]
    set p_l    [dict get $spec bias.mirror_l]
    set gm_id  [dict get $spec bias.core_gm_id]
    set notes  {}

    # core and mirror units
    set n_w [gmid::device_width $nmos $n_l $gm_id $ib]
    set p_w [gmid::device_width $pmos $p_l [dict get $spec bias.mirror_gm_id] $ib]
    lappend notes [format "core NMOS unit: gm/ID %g /V at %s gives W = %s um, L = %g um; the wide device is %d units" \
        $gm_id [divider::engineering $ib A] $n_w $n_l $k]
    lappend notes [format "PMOS mirror unit: gm/ID %g /V at %s gives W = %s um, L = %g um" \
        [dict get $spec bias.mirror_gm_id] [divider::engineering $ib A] $p_w $p_l]

    # resistor from its formula, then from runs at the design corner
    set n [expr {1.0 / ($gm_id * $ut)}]
    set rb [expr {[core_current $k 1.0 $temp $n] / $ib}]
    lappend notes [format "Rb = n Ut ln(K) / Ib = %.3g MOhm with n = 1/(Ut gm/ID) = %.3f (Ut ln(K) / Ib alone gives %.3g MOhm)" \
        [expr {$rb / 1e6}] $n [expr {$ut * log($k) / $ib / 1e6}]]
    set rb_w [dict get $spec bias.rb_w]
    set rb_l [passive::rhigh_length size_bias_rb $rb $rb_w $design]

    set size [dict merge $ref [dict create \
        bias.n_w $n_w bias.n_l $n_l bias.k $k bias.p_w $p_w bias.p_l $p_l \
        bias.rb_w $rb_w bias.rb_l $rb_l \
        bias.pr_w [dict get $spec bias.pr_w] bias.pr_l [dict get $spec bias.pr_l] \
        bias.su_w [dict get $spec bias.startup_w] bias.su_l [dict get $spec bias.startup_l] \
        bias.su_leak_l [passive::snap [expr {[dict get $spec bias.startup_leak_ratio] * [dict get $ref ref.l]}]] \
        bias.su_inv_w [dict get $spec bias.startup_inv_w] bias.su_inv_l [dict get $spec bias.startup_inv_l]]]
    lappend notes [format "start-up: MSL on TAP1 is the divider's bottom device %g times longer (L = %s um), so it holds SU low with a fraction of the divider current until MSP on VBP lifts it" \
        [dict get $spec bias.startup_leak_ratio] [dict get $size bias.su_leak_l]]
    lassign [trim_rb $size $ib $design] size current round
    lappend notes [format "after %d run(s) at %s, Rb of l = %s um gives a core current of %s" \
        $round [dict get $design name] [dict get $size bias.rb_l] [divider::engineering $current A]]

    # core and output currents over the corners
    foreach name $corners {
        set values [op_run size_bias_$name $size [limits::corner $table $name]]
        lappend notes [format "at %s: core %s (%.2f of %s), start-up hold %s, each pseudo-resistor output %s" $name \
            [divider::engineering [dict get $values i_core] A] [expr {[dict get $values i_core] / $current}] \
            [dict get $design name] [divider::engineering [dict get $values i_hold] A] \
            [divider::engineering [expr {abs([dict get $values i_pr_fb])}] A]]
    }
    return [dict create size $size current $current notes $notes]
}

# Scales the resistor length until the core current at the design corner lies
# within the tolerance of the target, for a bounded count of runs.
proc bias::trim_rb {size target corner} {
    variable rounds
    variable tolerance
    for {set round 1} {$round <= $rounds} {incr round} {
        set current [dict get [op_run size_bias_rb_$round $size $corner] i_core]
        if {abs($current / $target - 1) <= $tolerance} {
            return [list $size $current $round]
        }
        set length [expr {[dict get $size bias.rb_l] * $current / $target}]
        if {$length < 1} {
            error [format "bias: the core current of %s would need Rb of l = %.3g um, under 1 um" \
                [divider::engineering $target A] $length]
        }
        dict set size bias.rb_l [passive::snap $length]
    }
    error "bias: the core current did not settle within [expr {$tolerance * 100}]% of\
           [divider::engineering $target A] in $rounds runs (last [divider::engineering $current A])"
}
