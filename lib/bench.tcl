# ----------------------------------------------------------------------------
# bench.tcl   amp and bias benches over the corners
# ----------------------------------------------------------------------------

package provide alosize::bench 1.0
package require alosize::ngspice
package require alosize::corners
package require alosize::netlist
package require alosize::probe

namespace eval bench {
    # deck, cells it instantiates, and the figures it prints
    variable benches {
        amp {
            deck    bench/ac_amp.sp
            cells   {wien_ref wien_bias wien_amp}
            figures {gain_db gbw_khz ugf_khz pm_deg i_total_ua gm1_us tail_mv out_v}
        }
        bias {
            deck    bench/tran_bias.sp
            cells   {wien_ref wien_bias}
            figures {i_core_na i_bias_na i_pr_fb_pa vbp_v start_mv}
        }
        vx {
            deck    bench/tran_vx.sp
            cells   {wien_gain}
            figures {rhigh_shift_mv pseudo_shift_mv rhigh_step pseudo_step}
        }
    }

    # load parameters of the amp bench and the size-file keys they follow
    variable loads {
        rs_l     wien.r_l
        c_side   wien.c_side
        leg_side load.leg_side
        cb_side  load.cb_side
    }
}

# ============================================================================
# Runs
# ============================================================================

proc bench::entry {name} {
    variable benches
    if {![dict exists $benches $name]} {
        error "bench: no bench $name (known: [join [dict keys $benches] {, }])"
    }
    return [dict get $benches $name]
}

# One run of a bench at each corner on the netlists in a folder. Returns a
# list of dicts, one a corner. With a folder of schematics, the netlists are
# extracted ones, and each device probe of the deck becomes the sum over the
# extracted fingers of the schematic's device.
proc bench::sweep {name table corners folder {schematics ""}} {
    set entry [entry $name]
    set cells [dict get $entry cells]
    set netlists [lmap cell $cells {file join $folder $cell.spice}]
    set body [corners::bench [dict get $entry deck] $netlists]
    set tag ""
    if {$schematics ne ""} {
        set body [probe::rewrite $body [probe::instances $body $cells] \
            [texts $schematics $cells] [texts $folder $cells]]
        set tag _extracted
    }
    set rows {}
    foreach corner $corners {
        set values [ngspice::run bench_${name}${tag}_$corner $body [dict get $entry figures] \
            -corner [limits::corner $table $corner] -title "$name bench"]
        lappend rows [dict merge [dict create corner $corner] $values]
    }
    return $rows
}

# Text of each cell's netlist in a folder.
proc bench::texts {folder cells} {
    set texts [dict create]
    foreach cell $cells {
        set path [file join $folder $cell.spice]
        if {![file readable $path]} {
            error "bench: no netlist of $cell at $path"
        }
        set channel [open $path r]
        dict set texts $cell [read $channel]
        close $channel
    }
    return $texts
}

# ============================================================================
# Checks
# ============================================================================

# Rows where a figure misses a design target; sense is min or max. Every
# row must hold the figure as a number.
proc bench::misses {rows figure sense target} {
    if {$sense ni {min max}} {
        error "bench: sense is min or max, not $sense"
    }
    if {![string is double -strict $target]} {
        error "bench: target '$target' of $figure is not a number"
    }
    if {[llength $rows] == 0} {
        error "bench: no rows to check $figure on"
    }
    set found {}
    foreach row $rows {
        if {![dict exists $row $figure]} {
            error "bench: the row at [dict get $row corner] has no $figure"
        }
        set value [dict get $row $figure]
        if {![string is double -strict $value]} {
            error "bench: $figure '$value' at [dict get $row corner] is not a number"
        }
        if {($sense eq "min" && $value < $target) || ($sense eq "max" && $value > $target)} {
            lappend found [format "%s = %s at %s, %s %s" $figure $value [dict get $row corner] \
                [expr {$sense eq "min" ? "below" : "past"}] $target]
        }
    }
    return $found
}

# The design targets of each bench, as {figure sense spec-key}.
proc bench::targets {name} {
    switch $name {
        amp     { return {pm_deg min amp.pm_min} }
        bias    { return {start_mv max bias.start_max_mv} }
        vx      { return {} }
        default { error "bench: no targets for $name" }
    }
}

proc bench::check {name rows spec} {
    set found {}
    foreach {figure sense key} [targets $name] {
        lappend found {*}[misses $rows $figure $sense [dict get $spec $key]]
    }
    return $found
}

# The amp bench's load parameters must equal the size file.
proc bench::check_loads {deck size} {
    variable loads
    if {![file readable $deck]} {
        error "bench: no bench at $deck"
    }
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param\s+(.*)$} $text -> params]} {
        error "bench: $deck has no .param line"
    }
    set found {}
    foreach {param key} $loads {
        if {![regexp "(?:^|\\s)$param=(\\S+)" $params -> value]} {
            error "bench: $deck sets no $param"
        }
        if {![string is double -strict $value] || $value != [dict get $size $key]} {
            lappend found "$param = $value in $deck, $key = [dict get $size $key] in the size file"
        }
    }
    return $found
}

# ============================================================================
# Report
# ============================================================================

proc bench::table {header rows} {
    set widths {}
    foreach column $header {
        lappend widths [string length $column]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set format [join [lmap width $widths {format "%%-%ds" $width}] "  "]
    set lines [list $rule [string trimright [format $format {*}$header]] $rule]
    foreach row $rows {
        lappend lines [string trimright [format $format {*}$row]]
    }
    lappend lines $rule ""
    return $lines
}

proc bench::report {size amp bias budget faulted spec table command commit} {
    set fault [dict get $spec amp.fault_corner]
    set limit [dict get [limits::spec $table supply_current] max]
    set lines [list \
        ".. [string repeat - 74]" \
        ".. amp_bias.rst   amplifier and bias over the six corners" \
        ".. [string repeat - 74]" \
        ".. Generated by alosize characterise; do not edit." \
        "" \
        "Amplifier and bias over the six corners" \
        "=======================================" \
        "" \
        "The runs below were made on the schematic netlists of wien_ref, wien_bias" \
        "and wien_amp at the six corners of the specification, by \`\`$command\`\`" \
        "at commit $commit. The derivation of every value is in build/size/wien_osc.tcl." \
        "" \
        "1 Sized values" \
        "--------------" \
        "" \
        "The devices of the two cells are listed below (W and L in um)." \
        ""]
    set limit [dict get $size layout.segment_l]
    set rb [netlist::segments [dict get $size bias.rb_l] $limit]
    set pr [netlist::segments [dict get $size bias.pr_l] $limit]
    set sl [netlist::segments [dict get $size bias.su_leak_l] $limit]
    set rz [netlist::segments [dict get $size amp.rz_l] $limit]
    set devices [list \
        [list "core NMOS (XMN1, XMN2)" sg13_lv_nmos [dict get $size bias.n_w] [dict get $size bias.n_l] "1, [dict get $size bias.k]"] \
        [list "PMOS mirror (XMP1, XMP2, XMSP)" sg13_lv_pmos [dict get $size bias.p_w] [dict get $size bias.p_l] "1, 1, 1"] \
        [list "Rb (XRB), segments in series" rhigh [dict get $size bias.rb_w] [lindex $rb 1] [lindex $rb 0]] \
        [list "pseudo-resistor sinks (XMOF, XMOP), segments in series" sg13_lv_nmos [dict get $size bias.pr_w] [lindex $pr 1] [lindex $pr 0]] \
        [list "start-up hold (XMSL), segments in series" sg13_lv_nmos [dict get $size ref.unit_w] [lindex $sl 1] [lindex $sl 0]] \
        [list "start-up inverter (XMIP, XMIN)" "sg13_lv_pmos, nmos" [dict get $size bias.su_inv_w] [dict get $size bias.su_inv_l] "1, 1"] \
        [list "start-up kick (XMNK)" sg13_lv_nmos [dict get $size bias.su_w] [dict get $size bias.su_l] 1] \
        [list "tail (XMT)" sg13_lv_pmos [dict get $size bias.p_w] [dict get $size bias.p_l] [dict get $size amp.tail_m]] \
        [list "input pair (XM1, XM2), fingers" sg13_lv_pmos [dict get $size amp.in_finger_w] [dict get $size amp.in_l] "2, 2"] \
        [list "NMOS load (XM3, XM4), fingers" sg13_lv_nmos [dict get $size amp.load_finger_w] [dict get $size amp.load_l] "2, 2"] \
        [list "second stage (XM6), load fingers" sg13_lv_nmos [dict get $size amp.load_finger_w] [dict get $size amp.load_l] [expr {2 * [dict get $size amp.second_m]}]] \
        [list "second-stage source (XM7)" sg13_lv_pmos [dict get $size bias.p_w] [dict get $size bias.p_l] [dict get $size amp.source_m]] \
        [list "Miller capacitor (XCC)" cap_cmim [dict get $size amp.cc_side] [dict get $size amp.cc_side] 1] \
        [list "zero resistor (XRZ), segments in series" rhigh [dict get $size amp.rz_w] [lindex $rz 1] [lindex $rz 0]]]
    lappend lines {*}[table {device kind W L m} $devices]

    lappend lines "2 Amplifier" "-----------" "" \
        "The amp bench (bench/ac_amp.sp) drives the Wien network at its sized values and the" \
        "gain network's Cb into the varactor's greatest capacitance with INN at AC ground, and" \
        "closes the loop at DC only." \
        "GBW is the gain times the frequency at 10 kHz, and UGF is the unity-gain crossing." \
        "Its results are listed below." ""
    set rows {}
    foreach row $amp {
        lappend rows [list [dict get $row corner] [format %.1f [dict get $row gain_db]] \
            [format %.0f [dict get $row gbw_khz]] [format %.0f [dict get $row ugf_khz]] \
            [format %.1f [dict get $row pm_deg]] [format %.0f [dict get $row tail_mv]] \
            [format %.3f [dict get $row out_v]] [format %.3f [dict get $row i_total_ua]]]
    }
    lappend lines {*}[table {corner "gain (dB)" "GBW (kHz)" "UGF (kHz)" "PM (deg)" "tail VSD (mV)" "OUT (V)" "IDD (uA)"} $rows]
    set least [corners::extreme $amp pm_deg least]
    lappend lines [format "The least phase margin is %.1f degrees, at %s, against the design target of %g degrees." \
        [dict get $least pm_deg] [dict get $least corner] [dict get $spec amp.pm_min]] ""

    lappend lines "3 Bias" "------" "" \
        "The bias bench (bench/tran_bias.sp) gives the branch currents of a settled copy, with the" \
        "sinks held at a quarter of the supply, and the greatest VBP error after 8 ms of copies on supply" \
        "ramps of 1 us, 10 us, 1 ms and 5 ms and of a copy held in the zero-current state at the" \
        "start on a steady supply. Its results are listed below." ""
    set rows {}
    foreach row $bias {
        lappend rows [list [dict get $row corner] [format %.2f [dict get $row i_core_na]] \
            [format %.1f [dict get $row i_bias_na]] [format %.0f [dict get $row i_pr_fb_pa]] \
            [format %.3f [dict get $row start_mv]]]
    }
    lappend lines {*}[table {corner "core (nA)" "cell (nA)" "PR_FB sink (pA)" "start (mV)"} $rows]
    set worst [corners::extreme $bias start_mv greatest]
    lappend lines [format "Every copy reached the settled VBP within %.3f mV (greatest at %s), against the design target of %g mV." \
        [dict get $worst start_mv] [dict get $worst corner] [dict get $spec bias.start_max_mv]] ""

    lappend lines "4 Current budget" "----------------" "" \
        "The static supply current of the divider, bias and amplifier as a follower at VCM is" \
        "listed below, with the amplifier's share including its tail." ""
    set rows {}
    foreach row $budget {
        lappend rows [list [dict get $row corner] [format %.1f [expr {[dict get $row i_ref] * 1e9}]] \
            [format %.1f [expr {[dict get $row i_bias] * 1e9}]] [format %.1f [expr {[dict get $row i_tail] * 1e9}]] \
            [format %.1f [expr {[dict get $row i_amp] * 1e9}]] [format %.1f [expr {[dict get $row i_total] * 1e9}]]]
    }
    lappend lines {*}[table {corner "divider (nA)" "bias (nA)" "tail (nA)" "amplifier (nA)" "total (nA)"} $rows]
    foreach row $budget {
        if {[dict get $row corner] eq $fault} {
            set real [dict get $row i_total]
        }
    }
    lappend lines [format "At %s the total is %.3f uA. With the tail mirror ratio doubled it is %.3f uA, %s the supply_current limit of %g uA." \
        $fault [expr {$real * 1e6}] [expr {[dict get $faulted i_total] * 1e6}] \
        [expr {[dict get $faulted i_total] * 1e6 > $limit ? "past" : "within"}] $limit] \
        "These figures are static. The supply current while oscillating is the osc bench's, which is not built yet." ""
    return [join $lines "\n"]
}

# ============================================================================
# Extracted against schematic
# ============================================================================

# Figures of two sweeps side by side, corner by corner, with the change of
# each in percent of the schematic's value. Both sweeps must hold the same
# corners and every figure as a number.
proc bench::compare {schematic extracted figures} {
    if {[llength $schematic] == 0 || [llength $schematic] != [llength $extracted]} {
        error "bench: the two sweeps hold [llength $schematic] and [llength $extracted] corners"
    }
    set rows {}
    foreach left $schematic right $extracted {
        set corner [dict get $left corner]
        if {[dict get $right corner] ne $corner} {
            error "bench: corner $corner of the schematic meets [dict get $right corner] of the extracted sweep"
        }
        foreach figure $figures {
            set values {}
            foreach row [list $left $right] side {schematic extracted} {
                if {![dict exists $row $figure] || ![string is double -strict [dict get $row $figure]]} {
                    error "bench: the $side row at $corner has no number for $figure"
                }
                lappend values [dict get $row $figure]
            }
            lassign $values before after
            if {$before == 0} {
                error "bench: $figure at $corner is zero on the schematic, so its change has no percentage"
            }
            lappend rows [dict create corner $corner figure $figure schematic $before extracted $after \
                change [expr {100.0 * ($after - $before) / abs($before)}]]
        }
    }
    return $rows
}

# Rows of a comparison whose change lies past a bound in percent, either way.
proc bench::moved {rows bound} {
    if {![string is double -strict $bound] || $bound < 0} {
        error "bench: the bound of a change must be a number of percent, not '$bound'"
    }
    return [lmap row $rows {
        if {abs([dict get $row change]) <= $bound} continue
        set row
    }]
}

proc bench::compare_report {amp bias bound command commit} {
    set lines [list \
        ".. [string repeat - 74]" \
        ".. amp_bias_extracted.rst   amplifier and bias after extraction" \
        ".. [string repeat - 74]" \
        ".. Generated by alosize extracted; do not edit." \
        "" \
        "Amplifier and bias after extraction" \
        "===================================" \
        "" \
        "The amp and bias benches below ran at the six corners of the specification on the" \
        "netlists that signoff extracts from the layouts of wien_ref, wien_bias and wien_amp," \
        "and on the schematic netlists, by \`\`$command\`\` at commit $commit. The change is" \
        "the extracted value less the schematic one, in percent of the schematic one." \
        ""]
    set section 0
    foreach {title rows} [list Amplifier $amp Bias $bias] {
        incr section
        set heading "$section $title"
        lappend lines $heading [string repeat - [string length $heading]] ""
        lappend lines "The figures of the [string tolower $title] bench are listed below." ""
        set table {}
        foreach row $rows {
            lappend table [list [dict get $row corner] [dict get $row figure] \
                [format %.4g [dict get $row schematic]] [format %.4g [dict get $row extracted]] \
                [format %+.1f [dict get $row change]]]
        }
        lappend lines {*}[table {corner figure schematic extracted {change (%)}} $table]
    }
    set picked [lmap row $amp {
        if {[dict get $row figure] ni {gbw_khz pm_deg}} continue
        set row
    }]
    set moved [moved $picked $bound]
    incr section
    set heading "$section Changes past $bound%"
    lappend lines $heading [string repeat - [string length $heading]] ""
    if {[llength $moved] == 0} {
        lappend lines "No GBW or phase margin moved by more than $bound% at any corner." ""
    } else {
        lappend lines "The GBW and phase-margin figures that moved by more than $bound% are listed below." ""
        lappend lines {*}[table {corner figure {change (%)}} [lmap row $moved {
            list [dict get $row corner] [dict get $row figure] [format %+.1f [dict get $row change]]
        }]]
    }
    return [join $lines "\n"]
}
