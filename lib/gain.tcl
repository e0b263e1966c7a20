# ----------------------------------------------------------------------------
# gain.tcl   varactor, C2 bank and loop study of wien_gain
# ----------------------------------------------------------------------------

package provide alosize::gain 1.0
package require alosize::ngspice
package require alosize::passive
package require alosize::netlist
package require alosize::trim

namespace eval gain {
    variable freq     25e3
    variable band     {5e3 100e3 60}
    variable group    8
    variable names    {hvp "sg13_hv_pmos in its own n-well" svar "sg13_hv_svaricap"}
}

# ============================================================================
# Helpers
# ============================================================================

# Parallel runs: ALOSIZE_JOBS, or one for each core.
proc gain::jobs {} {
    if {[info exists ::env(ALOSIZE_JOBS)]} {
        set jobs $::env(ALOSIZE_JOBS)
    } elseif {[catch {exec nproc} jobs]} {
        set jobs 1
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "gain: ALOSIZE_JOBS '$jobs' is not a count of parallel runs"
    }
    return $jobs
}

proc gain::points {vdd steps} {
    if {![string is integer -strict $steps] || $steps < 2} {
        error "gain: the VCTRL sweep needs 2 or more steps, not '$steps'"
    }
    return [lmap k [netlist::range [expr {$steps + 1}]] {format %.4f [expr {$k * $vdd / $steps}]}]
}

proc gain::reactance {c} {
    variable freq
    return [expr {1.0 / (2 * acos(-1) * $freq * $c)}]
}

# Series capacitance of the varactor with Cb.
proc gain::series {cvar cb} {
    foreach value [list $cvar $cb] {
        if {![string is double -strict $value] || $value <= 0} {
            error "gain: capacitance '$value' is not a positive number"
        }
    }
    return [expr {$cvar * $cb / ($cvar + $cb)}]
}

# Closed-loop gain of the capacitive stage, 1 + C2/(C1 + Cvar).
proc gain::formula {c2 cleg} {
    foreach value [list $c2 $cleg] {
        if {![string is double -strict $value] || $value <= 0} {
            error "gain: capacitance '$value' is not a positive number"
        }
    }
    return [expr {1 + $c2 / $cleg}]
}

# C2 that centres the ideal loop gain (1 + C2/Cl)/3 on the geometric mean of
# the target over the leg's range: (1 + C2/Cmax)(1 + C2/Cmin) = 9 low high.
proc gain::c2_centre {cmin cmax low high} {
    if {$cmin <= 0 || $cmax <= $cmin} {
        error "gain: the leg must range over positive values, not $cmin to $cmax"
    }
    set a [expr {1.0 / ($cmax * $cmin)}]
    set b [expr {1.0 / $cmax + 1.0 / $cmin}]
    set c [expr {1 - 9.0 * $low * $high}]
    return [expr {(-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a)}]
}

# ============================================================================
# C-V study
# ============================================================================

# Capacitance of one unit of each varactor at each VCTRL, as in the cell:
# the thick-oxide PMOS with its n-well on the real VCM and its gate at
# VCTRL, the svaricap with its gates on VCM and its well at VCTRL (with its
# well on VCM its model gives no number at ff and 85 C). Beside them, the
# gate current of thin-oxide devices of the same area, gate on VCM.
proc gain::cv_body {spec size points} {
    variable freq
    set var "w=[dict get $spec gain.var_w]u l=[dict get $spec gain.var_l]u ng=1"
    set svar "w=[dict get $spec gain.svar_w]u l=[dict get $spec gain.svar_l]u Nx=[dict get $spec gain.svar_nx]"
    set thin "w=[dict get $spec gain.thin_w]u l=[dict get $spec gain.thin_l]u ng=1"
    set lines [list [netlist::wien_ref $size alosize] \
        "vdd  vdd 0 {vdd}" \
        "xref vdd 0 tap1 vcm tap3 wien_ref" \
        "vgp  vcm gp 0" \
        "vxp  xp 0 dc 0 ac 1" \
        "xvp  gp xp gp gp sg13_hv_pmos $var" \
        "vgs  vcm gs 0" \
        "vxs  xs 0 dc 0 ac 1" \
        "xvs  gs xs gs 0 sg13_hv_svaricap $svar" \
        "vgt  vcm gt 0" \
        "vxt  xt 0 dc 0" \
        "xvt  xt gt xt xt sg13_lv_pmos $thin" \
        "vgn  vcm gn 0" \
        "vxn  xn 0 dc 0" \
        "xvn  xn gn xn 0 sg13_lv_nmos $thin" \
        ".control" "op" "let vcm = v(vcm)" "echo \"vcm = \$&vcm\""]
    set index 0
    foreach v $points {
        lappend lines "alter vxp dc = $v" "alter vxs dc = $v" "alter vxt dc = $v" "alter vxn dc = $v" \
            "ac lin 1 $freq $freq" \
            "let c_hvp_$index = abs(imag(i(vgp))) / (2 * pi * $freq)" \
            "let c_svar_$index = abs(imag(i(vgs))) / (2 * pi * $freq)" \
            "echo \"c_hvp_$index = \$&c_hvp_$index\"" "echo \"c_svar_$index = \$&c_svar_$index\"" \
            "op" \
            "let ig_lvp_$index = abs(i(vgt))" "let ig_lvn_$index = abs(i(vgn))" \
            "echo \"ig_lvp_$index = \$&ig_lvp_$index\"" "echo \"ig_lvn_$index = \$&ig_lvn_$index\""
        incr index
    }
    lappend lines ".endc"
    return [join $lines "\n"]
}

# C-V rows {vctrl c_hvp c_svar ig_lvp ig_lvn} of each corner, and its VCM.
proc gain::cv_study {spec table size corners} {
    set runs {}
    foreach name $corners {
        set corner [limits::corner $table $name]
        set points [points [dict get $corner vdd] [dict get $spec gain.vctrl_steps]]
        set expect vcm
        foreach k [netlist::range [llength $points]] {
            lappend expect c_hvp_$k c_svar_$k ig_lvp_$k ig_lvn_$k
        }
        lappend runs [list gain_cv_$name [cv_body $spec $size $points] $expect [list -corner $corner -title "C-V study"]]
    }
    set study [dict create]
    foreach name $corners values [ngspice::batch $runs [jobs]] {
        set corner [limits::corner $table $name]
        set rows {}
        set k 0
        foreach v [points [dict get $corner vdd] [dict get $spec gain.vctrl_steps]] {
            lappend rows [list $v [dict get $values c_hvp_$k] [dict get $values c_svar_$k] \
                [dict get $values ig_lvp_$k] [dict get $values ig_lvn_$k]]
            incr k
        }
        dict set study $name [dict create vcm [dict get $values vcm] rows $rows]
    }
    return $study
}

# Least and greatest capacitance of one unit of a device over a corner's sweep.
proc gain::cv_range {study corner device} {
    set column [dict get {hvp 1 svar 2} $device]
    set values [lmap row [dict get $study $corner rows] {lindex $row $column}]
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# ============================================================================
# Capacitors
# ============================================================================

# Count of the equal units that Cb is drawn in: the least even count whose
# units are no larger than the kit's largest cap_cmim side (the area of one
# square of the sized side, shared out). Returns the count.
proc gain::cb_units {side largest} {
    foreach {name value} [list "Cb side" $side "largest cap_cmim side" $largest] {
        if {![string is double -strict $value] || $value <= 0} {
            error "gain: the $name must be a positive number, not '$value'"
        }
    }
    set count [expr {int(ceil(double($side) * $side / (double($largest) * $largest) - 1e-9))}]
    set count [expr {max(2, $count + ($count % 2))}]
    return $count
}

# Units of a varactor, Cb and the C2 of the ideal centre, for one device.
# Cb holds cb_ratio times the largest varactor capacitance at cap bcs, and
# the MOS corner of a limits corner is the C-V corner with its process and
# temperature.
proc gain::caps {spec table study device} {
    set design [dict get $spec gain.design_corner]
    set corner [limits::corner $table $design]
    set units [expr {$device eq "hvp" ? [dict get $spec gain.var_units] : 1}]
    set greatest 0
    foreach name [dict keys $study] {
        lassign [cv_range $study $name $device] least most
        set greatest [expr {max($greatest, $most * $units)}]
    }
    set cap_tt [lindex [passive::cmim_run gain_cap_tt_$device 30 $corner] 0]
    set cap_bcs [lindex [passive::cmim_run gain_cap_bcs_$device 30 [dict replace $corner cap bcs]] 0]
    set scale [expr {$cap_bcs / $cap_tt}]
    set cb [expr {[dict get $spec gain.cb_ratio] * $greatest / $scale}]
    set cb_side [passive::cmim_side gain_cb_$device $cb $corner]
    lassign [cb_units $cb_side [dict get $spec layout.cmim_side_max]] cb_units
    set cb_unit_side [passive::cmim_side gain_cb_unit_$device [expr {$cb / $cb_units}] $corner]

    lassign [cv_range $study $design $device] least most
    set cmin [series [expr {$least * $units}] $cb]
    set cmax [series [expr {$most * $units}] $cb]
    set c2 [c2_centre $cmin $cmax [dict get $spec gain.target_low] [dict get $spec gain.target_high]]
    return [dict create units $units greatest $greatest cb $cb cb_side $cb_side \
        cb_units $cb_units cb_unit_side $cb_unit_side cmin $cmin cmax $cmax c2 $c2 scale $scale]
}

# ============================================================================
# Pseudo-resistors
# ============================================================================

# The shortest length whose resistance is at least ratio times margin times
# the reactance of its leg at every corner. Each entry is {length {corner
# resistance cap_scale ...}}, the capacitance scaled to the design corner.
proc gain::pr_pick {entries leg_c ratio margin} {
    if {[llength $entries] == 0} {
        error "gain: no lengths to size the pseudo-resistor from"
    }
    foreach entry [lsort -real -index 0 $entries] {
        lassign $entry length points
        if {[llength $points] == 0 || [llength $points] % 3} {
            error "gain: length $length has no whole set of corner points"
        }
        set holds 1
        set least ""
        foreach {name resistance cap_scale} $points {
            foreach value [list $resistance $cap_scale] {
                if {![string is double -strict $value] || $value <= 0} {
                    error "gain: corner $name at length $length has '$value', not a positive number"
                }
            }
            set share [expr {$resistance / [reactance [expr {$leg_c * $cap_scale}]]}]
            if {$least eq "" || $share < $least} {
                set least $share
                set binding $name
            }
            if {$share < $ratio * $margin} {
                set holds 0
            }
        }
        if {$holds} {
            return [list $length $least $binding]
        }
    }
    error [format "gain: no length up to %s um holds the resistance at %g times the leg's reactance at every corner (at the longest, %.2f times at %s)" \
        $length [expr {$ratio * $margin}] $least $binding]
}

# Small-signal resistance at zero DC error of the DC element of INN at each
# candidate length at one corner, biased as in the cell: the two
# anti-parallel PMOS from OUTF to INN with INN and INP at VCM and the gate
# of each on the replica of its far node on a sink of the bias cell. Each
# length has two copies, OUTF at 1 mV above and below VCM, with the gate
# that follows OUTF moved by the same step, and the resistance is the 2 mV
# over the difference of the currents into INN.
proc gain::pr_body {spec size lengths vdd} {
    set w [dict get $spec gain.pr_w]
    set replica "w=[dict get $spec gain.pr_replica_w]u l=[dict get $spec gain.pr_replica_l]u ng=1"
    set lines [list [netlist::wien_ref $size alosize] [netlist::wien_bias $size alosize] \
        "vdd  vdd 0 {vdd}" \
        "xref vdd 0 tap1 vcm tap3 wien_ref" \
        "xb   vdd 0 tap1 vbp pr_fb pr_inp wien_bias" \
        "xqp  pr_inp pr_inp vcm vcm sg13_lv_pmos $replica" \
        "xqf  pr_fb pr_fb vcm vcm sg13_lv_pmos $replica"]
    set index 0
    foreach length $lengths {
        foreach tag {p m} step {1e-3 -1e-3} {
            set n $tag$index
            lappend lines \
                "vi$n  inn$n vcm 0" \
                "vo$n  outf$n vcm $step" \
                "vg$n  g$n pr_fb $step" \
                "xdx$n inn$n pr_inp outf$n outf$n sg13_lv_pmos w=${w}u l=${length}u ng=1" \
                "xdy$n outf$n g$n inn$n inn$n sg13_lv_pmos w=${w}u l=${length}u ng=1"
        }
        incr index
    }
    lappend lines ".option gmin=1e-15" [format ".nodeset v(vbp)=%.3f" [expr {$vdd - 0.35}]] ".control" "op"
    for {set i 0} {$i < $index} {incr i} {
        lappend lines "let r_inn_$i = 2e-3 / (i(vip$i) - i(vim$i))" "echo \"r_inn_$i = \$&r_inn_$i\""
    }
    lappend lines ".endc"
    return [join $lines "\n"]
}

# Length of the DC element of INN, which must be at least the ratio times
# the margin times the reactance of the leg it bridges and of C2 at every
# corner, and the rhigh and cap_cmim of the low-pass that feeds it from OUT;
# and the rhigh from VCTRL to VX.
proc gain::pr_size {spec table size corners caps} {
    set lengths [dict get $spec gain.pr_lengths]
    set runs {}
    foreach name $corners {
        set corner [limits::corner $table $name]
        set expect [lmap i [netlist::range [llength $lengths]] {string cat r_inn_ $i}]
        lappend runs [list gain_pr_$name [pr_body $spec $size $lengths [dict get $corner vdd]] $expect \
            [list -corner $corner -title "DC element of INN"]]
    }
    set results [ngspice::batch $runs [jobs]]

    set design [limits::corner $table [dict get $spec gain.design_corner]]
    set cap_tt [lindex [passive::cmim_run gain_pr_cap_tt 30 $design] 0]
    set vx_w [dict get $spec gain.vx_w]
    set probe [lindex [passive::rhigh_run gain_vx_tt $vx_w 1000 $design] 0]
    set scales [dict create]
    foreach name $corners {
        set corner [limits::corner $table $name]
        set cap [lindex [passive::cmim_run gain_pr_cap_$name 30 $corner] 0]
        set r [lindex [passive::rhigh_run gain_vx_$name $vx_w 1000 $corner] 0]
        dict set scales $name [list [expr {$cap / $cap_tt}] [expr {$r / $probe}]]
    }
    set inn {}
    foreach i [netlist::range [llength $lengths]] {
        set points {}
        foreach name $corners values $results {
            set r [dict get $values r_inn_$i]
            if {![string is double -strict $r] || $r <= 0} {
                error "gain: the DC element of L = [lindex $lengths $i] um at $name has a resistance of '$r', not a positive number"
            }
            lappend points $name $r [lindex [dict get $scales $name] 0]
        }
        lappend inn [list [lindex $lengths $i] $points]
    }

    set ratio  [dict get $spec gain.pr_ratio]
    set margin [dict get $spec gain.pr_margin]
    set c2     [dict get $caps c2]
    set cleg   [dict get $caps cmax]
    lassign [pr_pick $inn $c2 $ratio $margin] c2_l c2_least c2_binding
    lassign [pr_pick $inn $cleg $ratio $margin] fb_l fb_least fb_binding
    set pr_l [expr {max($c2_l, $fb_l)}]

    # low-pass from OUT to OUTF: rhigh of LPF_R at the design corner and a
    # cap_cmim of the time constant over it
    set lpf_r   [dict get $spec gain.lpf_r]
    set lpf_w   [dict get $spec gain.lpf_w]
    set lpf_l   [passive::rhigh_length gain_lpf_length $lpf_r $lpf_w $design]
    set lpf_c   [expr {[dict get $spec gain.lpf_tau] / $lpf_r}]
    set lpf_units [cb_units [passive::cmim_side gain_lpf_cap $lpf_c $design] [dict get $spec layout.cmim_side_max]]
    set lpf_side [passive::cmim_side gain_lpf_unit [expr {$lpf_c / $lpf_units}] $design]

    # VX rhigh: the least resistance against the least Cb, the greatest for
    # the time constant with the greatest Cb and varactor
    set cap_low  [tcl::mathfunc::min {*}[lmap {name pair} $scales {lindex $pair 0}]]
    set cap_high [tcl::mathfunc::max {*}[lmap {name pair} $scales {lindex $pair 0}]]
    set r_low    [tcl::mathfunc::min {*}[lmap {name pair} $scales {lindex $pair 1}]]
    set r_high   [tcl::mathfunc::max {*}[lmap {name pair} $scales {lindex $pair 1}]]
    set cb [dict get $caps cb]
    set r_vx [expr {$ratio * $margin * [reactance [expr {$cb * $cap_low}]] / $r_low}]
    set vx_l [passive::rhigh_length gain_vx_length $r_vx $vx_w $design]
    set tau_vx [expr {$r_vx * $r_high * ($cb * $cap_high + [dict get $caps greatest])}]

    set entry [lindex $inn [lsearch -real $lengths $pr_l]]
    set parts [lmap {name r -} [lindex $entry 1] {format "%s %.0f" $name [expr {$r / 1e6}]}]
    set notes [list \
        [format "OUTF to INN: two anti-parallel devices of L = %g um; across C2 of %.3g pF L = %g um would hold at least %.1f times the reactance (at %s), across the leg of up to %.3g pF L = %g um at least %.1f times (at %s)" \
            $pr_l [expr {$c2 * 1e12}] $c2_l $c2_least $c2_binding [expr {$cleg * 1e12}] $fb_l $fb_least $fb_binding] \
        "  at L = $pr_l um (MOhm): [join $parts {, }]" \
        [format "OUT to OUTF: rhigh w = %g um, l = %s um for %.3g MOhm at %s, and %d cap_cmim units %s um square for %.3g pF to VSS, a time constant of %g us" \
            $lpf_w $lpf_l [expr {$lpf_r / 1e6}] [dict get $design name] $lpf_units $lpf_side [expr {$lpf_c * 1e12}] \
            [expr {[dict get $spec gain.lpf_tau] * 1e6}]] \
        [format "VCTRL to VX: rhigh w = %g um, l = %s um, %.3g MOhm at %s and %.2f to %.2f of that over the corners, so at least %g times the reactance of Cb at its least, and a time constant of at most %.2f ms" \
            $vx_w $vx_l [expr {$r_vx / 1e6}] [dict get $design name] $r_low $r_high [expr {$ratio * $margin}] [expr {$tau_vx * 1e3}]]]
    return [dict create pr_l $pr_l lpf_w $lpf_w lpf_l $lpf_l lpf_units $lpf_units lpf_side $lpf_side vx_w $vx_w vx_l $vx_l \
        tau_vx $tau_vx notes $notes inn $inn]
}

# ============================================================================
# Loop study
# ============================================================================

# Bits of a code, least significant first.
proc gain::bits {code width} {
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $width)} {
        error "gain: code '$code' is not a code of $width bits"
    }
    return [lmap i [netlist::range $width] {expr {($code >> $i) & 1}}]
}

# The cells with the amplifier closed through the gain network, the bits set
# to a code, and the Wien network from OUT to node wien, which is INP when
# the loop is closed.
proc gain::closed {size code vdd wien} {
    set width [llength [dict get $size gain.bit_sides]]
    set bits [lmap i [netlist::range $width] {string cat tg $i}]
    set r "w=[dict get $size wien.r_w]u l=[dict get $size wien.r_l]u"
    set c "w=[dict get $size wien.c_side]u l=[dict get $size wien.c_side]u"
    set lines [list [netlist::wien_ref $size alosize] [netlist::wien_bias $size alosize] \
        [netlist::wien_amp $size alosize] [netlist::wien_gain $size alosize] \
        "vdd   vdd 0 {vdd}" \
        "xref  vdd 0 tap1 vcm tap3 wien_ref" \
        "xbias vdd 0 tap1 vbp pr_fb pr_inp wien_bias" \
        "xamp  vdd 0 inp inn out vbp wien_amp" \
        "xgain vdd 0 out inn inp vcm vctrl [join $bits] pr_fb pr_inp wien_gain" \
        "vctrl vctrl 0 0" \
        "xrs   out ws 0 rhigh $r" \
        "xcs   ws $wien cap_cmim $c" \
        "xrp   $wien vcm 0 rhigh $r" \
        "xcp   $wien vcm cap_cmim $c"]
    foreach bit $bits value [bits $code $width] {
        lappend lines "v$bit $bit 0 [expr {$value ? $vdd : 0}]"
    }
    return $lines
}

# The loop broken at INP with the real cells. INP follows VCM plus the test
# signal, which is its closed-loop DC level because Rp carries no DC, and the
# Wien output WB drives nothing. A break that closes the DC loop through an
# inductor leaves the operating point unfound at ss_cold.
proc gain::loop_body {size codes points corner} {
    variable band
    lassign $band low high per_decade
    set vdd [dict get $corner vdd]
    set width [llength [dict get $size gain.bit_sides]]
    set bits [lmap i [netlist::range $width] {string cat tg $i}]
    set lines [closed $size 0 $vdd wb]
    lappend lines \
        "einp  inp vs vcm 0 1" \
        "vs    vs 0 dc 0 ac 1" \
        ".option gmin=1e-15" [format ".nodeset v(vbp)=%.3f v(inn)=%.3f v(out)=%.3f v(inp)=%.3f v(wb)=%.3f" \
            [expr {$vdd - 0.35}] {*}[lrepeat 4 [expr {$vdd / 2}]]] \
        ".control"
    foreach code $codes {
        foreach bit $bits value [gain::bits $code $width] {
            lappend lines "alter v$bit dc = [expr {$value ? $vdd : 0}]"
        }
        set k 0
        foreach v $points {
            lappend lines "alter vctrl dc = $v" \
                "ac dec $per_decade $low $high" \
                "let t = v(wb) / v(inp)" \
                "let ph = 180 * cph(t) / pi" \
                "let mag = abs(t)" \
                "meas ac m_f when ph=0" \
                "meas ac m_l find mag when ph=0" \
                "echo \"f_${code}_$k = \$&m_f\"" \
                "echo \"l_${code}_$k = \$&m_l\""
            incr k
        }
    }
    lappend lines ".endc"
    return [join $lines "\n"]
}

# Loop gain and zero-phase frequency of every code at every VCTRL point of
# each corner: a dict corner -> code -> list of {vctrl gain f0}.
proc gain::loop_study {label size table corners codes steps} {
    set plan {}
    foreach name $corners {
        lappend plan $name $codes
    }
    return [plan_study $label $size $table $plan $steps]
}

# The loop study of a plan of corners and the codes of each, a list
# {corner codes ...}, in one batch of runs of at most group codes each.
proc gain::plan_study {label size table plan steps} {
    variable group
    set runs {}
    set parts {}
    foreach {name codes} $plan {
        set corner [limits::corner $table $name]
        set points [points [dict get $corner vdd] $steps]
        for {set first 0} {$first < [llength $codes]} {incr first $group} {
            set part [lrange $codes $first [expr {$first + $group - 1}]]
            set expect {}
            foreach code $part {
                foreach k [netlist::range [llength $points]] {
                    lappend expect f_${code}_$k l_${code}_$k
                }
            }
            lappend runs [list ${label}_${name}_$first [loop_body $size $part $points $corner] $expect \
                [list -corner $corner -title "loop study"]]
            lappend parts [list $name $part $points]
        }
    }
    set study [dict create]
    foreach entry $parts values [ngspice::batch $runs [jobs]] {
        lassign $entry name part points
        foreach code $part {
            set rows {}
            set k 0
            foreach v $points {
                lappend rows [list $v [dict get $values l_${code}_$k] [dict get $values f_${code}_$k]]
                incr k
            }
            dict set study $name $code $rows
        }
    }
    return $study
}

# The loop study of the codes that a bisection for the margin rule visits
# at each corner, the ends first: the loop gain rises with C2 at every
# VCTRL point, so the pick is one of the two codes about the change of
# sign of (low - least) - (greatest - high).
proc gain::bisect_study {label size table corners last steps low high} {
    set study [loop_study ${label}_ends $size $table $corners [list 0 $last] $steps]
    set bounds [dict create]
    foreach name $corners {
        dict set bounds $name [list 0 $last]
    }
    set round 0
    while {1} {
        set runs {}
        set open {}
        foreach name $corners {
            lassign [dict get $bounds $name] lower upper
            if {$upper - $lower > 1} {
                lappend open $name [expr {($lower + $upper) / 2}]
            }
        }
        if {[llength $open] == 0} {
            return $study
        }
        incr round
        set part [plan_study ${label}_$round $size $table [concat {*}[lmap {name middle} $open {list $name [list $middle]}]] $steps]
        foreach {name middle} $open {
            dict set study $name $middle [dict get $part $name $middle]
            lassign [dict get $bounds $name] lower upper
            lassign [trim::range [lmap row [dict get $study $name $middle] {lrange $row 0 1}]] least greatest
            if {($low - $least) - ($greatest - $high) > 0} {
                dict set bounds $name [list $middle $upper]
            } else {
                dict set bounds $name [list $lower $middle]
            }
        }
    }
}

# Loop table of one corner as trim reads it: code -> list of {vctrl gain}.
proc gain::loop_table {study corner} {
    set loop [dict create]
    dict for {code rows} [dict get $study $corner] {
        dict set loop $code [lmap row $rows {lrange $row 0 1}]
    }
    return $loop
}

# Writes a corner's loop table in the format trim::read_loop reads.
proc gain::write_table {path study corner} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# loop study at $corner, written by alosize"
    puts $channel [join {code vctrl gain} "\t"]
    dict for {code rows} [dict get $study $corner] {
        foreach row $rows {
            puts $channel [join [list $code [lindex $row 0] [lindex $row 1]] "\t"]
        }
    }
    close $channel
}

# ============================================================================
# Bank
# ============================================================================

# Measured C2 of every code and the leg at every VCTRL point, from one run
# of the cell with INN driven and OUT and VCM held.
proc gain::bank_body {size codes points corner} {
    variable freq
    set vdd [dict get $corner vdd]
    set width [llength [dict get $size gain.bit_sides]]
    set bits [lmap i [netlist::range $width] {string cat tg $i}]
    set lines [list [netlist::wien_ref $size alosize] [netlist::wien_bias $size alosize] \
        [netlist::wien_gain $size alosize] \
        "vdd   vdd 0 {vdd}" \
        "xref  vdd 0 tap1 vcm_ref tap3 wien_ref" \
        "xbias vdd 0 tap1 vbp pr_fb pr_inp wien_bias" \
        "vcm   vcm 0 {vdd/2}" \
        "vout  out 0 {vdd/2}" \
        "vinp  inp 0 {vdd/2}" \
        "vinn  inn 0 dc {vdd/2} ac 1" \
        "xgain vdd 0 out inn inp vcm vctrl [join $bits] pr_fb pr_inp wien_gain" \
        "vctrl vctrl 0 0"]
    foreach bit $bits {
        lappend lines "v$bit $bit 0 0"
    }
    lappend lines ".option gmin=1e-15" [format ".nodeset v(vbp)=%.3f" [expr {$vdd - 0.35}]] ".control"
    lappend lines "alter vctrl dc = [lindex $points [expr {[llength $points] / 2}]]"
    foreach code $codes {
        foreach bit $bits value [gain::bits $code $width] {
            lappend lines "alter v$bit dc = [expr {$value ? $vdd : 0}]"
        }
        lappend lines "ac lin 1 $freq $freq" \
            "let c2_$code = abs(imag(i(vcm))) / (2 * pi * $freq)" \
            "echo \"c2_$code = \$&c2_$code\""
    }
    set k 0
    foreach v $points {
        lappend lines "alter vctrl dc = $v" "ac lin 1 $freq $freq" \
            "let leg_$k = abs(imag(i(vout))) / (2 * pi * $freq)" \
            "echo \"leg_$k = \$&leg_$k\""
        incr k
    }
    lappend lines ".endc"
    return [join $lines "\n"]
}

proc gain::bank_run {name size corner steps} {
    set codes [netlist::range [expr {1 << [llength [dict get $size gain.bit_sides]]}]]
    set points [points [dict get $corner vdd] $steps]
    set expect [concat [lmap code $codes {string cat c2_ $code}] \
        [lmap k [netlist::range [llength $points]] {string cat leg_ $k}]]
    set values [ngspice::run $name [bank_body $size $codes $points $corner] $expect -corner $corner -title "bank"]
    set c2 [lmap code $codes {dict get $values c2_$code}]
    set leg [lmap k [netlist::range [llength $points]] {dict get $values leg_$k}]
    return [list $c2 $leg $points]
}

# ============================================================================
# DC error
# ============================================================================

# INN and VX at the operating point of the closed loop at every VCTRL point:
# the offset of each node, and every current into it times the resistance
# of its bias elements.
proc gain::error_body {size code points corner} {
    set vdd [dict get $corner vdd]
    set lines [closed $size $code $vdd inp]
    lappend lines ".option gmin=1e-15" [format ".nodeset v(vbp)=%.3f v(inn)=%.3f v(out)=%.3f v(inp)=%.3f" \
        [expr {$vdd - 0.35}] {*}[lrepeat 3 [expr {$vdd / 2}]]] ".control"
    set k 0
    foreach v $points {
        lappend lines "alter vctrl dc = $v" "op" \
            "let g_inn = abs(@n.xgain.xdx.nsg13_lv_pmos\[gds\]) + abs(@n.xgain.xdy.nsg13_lv_pmos\[gds\]) + abs(@n.xgain.xdy.nsg13_lv_pmos\[gm\])" \
            "let i_inn = @n.xgain.xdy.nsg13_lv_pmos\[ids\] - @n.xgain.xdx.nsg13_lv_pmos\[ids\]" \
            "let inn_off_$k = v(inn) - v(vcm)" \
            "let out_off_$k = v(out) - v(vcm)" \
            "let vx_off_$k = v(xgain.vx) - v(vctrl)" \
            "let inn_ir_$k = abs(i_inn) / g_inn" \
            "let r_inn_$k = 1 / g_inn"
        foreach figure {inn_off out_off vx_off inn_ir r_inn} {
            lappend lines "echo \"${figure}_$k = \$&${figure}_$k\""
        }
        incr k
    }
    lappend lines ".endc"
    return [join $lines "\n"]
}

# Worst of each DC figure over the VCTRL sweep at each corner.
proc gain::errors {size table codes steps} {
    set figures {inn_off out_off vx_off inn_ir r_inn}
    set runs {}
    dict for {name code} $codes {
        set corner [limits::corner $table $name]
        set points [points [dict get $corner vdd] $steps]
        set expect {}
        foreach k [netlist::range [llength $points]] {
            foreach figure $figures {
                lappend expect ${figure}_$k
            }
        }
        lappend runs [list gain_dc_$name [error_body $size $code $points $corner] $expect [list -corner $corner -title "DC error"]]
    }
    set rows {}
    foreach name [dict keys $codes] values [ngspice::batch $runs [jobs]] {
        set row [dict create corner $name]
        foreach figure $figures {
            set list [lmap key [dict keys $values ${figure}_*] {dict get $values $key}]
            if {$figure eq "r_inn"} {
                dict set row ${figure}_min [tcl::mathfunc::min {*}$list]
                dict set row ${figure}_max [tcl::mathfunc::max {*}$list]
            } else {
                dict set row $figure [tcl::mathfunc::max {*}[lmap value $list {expr {abs($value)}}]]
            }
        }
        lappend rows $row
    }
    return $rows
}

# Every INN and VX error must stay under the limit.
proc gain::check_errors {rows limit} {
    if {[llength $rows] == 0} {
        error "gain: no corners to check the DC error at"
    }
    set misses {}
    foreach row $rows {
        foreach figure {inn_off inn_ir vx_off} {
            set value [dict get $row $figure]
            if {![string is double -strict $value]} {
                error "gain: DC error $figure '$value' at [dict get $row corner] is not a number"
            }
            if {$value >= $limit} {
                lappend misses [format "%s = %.2f mV at %s" $figure [expr {$value * 1e3}] [dict get $row corner]]
            }
        }
    }
    if {[llength $misses]} {
        error "gain: DC error past [expr {$limit * 1e3}] mV: [join $misses {, }]"
    }
}

# ============================================================================
# Sizing
# ============================================================================

# Size dict of the cell for one varactor, a bank and the pseudo-resistors.
proc gain::cell {spec size device caps bank pr} {
    set cell [dict create \
        gain.varactor    $device \
        gain.var_units   [dict get $caps units] \
        gain.var_w       [dict get $spec [expr {$device eq "hvp" ? "gain.var_w" : "gain.svar_w"}]] \
        gain.var_l       [dict get $spec [expr {$device eq "hvp" ? "gain.var_l" : "gain.svar_l"}]] \
        gain.var_nx      [dict get $spec gain.svar_nx] \
        gain.c2_side     [dict get $bank c2_side] \
        gain.bit_sides   [dict get $bank bit_sides] \
        gain.switch_w    [dict get $spec gain.switch_w] \
        gain.switch_l    [dict get $spec gain.switch_l] \
        gain.pr_w        [dict get $spec gain.pr_w] \
        gain.pr_replica_w [dict get $spec gain.pr_replica_w] \
        gain.pr_replica_l [dict get $spec gain.pr_replica_l] \
        gain.pr_l        [dict get $pr pr_l] \
        gain.lpf_w       [dict get $pr lpf_w] \
        gain.lpf_l       [dict get $pr lpf_l] \
        gain.lpf_units   [dict get $pr lpf_units] \
        gain.lpf_side    [dict get $pr lpf_side] \
        gain.vx_w        [dict get $pr vx_w] \
        gain.vx_l        [dict get $pr vx_l] \
        load.cb_side     [dict get $caps cb_side] \
        load.cb_units    [dict get $caps cb_units] \
        load.cb_unit_side [dict get $caps cb_unit_side]]
    return [dict merge $size $cell]
}

# Sides of the fixed C2 and of each bit of a bank of fixed and step farads.
proc gain::bank_sides {name fixed step bits corner} {
    set sides [lmap i [netlist::range $bits] {
        passive::cmim_side ${name}_bit$i [expr {$step * (1 << $i)}] $corner
    }]
    return [dict create c2_side [passive::cmim_side ${name}_fixed $fixed $corner] bit_sides $sides]
}

# The C-V study, then for each varactor its capacitors, pseudo-resistors and
# a scan of C2 at every corner; the first varactor that holds the design
# target at all corners is kept, and a bank is sized from the margin-rule
# picks of its corners.
proc gain::size {spec table size corners} {
    variable names
    set design [limits::corner $table [dict get $spec gain.design_corner]]
    set low    [dict get $spec gain.target_low]
    set high   [dict get $spec gain.target_high]
    set spec_low  [dict get [limits::spec $table loop_gain_low] max]
    set spec_high [dict get [limits::spec $table loop_gain_high] min]
    set steps  [dict get $spec gain.vctrl_steps]
    set notes  {}

    set study [cv_study $spec $table $size [dict get $spec gain.cv_corners]]
    lappend notes "C-V study, one unit of each varactor connected as in the cell, from VCTRL = 0 to VDD (fF)"
    foreach name [dict keys $study] {
        set parts {}
        foreach device {hvp svar} {
            lassign [cv_range $study $name $device] least most
            lappend parts [format "%s %.1f to %.1f" $device [expr {$least * 1e15}] [expr {$most * 1e15}]]
        }
        lappend notes [format "  %s (VCM %.3f V): %s" $name [dict get $study $name vcm] [join $parts ", "]]
    }
    set thin [dict get $spec gain.thin_corner]
    if {[dict exists $study $thin]} {
        set rows [dict get $study $thin rows]
        lappend notes [format "  thin-oxide gate current at %s, greatest over the sweep: sg13_lv_pmos %s, sg13_lv_nmos %s" $thin \
            [divider::engineering [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 3}]] A] \
            [divider::engineering [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 4}]] A]]
    }

    set chosen ""
    set results [dict create]
    set candidates [dict get $spec gain.candidates]
    foreach device $candidates {
        set caps [caps $spec $table $study $device]
        lappend notes "" "[dict get $names $device]" \
            [format "  %d unit(s), largest %.3g pF; Cb of %.3g pF (cap_cmim %s um square) is %g times that at cap bcs" \
                [dict get $caps units] [expr {[dict get $caps greatest] * 1e12}] [expr {[dict get $caps cb] * 1e12}] \
                [dict get $caps cb_side] [dict get $spec gain.cb_ratio]] \
            [format "  leg at %s from %.3g to %.3g pF (%.3f to 1); C2 of the ideal centre %.3g pF" \
                [dict get $design name] [expr {[dict get $caps cmin] * 1e12}] [expr {[dict get $caps cmax] * 1e12}] \
                [expr {[dict get $caps cmax] / [dict get $caps cmin]}] [expr {[dict get $caps c2] * 1e12}]]

        # scan bank about the ideal centre, whose codes a bisection for the
        # margin rule visits at each corner
        set c2    [dict get $caps c2]
        set step  [expr {[dict get $spec gain.step] * $c2}]
        set fixed [expr {[dict get $spec gain.scan_low] * $c2}]
        set scan_bits [dict get $spec gain.scan_bits]
        set bank  [bank_sides gain_scan_$device $fixed $step $scan_bits $design]
        set pr    [pr_size $spec $table $size $corners $caps]
        set cell  [cell $spec $size $device $caps $bank $pr]
        set last  [expr {(1 << $scan_bits) - 1}]
        set scan  [bisect_study gain_scan_$device $cell $table $corners $last $steps $spec_low $spec_high]
        lassign [bank_run gain_scan_bank_$device $cell $design $steps] measured

        # margin-rule pick of each corner among the codes that the bisection
        # visited, and whether it holds the design target
        set holds 1
        set picks [dict create]
        foreach name $corners {
            set loop [loop_table $scan $name]
            set best [trim::best $loop [dict keys $loop] $spec_low $spec_high]
            set code [dict get $best code]
            set c2_pick [lindex $measured $code]
            dict set picks $name $c2_pick
            if {$code <= 0 || $code >= $last} {
                error "gain: the pick of $device at $name is at an end of the scan (code $code of $last)"
            }
            if {[dict get $best least] <= $low && [dict get $best greatest] >= $high} {
                set target "holds"
            } else {
                set holds 0
                set target "misses"
            }
            lappend notes [format "  %s: pick C2 = %.3g pF (%+.1f%% of the ideal centre, code %d of %d visited) with %.3f to %.3f; %s the design target" \
                $name [expr {$c2_pick * 1e12}] [expr {($c2_pick / $c2 - 1) * 100}] $code [dict size $loop] \
                [dict get $best least] [dict get $best greatest] $target]
        }
        dict set results $device [dict create caps $caps pr $pr picks $picks scan $scan holds $holds]
        if {$holds} {
            lappend notes "  holds the design target of $low and $high at every corner, so no later candidate is studied"
            set chosen $device
            break
        }
        lappend notes "  does not hold the design target at every corner"
    }
    if {$chosen eq ""} {
        set chosen [lindex $candidates 0]
        lappend notes "" "no candidate holds the design target of $low and $high at every corner, so the first, [dict get $names $chosen], is kept"
    }

    # bank from the picks of every corner
    set result [dict get $results $chosen]
    set caps [dict get $result caps]
    set c2 [dict get $caps c2]
    set need_low  [tcl::mathfunc::min {*}[dict values [dict get $result picks]]]
    set need_high [tcl::mathfunc::max {*}[dict values [dict get $result picks]]]
    set bank [trim::bank $c2 [dict get $spec gain.step] [dict get $spec gain.step_limit] \
        $need_low $need_high [dict get $spec gain.spare] [dict get $spec gain.bits]]
    set sides [bank_sides gain_bank [dict get $bank fixed] [dict get $bank step] [dict get $bank bits] $design]
    set cell [cell $spec $size $chosen $caps $sides [dict get $result pr]]
    dict set cell gain.tt_code [dict get $bank tt_code]

    # the switched-off bits still add their junctions, so the fixed part is
    # lowered once by what code 0 measures above its design value
    lassign [bank_run gain_bank_offset $cell $design 2] measured
    set offset [expr {[lindex $measured 0] - [dict get $bank fixed]}]
    set fixed [expr {[dict get $bank fixed] - $offset}]
    dict set cell gain.c2_side [passive::cmim_side gain_bank_fixed_trimmed $fixed $design]
    lappend notes "" "TRIM_GAIN bank of [dict get $names $chosen]" \
        [format "  the picks of the corners need C2 from %.3g to %.3g pF; step %.2f%% of %.3g pF (%.3g fF, cap_cmim %s um square for the least bit), %d bits" \
            [expr {$need_low * 1e12}] [expr {$need_high * 1e12}] [expr {[dict get $spec gain.step] * 100}] \
            [expr {$c2 * 1e12}] [expr {[dict get $bank step] * 1e15}] [lindex [dict get $sides bit_sides] 0] [dict get $bank bits]] \
        [format "  fixed C2 %.3g pF, less %.3g fF that code 0 measured above it (cap_cmim %s um square); tt code %d; the bank spans %+.1f%% to %+.1f%% about it, with the needed range at codes %d to %d" \
            [expr {[dict get $bank fixed] * 1e12}] [expr {$offset * 1e15}] [dict get $cell gain.c2_side] [dict get $bank tt_code] \
            [expr {[dict get $bank span_low] * 100}] [expr {[dict get $bank span_high] * 100}] \
            [dict get $bank first] [dict get $bank last]]
    lappend notes "" "DC element of INN and VX bias" {*}[lmap note [dict get $result pr notes] {string cat "  " $note}]
    return [list $cell $study $notes]
}

# ============================================================================
# Verification
# ============================================================================

# The cell with C2 and every bit of the bank at half their capacitance.
proc gain::halved {size corner} {
    set fixed [lindex [passive::cmim_run gain_half_fixed [dict get $size gain.c2_side] $corner] 0]
    set half [dict replace $size gain.c2_side [passive::cmim_side gain_half_c2 [expr {$fixed / 2}] $corner]]
    set sides {}
    set i 0
    foreach side [dict get $size gain.bit_sides] {
        set value [lindex [passive::cmim_run gain_half_bit$i $side $corner] 0]
        lappend sides [passive::cmim_side gain_half_side$i [expr {$value / 2}] $corner]
        incr i
    }
    return [dict replace $half gain.bit_sides $sides]
}

# Loop study of the final cell at every corner and code, the bank measured
# code by code, the margin-rule pick of each corner, the ends of the bank at
# two corners, the halved C2, and the DC errors at each pick.
proc gain::verify {spec table size corners {bisect 0}} {
    set design [limits::corner $table [dict get $spec gain.design_corner]]
    set steps  [dict get $spec gain.vctrl_steps]
    set low    [dict get [limits::spec $table loop_gain_low] max]
    set high   [dict get [limits::spec $table loop_gain_high] min]
    set aim_low  [dict get $spec gain.target_low]
    set aim_high [dict get $spec gain.target_high]
    set width [llength [dict get $size gain.bit_sides]]
    set last  [expr {(1 << $width) - 1}]
    set codes [netlist::range [expr {$last + 1}]]
    set spare [dict get $spec gain.spare]

    if {$bisect} {
        set study [bisect_study gain_loop $size $table $corners $last $steps $low $high]
    } else {
        set study [loop_study gain_loop $size $table $corners $codes $steps]
    }
    lassign [bank_run gain_bank_tt $size $design $steps] measured leg points
    trim::check_monotonic $measured
    set tt_code [dict get $size gain.tt_code]
    set c2_tt [lindex $measured $tt_code]
    set steps_list {}
    for {set code 1} {$code <= $last} {incr code} {
        lappend steps_list [expr {([lindex $measured $code] - [lindex $measured [expr {$code - 1}]]) / $c2_tt}]
    }
    set step_max [tcl::mathfunc::max {*}$steps_list]
    set failures {}
    if {$step_max > [dict get $spec gain.step_limit]} {
        lappend failures [format "the largest bank step is %.2f%% of C2 at the tt code, past %.2f%%" \
            [expr {$step_max * 100}] [expr {[dict get $spec gain.step_limit] * 100}]]
    }

    set rows {}
    set short {}
    set picks [dict create]
    foreach name $corners {
        set loop [loop_table $study $name]
        set pick [trim::best $loop [dict keys $loop] $low $high]
        if {[dict get $pick margin] < 0} {
            lappend failures [trim::shortfall $pick $low $high]
        }
        set code [dict get $pick code]
        dict set picks $name $code
        set window none
        set c2_window none
        if {![catch {trim::window $loop $aim_low $aim_high} holding]} {
            set window "[lindex $holding 0] to [lindex $holding end]"
            set c2_window [format "%.3f to %.3f" [expr {[lindex $measured [lindex $holding 0]] * 1e12}] \
                [expr {[lindex $measured [lindex $holding end]] * 1e12}]]
        }
        set f0 [lmap row [dict get $study $name $code] {lindex $row 2}]
        lappend rows [dict create corner $name code $code least [dict get $pick least] \
            greatest [dict get $pick greatest] margin [dict get $pick margin] window $window \
            c2_window $c2_window f0_low [tcl::mathfunc::min {*}$f0] f0_high [tcl::mathfunc::max {*}$f0]]
        if {[dict get $pick least] > $aim_low || [dict get $pick greatest] < $aim_high} {
            lappend short [format "at %s the picked code %d gives %.4f to %.4f, not %g and %g" \
                $name $code [dict get $pick least] [dict get $pick greatest] $aim_low $aim_high]
        }
        if {$code < $spare || $code > $last - $spare} {
            lappend failures "at $name the picked code $code is within $spare steps of an end of the bank"
        }
        gain::write_table build/gain/loop_$name.tsv $study $name
    }

    set ends {}
    foreach name {ss_cold ff_hot} {
        foreach code [list 0 $last] {
            lassign [trim::range [dict get [loop_table $study $name] $code]] least greatest
            lappend ends [list $name $code $least $greatest]
        }
    }

    set half [halved $size $design]
    set halved_study [loop_study gain_half $half $table $corners [list $last] $steps]
    set halved_rows {}
    foreach name $corners {
        lassign [trim::range [dict get [loop_table $halved_study $name] $last]] least greatest
        lappend halved_rows [list $name $least $greatest]
        if {$greatest >= $high} {
            lappend failures [format "with C2 and its bank halved, the greatest loop gain at %s is %.3f, not below %g" \
                $name $greatest $high]
        }
    }

    set errors [errors $size $table $picks $steps]
    if {[catch {check_errors $errors [dict get $spec gain.error_max]} message]} {
        lappend failures $message
    }

    # settling of INN and VX, with the capacitors at each corner
    set cap_tt [lindex [passive::cmim_run gain_tau_cap_tt 30 $design] 0]
    set cb_tt [lindex [passive::cmim_run gain_tau_cb [dict get $size load.cb_side] $design] 0]
    set leg_max [tcl::mathfunc::max {*}$leg]
    set settle [dict get $spec gain.settle_max]
    set taus {}
    foreach row $errors {
        set name [dict get $row corner]
        set corner [limits::corner $table $name]
        set scale [expr {[lindex [passive::cmim_run gain_tau_cap_$name 30 $corner] 0] / $cap_tt}]
        set r_vx [lindex [passive::rhigh_run gain_tau_vx_$name [dict get $size gain.vx_w] [dict get $size gain.vx_l] $corner] 0]
        set c_inn [expr {[lindex $measured [dict get $picks $name]] * $scale + $leg_max}]
        set tau_inn [expr {[dict get $row r_inn_max] * $c_inn}]
        set tau_dc [expr {[dict get $row r_inn_max] * $leg_max}]
        set tau_vx [expr {$r_vx * ($cb_tt * $scale + $leg_max)}]
        lappend taus [list $name $tau_inn $tau_vx $r_vx $tau_dc]

        # with the amplifier holding INN at INP, the DC element charges only
        # the leg, so OUT's DC level settles with R INN times the leg; INN's
        # own constant with OUT held, across C2 and the leg, is printed
        foreach {node tau} [list "DC restoring loop" $tau_dc VX $tau_vx] {
            if {$tau >= $settle} {
                lappend failures [format "at %s the %s time constant is %.2f ms, not under %g ms" \
                    $name $node [expr {$tau * 1e3}] [expr {$settle * 1e3}]]
            }
        }
    }
    return [dict create rows $rows ends $ends halved $halved_rows errors $errors measured $measured \
        leg $leg points $points step_max $step_max failures $failures short $short study $study taus $taus \
        bisected $bisect]
}

# ============================================================================
# Report
# ============================================================================

proc gain::report {spec table size cv result command commit} {
    variable names
    set device [dict get $size gain.varactor]
    set width  [llength [dict get $size gain.bit_sides]]
    set last   [expr {(1 << $width) - 1}]
    set tt_code [dict get $size gain.tt_code]
    set measured [dict get $result measured]
    set lines [list \
        "[string repeat = 72]" \
        "Gain network of wien_osc: varactor, TRIM_GAIN bank and loop study" \
        "[string repeat = 72]" \
        "" \
        "Generated by \`$command\` at commit $commit from build/size/wien_osc.tcl; do not edit." \
        "Every figure below comes from that run, on the schematic of wien_ref, wien_bias," \
        "wien_amp and wien_gain with the Wien network at its sized values and no trim." \
        ""]

    lappend lines "1 Design" "--------" "" \
        [format "The feedback leg is %d unit%s of %s (W = %g um, L = %g um) in series with Cb," \
            [dict get $size gain.var_units] [expr {[dict get $size gain.var_units] == 1 ? "" : "s"}] \
            [dict get $names $device] [dict get $size gain.var_w] [dict get $size gain.var_l]] \
        [format "a cap_cmim of %s um square, from OUT to INN. C1 is not drawn, because it only narrows" [dict get $size load.cb_side]] \
        "the swing of the leg. C2 is a fixed cap_cmim plus the TRIM_GAIN bank from INN to VCM, with" \
        "its switches at the VCM end. INN takes its DC level from OUT through an rhigh and cap_cmim" \
        "low-pass to OUTF and two anti-parallel long PMOS from OUTF to INN, whose gates are set by" \
        "short replicas on OUTF and INP on sinks of the bias cell, and an rhigh resistor biases VX" \
        "from VCTRL." ""

    lappend lines "2 C-V study" "-----------" "" \
        "One unit of each thick-oxide candidate has its gate on the real VCM tap. The capacitance at" \
        "25 kHz is listed below for every fourth VCTRL point (fF)." ""
    set header {VCTRL}
    set cv_corners [dict keys $cv]
    foreach name $cv_corners {
        lappend header "hvp $name" "svar $name"
    }
    set rows {}
    set count [llength [dict get $cv [lindex $cv_corners 0] rows]]
    for {set k 0} {$k < $count} {incr k 4} {
        set row [list [format "%.2f VDD" [expr {double($k) / ($count - 1)}]]]
        foreach name $cv_corners {
            set point [lindex [dict get $cv $name rows] $k]
            lappend row [format %.1f [expr {[lindex $point 1] * 1e15}]] [format %.1f [expr {[lindex $point 2] * 1e15}]]
        }
        lappend rows $row
    }
    lappend lines {*}[bench::table $header $rows]
    set thin [dict get $spec gain.thin_corner]
    if {[dict exists $cv $thin]} {
        set points [dict get $cv $thin rows]
        lappend lines [format "At %s, thin-oxide devices of %g x %g um with the same connection draw up to %s (sg13_lv_pmos)" \
            $thin [dict get $spec gain.thin_w] [dict get $spec gain.thin_l] \
            [divider::engineering [tcl::mathfunc::max {*}[lmap row $points {lindex $row 3}]] A]] \
            [format "and %s (sg13_lv_nmos) of gate current over the sweep, against none for the thick-oxide devices." \
            [divider::engineering [tcl::mathfunc::max {*}[lmap row $points {lindex $row 4}]] A]] ""
    }

    lappend lines "3 Loop study" "------------" "" \
        "The loop is broken at INP, where the Wien network drives only the probe. For every TRIM_GAIN" \
        "code VCTRL is swept from 0 V to VDD, and the loop gain is read at the zero-phase frequency." \
        "The code of each corner is picked by the margin rule against the specification's 0.95 and" \
        [format "1.15, and the window lists the codes that hold the design target of %g and %g." \
            [dict get $spec gain.target_low] [dict get $spec gain.target_high]] ""
    if {[dict get $result bisected]} {
        lappend lines "In this short form only the codes that a bisection for the margin rule visits were run at" \
            "each corner, so the window lists those of them that hold the design target." ""
    }
    set rows {}
    foreach row [dict get $result rows] {
        lappend rows [list [dict get $row corner] [dict get $row code] \
            [format %.3f [dict get $row least]] [format %.3f [dict get $row greatest]] \
            [format %.3f [dict get $row margin]] [dict get $row window] [dict get $row c2_window] \
            [format "%.1f to %.1f" [expr {[dict get $row f0_low] / 1e3}] [expr {[dict get $row f0_high] / 1e3}]]]
    }
    lappend lines {*}[bench::table {corner code "least L" "greatest L" margin window "C2 window (pF)" "f0 (kHz)"} $rows]

    lappend lines "4 TRIM_GAIN bank" "----------------" "" \
        [format "The bank has %d bits. C2 was measured code by code at tt with INN driven and VCM held." $width] \
        [format "It rises monotonically from %.3f pF at code 0 to %.3f pF at code %d, the tt code %d gives %.3f pF," \
            [expr {[lindex $measured 0] * 1e12}] [expr {[lindex $measured end] * 1e12}] $last $tt_code \
            [expr {[lindex $measured $tt_code] * 1e12}]] \
        [format "so the bank spans %+.1f%% to %+.1f%% about the tt code, and the largest step is %.2f%% of it." \
            [expr {([lindex $measured 0] / [lindex $measured $tt_code] - 1) * 100}] \
            [expr {([lindex $measured end] / [lindex $measured $tt_code] - 1) * 100}] \
            [expr {[dict get $result step_max] * 100}]] ""
    lappend lines "The loop gain with the code forced to each end of the bank is listed below." ""
    set rows [lmap end [dict get $result ends] {
        lassign $end name code least greatest
        list $name $code [format %.3f $least] [format %.3f $greatest]
    }]
    lappend lines {*}[bench::table {corner code "least L" "greatest L"} $rows]
    lappend lines "With C2 and every bit halved, the loop gain at code $last is listed below." ""
    set rows [lmap entry [dict get $result halved] {
        lassign $entry name least greatest
        list $name [format %.3f $least] [format %.3f $greatest]
    }]
    lappend lines {*}[bench::table {corner "least L" "greatest L"} $rows]

    lappend lines "5 DC error" "----------" "" \
        "The operating point of the closed amplifier with the gain and Wien networks is taken at every" \
        "VCTRL point with the picked code. The offsets are INN minus VCM, OUT minus VCM and VX minus" \
        "VCTRL, which is the leakage into VX times its rhigh. INN IR is the net current of the DC" \
        "element into INN times its small-signal resistance there, R INN." \
        "The greatest of each over the sweep is listed below (mV, MOhm)." ""
    set rows {}
    foreach row [dict get $result errors] {
        lappend rows [list [dict get $row corner] \
            [format %.3f [expr {[dict get $row inn_off] * 1e3}]] [format %.3f [expr {[dict get $row inn_ir] * 1e3}]] \
            [format %.2f [expr {[dict get $row out_off] * 1e3}]] \
            [format %.3f [expr {[dict get $row vx_off] * 1e3}]] \
            [format "%.0f to %.0f" [expr {[dict get $row r_inn_min] / 1e6}] [expr {[dict get $row r_inn_max] / 1e6}]]]
    }
    lappend lines {*}[bench::table {corner "INN off" "INN IR" "OUT off" "VX off" "R INN"} $rows]
    lappend lines "The time constants, with the greatest R INN and the rhigh of VX at each corner, are listed" \
        "below. With the amplifier holding INN at INP, the DC element charges only the leg, so OUT's DC" \
        "level settles with R INN times the greatest leg (DC loop), which must be under" \
        "[expr {[dict get $spec gain.settle_max] * 1e3}] ms like the time constant of VX. INN's own constant" \
        "with OUT held, across C2 and the leg, is given beside it and is not bound." ""
    set rows [lmap entry [dict get $result taus] {
        lassign $entry name tau_inn tau_vx r_vx tau_dc
        list $name [format %.3f [expr {$tau_dc * 1e3}]] [format %.2f [expr {$tau_inn * 1e3}]] \
            [format %.1f [expr {$r_vx / 1e6}]] [format %.2f [expr {$tau_vx * 1e3}]]
    }]
    lappend lines {*}[bench::table {corner "DC loop (ms)" "INN, OUT held (ms)" "R VX (MOhm)" "VX (ms)"} $rows]

    set failures [dict get $result failures]
    set short [dict get $result short]
    lappend lines "6 Result" "--------" ""
    if {[llength $failures] == 0} {
        lappend lines "Every corner holds the specification's 0.95 and 1.15 at its picked code, every pick lies at" \
            "least [dict get $spec gain.spare] steps inside the bank, the halved C2 stays below the high-gain limit," \
            "and every DC error is under [expr {[dict get $spec gain.error_max] * 1e3}] mV." ""
    } else {
        lappend lines "The run missed the points below." ""
        foreach failure $failures {
            lappend lines "- $failure"
        }
        lappend lines ""
    }
    if {[llength $short]} {
        lappend lines "The design target is missed at the corners below, which stay open." ""
        foreach miss $short {
            lappend lines "- $miss"
        }
        lappend lines ""
    } else {
        lappend lines [format "Every corner holds the design target of %g and %g at its picked code." \
            [dict get $spec gain.target_low] [dict get $spec gain.target_high]] ""
    }
    return [join $lines "\n"]
}
