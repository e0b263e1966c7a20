# ----------------------------------------------------------------------------
# loop.tcl   loop bench of wien_osc and its trim picks
# ----------------------------------------------------------------------------

package provide alosize::loop 1.0
package require alosize::ngspice
package require alosize::trim
package require alosize::wien

namespace eval loop {
    variable band     {4e3 200e3 60}
    variable aim      1.05
    variable floor    1.01
    variable steps    12
    variable taps     {}
}

# ============================================================================
# Circuit
# ============================================================================

# The netlist with the amplifier's INP taken out to a port INP_AMP and the
# Wien network's INP made a port, so that the probe can sit between them.
proc loop::probed {text} {
    set lines [split $text "\n"]
    lassign [span $lines] header ends
    set found {}
    for {set index $header} {$index < $ends} {incr index} {
        if {[regexp -nocase {^\s*xamp\s} [lindex $lines $index]]} {
            lappend found $index
        }
    }
    if {[llength $found] != 1} {
        error "loop: wien_osc has [llength $found] amplifier instances XAMP, not one"
    }
    set index [lindex $found 0]
    set words [regexp -all -inline {\S+} [lindex $lines $index]]
    if {[string toupper [lindex $words 3]] ne "INP"} {
        error "loop: the third node of XAMP is [lindex $words 3], not INP"
    }
    lset words 3 INP_AMP
    lset lines $index [join $words " "]
    lset lines $header "[lindex $lines $header] INP_AMP INP"
    return [join $lines "\n"]
}

# Line indices of the .subckt and .ends lines of wien_osc.
proc loop::span {lines} {
    set header -1
    set index 0
    foreach line $lines {
        if {$header < 0 && [regexp -nocase {^\s*\.subckt\s+wien_osc\s} $line]} {
            set header $index
        } elseif {$header >= 0 && [regexp -nocase {^\s*\.ends} $line]} {
            return [list $header $index]
        }
        incr index
    }
    error "loop: the netlist has no subcircuit wien_osc"
}

# Source names of the trim inputs, in the port order of wien_osc.
proc loop::inputs {size} {
    set names {}
    foreach {prefix key} {f wien.fine_bits c wien.coarse_bits} {
        for {set i 0} {$i < [dict get $size $key]} {incr i} {
            lappend names $prefix$i
        }
    }
    for {set i 0} {$i < [llength [dict get $size gain.bit_sides]]} {incr i} {
        lappend names g$i
    }
    return $names
}

# The circuit of one sample, with the same netlist text in every run of
# that sample, so that each run draws the same mismatch. The probe closes
# the loop at DC. With levels, a list of 0 and 1 for the trim inputs, each
# input is tied to VSS or VDD, and supply and vctrl give their sources.
proc loop::circuit {size netlist vdd {levels {}} {supply ""} {vctrl 0}} {
    set inputs [inputs $size]
    if {$supply eq ""} {
        set supply "dc $vdd"
    }
    set lines [list [probed $netlist] "" \
        "vdd   vdd 0 $supply" \
        "vctrl vctrl 0 dc $vctrl" \
        "xdut  vdd 0 out vctrl [join $inputs] tap1 inp_amp inp_net wien_osc" \
        "vz    inp_amp inp_net dc 0 ac 0" \
        "iz    0 inp_amp dc 0 ac 0"]
    if {[llength $levels] == 0} {
        foreach name $inputs {
            lappend lines "v$name $name 0 dc 0"
        }
    } elseif {[llength $levels] != [llength $inputs]} {
        error "loop: [llength $levels] trim levels for [llength $inputs] inputs"
    } else {
        foreach name $inputs level $levels {
            lappend lines "v$name $name [expr {$level ? "vdd" : "0"}] dc 0"
        }
    }
    # A shunt of 10 TOhm on every node keeps the inner nodes of the series
    # sinks from floating while the core is off, where the power-up transient
    # otherwise stops with too small a time step; it leaks about 50 fA.
    lappend lines ".option gmin=1e-15 rshunt=1e13" \
        [format ".nodeset v(xdut.vbp)=%.3f v(xdut.inn)=%.3f v(out)=%.3f v(inp_amp)=%.3f v(inp_net)=%.3f" \
            [expr {$vdd - 0.35}] {*}[lrepeat 4 [expr {$vdd / 2}]]]
    return [join $lines "\n"]
}

# Trim levels of a Wien code and a TRIM_GAIN code, in input order.
proc loop::levels {size wien gain} {
    set structure [wien::sized $size]
    set width [expr {[dict get $structure fine_bits] + [dict get $structure coarse_bits]}]
    return [concat [gain::bits $wien $width] [gain::bits $gain [llength [dict get $size gain.bit_sides]]]]
}

# Control lines that set the trim inputs to a Wien code and a TRIM_GAIN
# code at a supply.
proc loop::codes {size wien gain vdd} {
    set values [levels $size $wien $gain]
    set lines {}
    foreach name [inputs $size] value $values {
        lappend lines "alter v$name dc = [expr {$value ? $vdd : 0}]"
    }
    return $lines
}

# Control lines of one Tian probe point: a voltage and a current injection,
# the loop gain L = -(Tv Ti - 1)/(Tv + Ti + 2) of the positive-feedback
# loop, and its zero-phase frequency, gain there and phase at freq.
proc loop::point {tag freq} {
    variable band
    lassign $band low high per_decade
    return [list \
        "alter vz acmag = 1" "alter iz acmag = 0" \
        "ac dec $per_decade $low $high" \
        "let tv = -v(inp_net) / v(inp_amp)" \
        "set vplot = \$curplot" \
        "alter vz acmag = 0" "alter iz acmag = 1" \
        "ac dec $per_decade $low $high" \
        "let ti = i(vz) / (1 - i(vz))" \
        "let tvi = {\$vplot}.tv" \
        "let lg = -(tvi * ti - 1) / (tvi + ti + 2)" \
        "let ph = 180 * cph(lg) / pi" \
        "let mag = abs(lg)" \
        "meas ac m_f when ph=0 fall=1" \
        "meas ac m_l find mag when ph=0 fall=1" \
        "meas ac m_p find ph at=$freq" \
        "echo \"f_$tag = \$&m_f\"" \
        "echo \"l_$tag = \$&m_l\"" \
        "echo \"p_$tag = \$&m_p\"" \
        "destroy all"]
}

# ============================================================================
# Searches
# ============================================================================

# Zero-phase frequency of Wien codes at the tt TRIM_GAIN code and mid
# VCTRL.
proc loop::wien_body {setup codes} {
    set size [dict get $setup size]
    set vdd  [dict get $setup vdd]
    set lines [list [dict get $setup circuit] ".control" "alter vctrl dc = [expr {$vdd / 2}]" \
        {*}[codes $size [lindex $codes 0] [dict get $size gain.tt_code] $vdd] "op" \
        "let tap1_v = v(tap1)" "let tap2_v = v(xdut.vcm)" "let tap3_v = v(xdut.tap3)" \
        "echo \"tap1_v = \$&tap1_v\"" "echo \"tap2_v = \$&tap2_v\"" "echo \"tap3_v = \$&tap3_v\""]
    foreach code $codes {
        lappend lines {*}[codes $size $code [dict get $size gain.tt_code] $vdd] {*}[point w$code [dict get $setup freq]]
    }
    lappend lines ".endc"
    return [join $lines "\n"]
}

# The code whose zero-phase frequency lies nearest the aim; an aim outside
# the frequencies of the two end codes fails.
proc loop::nearest {rows aim} {
    if {[llength $rows] < 2} {
        error "loop: the Wien search needs two codes or more"
    }
    foreach row $rows {
        lassign $row code f
        if {![string is double -strict $f] || $f <= 0} {
            error "loop: Wien code $code has no zero-phase frequency ($f)"
        }
    }
    set first [lindex $rows 0 1]
    set last  [lindex $rows end 1]
    if {$aim > max($first, $last) || $aim < min($first, $last)} {
        error [format "loop: %.3f kHz lies outside the Wien range, %.3f to %.3f kHz" \
            [expr {$aim / 1e3}] [expr {min($first, $last) / 1e3}] [expr {max($first, $last) / 1e3}]]
    }
    set best ""
    foreach row $rows {
        lassign $row code f
        set error [expr {abs($f - $aim)}]
        if {$best eq "" || $error < [lindex $best 1]} {
            set best [list $code $error $f]
        }
    }
    return [list [lindex $best 0] [lindex $best 2]]
}

# The message of loop::nearest for rows whose range does not hold the aim.
proc loop::nearest_message {rows aim} {
    catch {nearest $rows $aim} message
    return $message
}

# Loop gain of TRIM_GAIN codes over the VCTRL points at a Wien code.
proc loop::gain_body {setup wien codes points} {
    set size [dict get $setup size]
    set vdd  [dict get $setup vdd]
    set lines [list [dict get $setup circuit] ".control"]
    foreach code $codes {
        lappend lines {*}[codes $size $wien $code $vdd]
        set k 0
        foreach v $points {
            lappend lines "alter vctrl dc = $v" {*}[point g${code}_$k [dict get $setup freq]]
            incr k
        }
    }
    lappend lines ".endc"
    return [join $lines "\n"]
}

# Loop gain over the VCTRL points at the picked codes, at each supply.
proc loop::supply_body {setup wien gain supplies points} {
    set size [dict get $setup size]
    set lines [list [dict get $setup circuit] ".control"]
    set s 0
    foreach vdd $supplies {
        lappend lines "alter vdd dc = $vdd" {*}[codes $size $wien $gain $vdd]
        set k 0
        foreach v $points {
            lappend lines "alter vctrl dc = $v" {*}[point s${s}_$k [dict get $setup freq]]
            incr k
        }
        incr s
    }
    lappend lines ".endc"
    return [join $lines "\n"]
}

# The VCTRL point whose loop gain at the corner's supply lies nearest the
# aim among those with at least the floor at every supply; rows are
# {vctrl gain_here gain_at_each_supply...}. None fails.
proc loop::pick_vctrl {rows aim floor} {
    set best ""
    foreach row $rows {
        set gains [lrange $row 1 end]
        if {[llength $gains] < 2} {
            error "loop: VCTRL row '$row' has no gains at the supply ends"
        }
        foreach value $gains {
            if {![string is double -strict $value]} {
                error "loop: VCTRL row '$row' has a gain that is not a number"
            }
        }
        if {[tcl::mathfunc::min {*}$gains] < $floor} {
            continue
        }
        set error [expr {abs([lindex $row 1] - $aim)}]
        if {$best eq "" || $error < [lindex $best 1]} {
            set best [list [lindex $row 0] $error]
        }
    }
    if {$best eq ""} {
        error "loop: no VCTRL gives a loop gain of $floor or more at every supply"
    }
    return [lindex $best 0]
}

# (low - least) - (greatest - high) of one code's rows {vctrl gain}.
proc loop::balance {rows low high} {
    lassign [trim::range $rows] least greatest
    return [expr {($low - $least) - ($greatest - $high)}]
}

# Zero-phase frequency at a count of units, linear in 1/f between the two
# measured rows {code f0} about it.
proc loop::at_units {structure rows units} {
    set points [lsort -real -index 0 [lmap row $rows {list [wien::units $structure [lindex $row 0]] [lindex $row 1]}]]
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a n1 f1
        lassign $b n2 f2
        if {$units >= $n1 && $units <= $n2} {
            set inverse [expr {1.0 / $f1 + (1.0 / $f2 - 1.0 / $f1) * ($units - $n1) / double($n2 - $n1)}]
            return [expr {1.0 / $inverse}]
        }
    }
    error "loop: $units units lie outside the measured codes"
}

# ============================================================================
# Bench
# ============================================================================

# Setup of one corner or sample: the specification, the limits, the size
# file, the header and netlist text, and the corner's supply. The supply
# ends are the least and greatest of the specification's corners.
proc loop::setup {spec table size header netlist vdd} {
    set supplies [lmap name [limits::corners $table] {dict get [limits::corner $table $name] vdd}]
    set ends [list [tcl::mathfunc::min {*}$supplies] [tcl::mathfunc::max {*}$supplies]]
    return [dict create spec $spec size $size header $header vdd $vdd supplies $ends netlist $netlist \
        circuit [circuit $size $netlist $vdd] freq [dict get $spec wien.freq] \
        limit_low [dict get [limits::spec $table loop_gain_low] max] \
        limit_high [dict get [limits::spec $table loop_gain_high] min]]
}

# Setup from what signoff gives a command bench: SIGNOFF_HEADER and
# SIGNOFF_NETLIST files, SIGNOFF_VDD and the run folder SIGNOFF_DIR.
proc loop::from_signoff {spec table size} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "loop: $name is not set"
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $::env($name)]} {
            error "loop: $name names no readable file ($::env($name))"
        }
    }
    set vdd $::env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "loop: SIGNOFF_VDD '$vdd' is not a supply"
    }
    set ngspice::root $::env(SIGNOFF_DIR)
    return [setup $spec $table $size [text $::env(SIGNOFF_HEADER)] [text $::env(SIGNOFF_NETLIST)] $vdd]
}

# Setup of a signoff command bench from the project's own files.
proc loop::signoff_setup {top} {
    set spec  [spec::read [file join $top spec wien_osc.tcl]]
    set table [limits::read [file join $top signoff wien_osc.limits.toml]]
    set size  [size::read [file join $top build size wien_osc.tcl]]
    return [from_signoff $spec $table $size]
}

proc loop::text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc loop::run {setup name body expect} {
    set body [seeded $setup $name $body]
    return [ngspice::run $name $body $expect -header [dict get $setup header] -title "loop bench"]
}

# The deck with a .nodeset of every node at the operating point of its first
# analysis, found by a run of its own with the same header, so the same
# mismatch. Without it each operating point of the oscillator takes some 500
# iterations of dynamic gmin stepping; from it, about ten. A deck of one
# analysis is returned as it is.
proc loop::seeded {setup name body} {
    set lines [split $body "\n"]
    set control [lsearch -exact $lines ".control"]
    set analyses [lsearch -all -regexp $lines {^(ac|op|dc|tran|noise)(\s|$)}]
    if {$control < 0 || [llength $analyses] < 2} {
        return $body
    }
    set circuit [lsearch -all -inline -not -regexp [lrange $lines 0 [expr {$control - 1}]] {^\.nodeset\s}]
    set first [lindex $analyses 0]
    set deck [concat [lrange $lines 0 $first-1] [list "op" "print all" ".endc"]]
    ngspice::run ${name}_op [join $deck "\n"] {} -header [dict get $setup header] -title "loop bench operating point"
    set channel [open [file join $ngspice::root ${name}_op run.log] r]
    set text [read $channel]
    close $channel
    set nodesets [nodesets $text]
    if {[llength $nodesets] == 0} {
        error "loop: run ${name}_op printed no node voltages"
    }
    return [join [concat $circuit $nodesets [lrange $lines $control end]] "\n"]
}

# .nodeset lines of the node voltages that `print all` wrote after an
# operating point, branch currents left out.
proc loop::nodesets {text} {
    set found {}
    foreach {- node value} [regexp -all -inline -line {^\s*([\w.:\[\]]+)\s*=\s*(\S+)\s*$} $text] {
        if {[string match *#* $node] || ![string is double -strict $value]} {
            continue
        }
        lappend found ".nodeset v($node)=$value"
    }
    return $found
}

# Rows {code f0} of Wien codes; the taps of the first run go to taps.
proc loop::wien_run {setup name codes} {
    variable taps
    set values [run $setup $name [wien_body $setup $codes] [concat {tap1_v tap2_v tap3_v} [lmap code $codes {string cat f_w $code}]]]
    set taps [lmap key {tap1_v tap2_v tap3_v} {dict get $values $key}]
    return [lmap code $codes {list $code [dict get $values f_w$code]}]
}

# Rows {vctrl gain} of TRIM_GAIN codes at a Wien code: a dict by code.
proc loop::gain_run {setup name wien codes points} {
    set expect {}
    foreach code $codes {
        foreach k [netlist::range [llength $points]] {
            lappend expect l_g${code}_$k
        }
    }
    set values [run $setup $name [gain_body $setup $wien $codes $points] $expect]
    set table [dict create]
    foreach code $codes {
        set k 0
        foreach v $points {
            dict lappend table $code [list $v [dict get $values l_g${code}_$k]]
            incr k
        }
    }
    return $table
}

# The Wien code whose zero-phase frequency lies nearest the aim, at the tt
# TRIM_GAIN code and mid VCTRL: first at every eighth count of units, then
# between the two that hold the aim. The frequency falls as the units rise.
proc loop::wien_search {setup label} {
    variable taps
    set size [dict get $setup size]
    set freq [dict get $setup freq]
    set order [wien::ordered [wien::sized $size]]
    set coarse {}
    for {set k 0} {$k < [llength $order]} {incr k 8} {
        lappend coarse [lindex $order $k]
    }
    if {[lindex $coarse end] ne [lindex $order end]} {
        lappend coarse [lindex $order end]
    }
    set wien_rows [wien_run $setup ${label}_wien $coarse]
    set tap_values $taps
    set coarse_rows $wien_rows
    set first_f [lindex $wien_rows 0 1]
    set last_f  [lindex $wien_rows end 1]
    if {$freq > $first_f || $freq < $last_f} {
        set end [expr {$freq > $first_f ? 0 : "end"}]
        return [dict create wien [lindex $wien_rows $end 0] f_wien [lindex $wien_rows $end 1] wien_rows $wien_rows \
            coarse_rows $coarse_rows taps $tap_values outside [nearest_message $wien_rows $freq]]
    }
    set k 0
    while {[lindex $wien_rows [expr {$k + 1}] 1] > $freq} {
        incr k
    }
    set first [lsearch -exact $order [lindex $wien_rows $k 0]]
    set last  [lsearch -exact $order [lindex $wien_rows [expr {$k + 1}] 0]]
    set between [lrange $order [expr {$first + 1}] [expr {$last - 1}]]
    if {[llength $between]} {
        set wien_rows [lsort -integer -index 2 [concat [lmap row $wien_rows {list {*}$row [lsearch -exact $order [lindex $row 0]]}] \
            [lmap row [wien_run $setup ${label}_wien_fine $between] {list {*}$row [lsearch -exact $order [lindex $row 0]]}]]]
        set wien_rows [lmap row $wien_rows {lrange $row 0 1}]
    }
    lassign [nearest $wien_rows $freq] wien f_wien
    return [dict create wien $wien f_wien $f_wien wien_rows $wien_rows coarse_rows $coarse_rows taps $tap_values outside ""]
}

# The margin-rule TRIM_GAIN code at a Wien code, by bisection: the loop
# gain rises with C2 at every VCTRL point, so the code is one of the two
# about the change of sign of (low - least) - (greatest - high). From a
# start code, the bracket is found by steps of 1, 2, 4 and so on away from
# it on the side of the sign, which takes two runs where the code moves by
# one. Returns the best of trim::best with the rows of every code run.
proc loop::gain_search {setup label wien {start ""}} {
    set spec [dict get $setup spec]
    set size [dict get $setup size]
    set low  [dict get $setup limit_low]
    set high [dict get $setup limit_high]
    set points [gain::points [dict get $setup vdd] [dict get $spec gain.vctrl_steps]]
    set last [expr {(1 << [llength [dict get $size gain.bit_sides]]) - 1}]
    set table [dict create]
    set run {{code} {
        upvar setup setup label label wien wien points points table table low low high high
        dict set table $code [dict get [gain_run $setup ${label}_gain_$code $wien [list $code] $points] $code]
        return [balance [dict get $table $code] $low $high]
    } ::loop}

    # bracket from the ends, or by steps from the start
    if {$start eq ""} {
        set lower 0
        set upper $last
        apply $run $lower
        apply $run $upper
    } else {
        if {![string is integer -strict $start] || $start < 0 || $start > $last} {
            error "loop: TRIM_GAIN start code '$start' is not a code from 0 to $last"
        }
        set sign [apply $run $start]
        set lower $start
        set upper $start
        set step 1
        while {$sign != 0} {
            if {$sign > 0} {
                set code [expr {min($last, $upper + $step)}]
                if {$code == $upper} {
                    break
                }
                set lower $upper
                set upper $code
            } else {
                set code [expr {max(0, $lower - $step)}]
                if {$code == $lower} {
                    break
                }
                set upper $lower
                set lower $code
            }
            set next [apply $run $code]
            if {($next > 0) != ($sign > 0) || $next == 0} {
                break
            }
            if {$sign > 0} {
                set lower $upper
            } else {
                set upper $lower
            }
            set step [expr {2 * $step}]
        }
    }

    # bisection inside the bracket
    while {$upper - $lower > 1} {
        set middle [expr {($lower + $upper) / 2}]
        if {[apply $run $middle] > 0} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    return [dict replace [trim::best $table [lsort -integer [dict keys $table]] $low $high] table $table]
}

# The supplies of the VCTRL rule, the corner's first, and the grid from 0
# to the least of them.
proc loop::supplies {setup} {
    return [linsert [dict get $setup supplies] 0 [dict get $setup vdd]]
}

proc loop::grid {setup} {
    variable steps
    set top [tcl::mathfunc::min {*}[supplies $setup]]
    return [lmap k [netlist::range [expr {$steps + 1}]] {format %.4f [expr {$k * $top / $steps}]}]
}

# Loop gain at VCTRL points at the codes, at the corner's supply and at the
# ends of the range: rows {vctrl gain_here gain_at_each_end...}, and the
# zero-phase frequency and the phase at the aim of each point at the
# corner's supply, as lists in the order of the points.
proc loop::supply_rows {setup label wien gain points} {
    set supplies [supplies $setup]
    set expect {}
    foreach s [netlist::range [llength $supplies]] {
        foreach k [netlist::range [llength $points]] {
            lappend expect l_s${s}_$k f_s${s}_$k p_s${s}_$k
        }
    }
    set values [run $setup $label [supply_body $setup $wien $gain $supplies $points] $expect]
    set rows {}
    set k 0
    foreach v $points {
        lappend rows [list $v {*}[lmap s [netlist::range [llength $supplies]] {dict get $values l_s${s}_$k}]]
        incr k
    }
    set keys [netlist::range [llength $points]]
    return [list $rows [lmap k $keys {dict get $values f_s0_$k}] [lmap k $keys {dict get $values p_s0_$k}]]
}

# The Wien code nearest the frequency, the margin-rule TRIM_GAIN code and
# the VCTRL of the supply rule, with the loop figures at them, by AC runs
# alone. The design review's runs at corners that the calibration table
# does not hold use them. Where no VCTRL holds the supply rule, a strict
# call fails; otherwise the VCTRL of greatest loop gain stands in, and rule
# is 0.
proc loop::picks {setup label {strict 1}} {
    variable aim
    variable floor
    set found [wien_search $setup $label]
    if {[dict get $found outside] ne ""} {
        error [dict get $found outside]
    }
    set wien [dict get $found wien]
    set best [gain_search $setup $label $wien]
    set grid [grid $setup]
    lassign [supply_rows $setup ${label}_vctrl $wien [dict get $best code] $grid] rows freqs phases
    set rule 1
    if {[catch {pick_vctrl $rows $aim $floor} vctrl]} {
        if {$strict} {
            error $vctrl
        }
        set rule 0
        set vctrl [lindex [lsort -real -decreasing -index 1 $rows] 0 0]
    }
    set k [lsearch -exact $grid $vctrl]
    return [dict merge $found [dict create gain [dict get $best code] \
        gain_low [dict get $best least] gain_high [dict get $best greatest] margin [dict get $best margin] \
        vctrl $vctrl f0 [lindex $freqs $k] phase [lindex $phases $k] gain_here [lindex $rows $k 1] \
        table [dict get $best table] supply_rows $rows supplies [supplies $setup] rule $rule]]
}

# The loop bench at a row of the calibration table: the least and greatest
# loop gain over VCTRL from 0 to the corner's supply at the row's codes,
# and the zero-phase frequency, the phase at the aim and the loop gain at
# the row's VCTRL, from one run.
proc loop::at_row {setup label row} {
    set spec  [dict get $setup spec]
    set wien  [dict get $row wien_code]
    set gain  [dict get $row gain_code]
    set vctrl [dict get $row vctrl_v]
    set points [gain::points [dict get $setup vdd] [dict get $spec gain.vctrl_steps]]
    set body [gain_body $setup $wien [list $gain] [concat $points [list $vctrl]]]
    set count [llength $points]
    set expect [lmap k [netlist::range [expr {$count + 1}]] {string cat l_g${gain}_$k}]
    lappend expect f_g${gain}_$count p_g${gain}_$count
    set values [run $setup $label $body $expect]
    set rows [lmap k [netlist::range $count] v $points {list $v [dict get $values l_g${gain}_$k]}]
    lassign [trim::range $rows] least greatest
    return [dict create wien $wien gain $gain vctrl $vctrl gain_low $least gain_high $greatest \
        f0 [dict get $values f_g${gain}_$count] phase [dict get $values p_g${gain}_$count] \
        gain_here [dict get $values l_g${gain}_$count]]
}

# Figures of the loop bench as name = value lines.
proc loop::figures {picks} {
    return [list \
        [format "gain_low = %.5f" [dict get $picks gain_low]] \
        [format "gain_high = %.5f" [dict get $picks gain_high]] \
        [format "f0_khz = %.4f" [expr {[dict get $picks f0] / 1e3}]] \
        [format "phase_deg = %.3f" [dict get $picks phase]] \
        [format "wien_code = %d" [dict get $picks wien]] \
        [format "gain_code = %d" [dict get $picks gain]] \
        [format "vctrl_v = %.4f" [dict get $picks vctrl]] \
        [format "gain_at_vctrl = %.5f" [dict get $picks gain_here]]]
}

# ============================================================================
# Second computation
# ============================================================================

# The loop broken by hand: the amplifier's INP driven at its closed-loop DC
# level plus the test signal, and the Wien network loaded by a copy of the
# amplifier whose INN, OUT and VBP follow the real ones, so that its INP
# presents the real input's admittance. The gain is V(INP_NET)/V(INP_AMP).
proc loop::hand_body {setup wien gain vctrl inp_dc} {
    set size [dict get $setup size]
    set vdd  [dict get $setup vdd]
    set text [probed [dict get $setup netlist]]
    set text [regsub -line -nocase {^(\s*\.subckt\s+wien_osc\s.*)$} $text {\1 INN VBP}]
    set inputs [inputs $size]
    set lines [list $text "" \
        "vdd   vdd 0 dc $vdd" \
        "vctrl vctrl 0 dc $vctrl" \
        "xdut  vdd 0 out vctrl [join $inputs] tap1 inp_amp inp_net inn_p vbp_p wien_osc" \
        "vinp  inp_amp 0 dc $inp_dc ac 1" \
        "xampr vdd 0 inp_net innr outr vbpr wien_amp" \
        "einn  innr 0 inn_p 0 1" \
        "eout  outr 0 out 0 1" \
        "evbp  vbpr 0 vbp_p 0 1"]
    foreach name $inputs level [levels $size $wien $gain] {
        lappend lines "v$name $name 0 dc [expr {$level ? $vdd : 0}]"
    }
    variable band
    lassign $band low high per_decade

    # shunt of the loop deck
    lappend lines ".option gmin=1e-15 rshunt=1e13" \
        [format ".nodeset v(vbp_p)=%.3f v(inn_p)=%.3f v(out)=%.3f v(inp_net)=%.3f" \
            [expr {$vdd - 0.35}] {*}[lrepeat 3 [expr {$vdd / 2}]]] \
        ".control" "ac dec $per_decade $low $high" \
        "let lg = v(inp_net) / v(inp_amp)" "let ph = 180 * cph(lg) / pi" "let mag = abs(lg)" \
        "meas ac m_f when ph=0 fall=1" "meas ac m_l find mag when ph=0 fall=1" \
        {echo "f_hand = $&m_f"} {echo "l_hand = $&m_l"} ".endc"
    return [join $lines "\n"]
}

# The Tian probe and the loop broken by hand at one point: {l_tian f_tian
# l_hand f_hand}.
proc loop::compare {setup label wien gain vctrl} {
    set size [dict get $setup size]
    set vdd  [dict get $setup vdd]
    set body [join [list [dict get $setup circuit] ".control" \
        {*}[codes $size $wien $gain $vdd] "alter vctrl dc = $vctrl" "op" \
        "let inp_dc = v(inp_amp)" {echo "inp_dc = $&inp_dc"} \
        {*}[point t [dict get $setup freq]] ".endc"] "\n"]
    set tian [run $setup ${label}_tian $body {inp_dc l_t f_t}]
    set hand [run $setup ${label}_hand [hand_body $setup $wien $gain $vctrl [dict get $tian inp_dc]] {l_hand f_hand}]
    return [list [dict get $tian l_t] [dict get $tian f_t] [dict get $hand l_hand] [dict get $hand f_hand]]
}

# The netlist with VCM held by an ideal source at a value, for the study of
# the real tap against an ideal one.
proc loop::held {text value} {
    set lines [split $text "\n"]
    set ends [lindex [span $lines] 1]
    return [join [linsert $lines $ends "VHOLD VCM VSS dc $value"] "\n"]
}
