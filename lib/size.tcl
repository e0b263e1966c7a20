# ----------------------------------------------------------------------------
# size.tcl   size file of every device value
# ----------------------------------------------------------------------------

package provide alosize::size 1.0

namespace eval size {
    variable keys {
        ref.unit_w ref.l ref.mult ref.widths
        ref.bypass.mos_w ref.bypass.mos_l ref.bypass.cap_w ref.bypass.cap_l ref.bypass.tiles
        wien.r_w wien.r_l wien.c_side load.leg_side load.cb_side load.cb_units load.cb_unit_side
        bias.n_w bias.n_l bias.k bias.p_w bias.p_l bias.rb_w bias.rb_l
        bias.pr_w bias.pr_l bias.su_w bias.su_l bias.su_leak_l bias.su_inv_w bias.su_inv_l
        amp.tail_m amp.source_m amp.second_m amp.in_w amp.in_l amp.load_w amp.load_l
        amp.cc_side amp.rz_w amp.rz_l
        gain.varactor gain.var_units gain.var_w gain.var_l gain.var_nx gain.c2_side gain.bit_sides
        gain.tt_code gain.switch_w gain.switch_l gain.pr_w gain.pr_replica_w gain.pr_replica_l
        gain.pr_l gain.lpf_w gain.lpf_l gain.lpf_units gain.lpf_side gain.vx_w gain.vx_l
        wien.unit_side wien.fixed_units wien.coarse_units wien.fine_bits wien.coarse_bits
        wien.switch_w wien.switch_l
    }
    variable words {gain.varactor}
    variable counts {gain.tt_code load.cb_units gain.lpf_units wien.fixed_units wien.coarse_units wien.fine_bits wien.coarse_bits}
}

# ============================================================================
# Sizing
# ============================================================================

proc size::run {spec table} {
    package require alosize::divider
    set corners [limits::corners $table]
    set stack [divider::size $spec $table]
    set bypass [divider::bypass $spec $table $corners]
    set size [dict create \
        ref.unit_w       [dict get $spec divider.unit_w] \
        ref.l            [dict get $stack length] \
        ref.mult         [dict get $stack mult] \
        ref.widths       [dict get $stack widths] \
        ref.bypass.mos_w [dict get $spec bypass.mos_w] \
        ref.bypass.mos_l [dict get $spec bypass.mos_l] \
        ref.bypass.cap_w [dict get $spec bypass.cap_w] \
        ref.bypass.cap_l [dict get $spec bypass.cap_l] \
        ref.bypass.tiles [dict get $bypass tiles] \
        layout.segment_l [dict get $spec layout.segment_l] \
        layout.cmim_side_max [dict get $spec layout.cmim_side_max]]
    set notes [list "divider stack" {*}[dict get $stack notes] "" "VCM bypass" {*}[dict get $bypass notes]]

    # gm/ID tables
    set lengths [dict get $spec gmid.lengths]
    foreach key {bias.core_l bias.mirror_l amp.input_l amp.load_l} {
        if {[dict get $spec $key] ni $lengths} {
            error "size: $key of [dict get $spec $key] um is not a length of the gm/ID tables ($lengths)"
        }
    }
    set tables [dict create]
    foreach name $corners {
        foreach device {nmos pmos} {
            dict set tables $name $device \
                [gmid::table [limits::corner $table $name] $device $lengths [dict get $spec gmid.step]]
        }
    }
    set design [dict get $spec bias.design_corner]
    set cold   [dict get $spec amp.headroom_corner]
    lappend notes "" "gm/ID tables" [format "sg13_lv_nmos and sg13_lv_pmos at %s, L = %s um, VGS in steps of %g V, VDS = VDD/2" \
        [join $corners ", "] [join $lengths ", "] [dict get $spec gmid.step]]
    foreach device {nmos pmos} {
        set peaks [lmap l $lengths {format %.1f [gmid::peak [dict get $tables $design $device] $l]}]
        lappend notes [format "greatest gm/ID of sg13_lv_%s at %s: %s /V" $device $design [join $peaks " "]]
    }

    # Wien network
    set wien [wien::size $spec [limits::corner $table $design]]
    dict set size wien.r_w       [dict get $wien r_w]
    dict set size wien.r_l       [dict get $wien r_l]
    dict set size wien.c_side    [dict get $wien c_side]
    lappend notes "" "Wien network" {*}[dict get $wien notes]

    # bias cell
    set bias [bias::size $spec $table $corners \
        [dict get $tables $design nmos] [dict get $tables $design pmos] $size]
    set size [dict merge $size [dict get $bias size]]
    lappend notes "" "bias cell" {*}[dict get $bias notes]

    # amplifier
    set amp [amp::size $spec $table $size [dict get $tables $design nmos] [dict get $tables $design pmos] \
        [dict get $tables $cold nmos] [dict get $tables $cold pmos] [dict get $spec bias.core_current]]
    set size [dict merge $size [dict get $amp size]]
    lappend notes "" "amplifier" {*}[dict get $amp notes]

    # gain network, and the amplifier's load from it
    lassign [gain::size $spec $table $size $corners] size study gain_notes
    lappend notes "" "gain network" {*}$gain_notes
    set greatest [expr {[dict get $size gain.var_units] * [lindex [gain::cv_range $study \
        [dict get $spec gain.design_corner] [dict get $size gain.varactor]] 1]}]
    dict set size load.leg_side [passive::cmim_side size_load_leg $greatest [limits::corner $table $design]]
    lappend notes [format "amplifier load: Cb and a cap_cmim of %s um square for the varactor's greatest %.3g pF at %s" \
        [dict get $size load.leg_side] [expr {$greatest * 1e12}] [dict get $spec gain.design_corner]]

    # Wien trim banks
    lassign [wien::bank $spec $table $size $corners] bank bank_notes
    set size [dict merge $size $bank]
    lappend notes "" "Wien trim banks" {*}$bank_notes

    # current budget
    set limit [dict get [limits::spec $table supply_current] max]
    lassign [amp::budget $spec $table $size $corners] rows faulted
    lappend notes "" "current budget (static, divider, bias and amplifier as a follower at VCM)" \
        {*}[amp::budget_notes $rows $faulted [dict get $spec amp.fault_corner] $limit]
    lappend notes "" [format "output drive at an amplitude of %g V" [dict get $spec amp.amplitude]] \
        {*}[amp::drive $spec $table $size $rows]
    return [list $size $notes]
}

# ============================================================================
# File
# ============================================================================

proc size::text {size notes source} {
    set lines [list \
        "# [string repeat - 76]" \
        "# wien_osc.tcl   device sizes of wien_osc with their derivation" \
        "# [string repeat - 76]" \
        "# Generated by alosize size from $source; do not edit." \
        "#"]
    foreach note $notes {
        lappend lines [string trimright "# $note"]
    }
    lappend lines "" "set size \{"
    dict for {key value} $size {
        lappend lines [format "    %-18s %s" $key [list $value]]
    }
    lappend lines "\}" ""
    return [join $lines "\n"]
}

proc size::write {path size notes source} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [text $size $notes $source]
    close $channel
}

# Reads the size file in a safe interpreter. Every key is present, every
# value a positive number, and the stack has four multipliers.
proc size::read {path} {
    variable keys
    if {![file readable $path]} {
        error "size: no size file at $path (run alosize size)"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set interp [interp create -safe]
    set failed [catch {$interp eval $text} message]
    if {!$failed} {
        set failed [catch {$interp eval {set size}} message]
        set size $message
    }
    interp delete $interp
    if {$failed} {
        error "size: $path can't be read: $message"
    }
    if {[catch {dict size $size}]} {
        error "size: $path sets size to something that is not a dict"
    }
    variable words
    variable counts
    foreach key $keys {
        if {![dict exists $size $key]} {
            error "size: $path has no $key"
        }
        set value [dict get $size $key]
        if {$key in $words} {
            if {![regexp {^[a-z]\w*$} $value]} {
                error "size: $path gives $key the value '$value', not a word"
            }
            continue
        }
        if {$key in $counts} {
            if {![string is integer -strict $value] || $value < 0} {
                error "size: $path gives $key the value '$value', not a count"
            }
            continue
        }
        foreach number $value {
            if {![string is double -strict $number] || $number <= 0} {
                error "size: $path gives $key the value '$value', not a positive number"
            }
        }
    }
    if {[llength [dict get $size ref.mult]] != 4} {
        error "size: $path gives ref.mult [llength [dict get $size ref.mult]] multipliers, not 4"
    }
    return $size
}
