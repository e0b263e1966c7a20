# ----------------------------------------------------------------------------
# calib.tcl   calibrator of wien_osc and its table
# ----------------------------------------------------------------------------

package provide alosize::calib 1.0
package require csv
package require sha256
package require alosize::loop
package require alosize::osc
package require alosize::freq

namespace eval calib {
    variable columns    {corner seed wien_code gain_code vctrl_v freq_khz thd_pct t90_ms gain_least status}
    variable states     {ok late freq open}
    variable tolerance  0.02
    variable start_max  8e-3
    variable vctrl_runs 3
    variable wien_runs  6
    variable rounds     3
    variable table      calib/wien_osc.csv
}

# ============================================================================
# Values
# ============================================================================

# A check of lib/trim.tcl, its message in this file's name.
proc calib::checked {command args} {
    if {[catch {trim::$command {*}$args} result]} {
        error [regsub {^trim:} $result calib:]
    }
    return $result
}

# ============================================================================
# Netlist hash
# ============================================================================

# SHA-256 of a netlist with comment and blank lines dropped and white space
# folded, so that the copy that signoff writes for each bench, which names
# the bench in a comment and folds the spaces, hashes as the file it came
# from.
proc calib::netlist_hash {text} {
    set lines {}
    foreach line [split $text "\n"] {
        set line [regsub -all {\s+} [string trim $line] " "]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        lappend lines $line
    }
    return [sha2::sha256 -hex [join $lines "\n"]]
}

# ============================================================================
# Table
# ============================================================================

# Key of a row: the corner, and the seed of a mismatch sample.
proc calib::key {corner seed} {
    return [expr {$seed eq "" ? $corner : "$corner/$seed"}]
}

proc calib::where {corner seed} {
    return [expr {$seed eq "" ? $corner : "$corner sample $seed"}]
}

# One row as a dict, its fields checked.
proc calib::parse_row {fields where} {
    variable columns
    variable states
    if {[llength $fields] != [llength $columns]} {
        error "calib: $where has [llength $fields] fields, not [llength $columns]"
    }
    set row [dict create]
    foreach name $columns value $fields {
        dict set row $name $value
    }
    if {![regexp {^\w+$} [dict get $row corner]]} {
        error "calib: $where: corner '[dict get $row corner]' is not a name"
    }
    if {[dict get $row seed] ne ""} {
        dict set row seed [checked whole [dict get $row seed] "$where: seed"]
        if {[dict get $row seed] < 1} {
            error "calib: $where: seed 0 is not a sample"
        }
    }
    foreach name {wien_code gain_code} {
        dict set row $name [checked whole [dict get $row $name] "$where: $name"]
    }
    foreach name {vctrl_v freq_khz thd_pct t90_ms gain_least} {
        checked number [dict get $row $name] "$where: $name"
    }
    foreach name {freq_khz thd_pct t90_ms gain_least} {
        if {[dict get $row $name] <= 0} {
            error "calib: $where: $name [dict get $row $name] is not positive"
        }
    }
    if {[dict get $row status] ni $states} {
        error "calib: $where: status '[dict get $row status]' is not one of [join $states {, }]"
    }
    return $row
}

# The table: the commit and netlist hash of its header and its rows, keyed
# by calib::key. Every failure names the step that remakes the table.
proc calib::read {path} {
    if {[catch {parse_table $path} result]} {
        if {![string match "*make calibrate*" $result]} {
            append result "; rerun make calibrate"
        }
        error $result
    }
    return $result
}

proc calib::parse_table {path} {
    variable columns
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "calib: calibration table $path is missing or unreadable; run make calibrate"
    }
    set text [::read $channel]
    close $channel
    set result [dict create commit "" hash "" rows [dict create]]
    set header 0
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set where "calibration table $path line $number"
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {[regexp {^#\s*netlist sha256 (\S*)\s*$} $line -> hash]} {
                if {![regexp {^[0-9a-f]{64}$} $hash]} {
                    error "calib: $where: '$hash' is not a SHA-256"
                }
                dict set result hash $hash
            } elseif {[regexp {^#\s*written by .* at commit (\S+)} $line -> commit]} {
                dict set result commit $commit
            }
            continue
        }
        if {!$header} {
            if {[csv::split $line] ne $columns} {
                error "calib: $where: '$line' is not the header [join $columns ,]"
            }
            set header $number
            continue
        }
        set row [parse_row [csv::split $line] $where]
        set key [key [dict get $row corner] [dict get $row seed]]
        if {[dict exists $result rows $key]} {
            error "calib: $where repeats [where [dict get $row corner] [dict get $row seed]]"
        }
        dict set result rows $key $row
    }
    if {[dict get $result hash] eq ""} {
        error "calib: calibration table $path names no netlist sha256; run make calibrate"
    }
    if {!$header} {
        error "calib: calibration table $path has no header line [join $columns ,]"
    }
    if {[dict size [dict get $result rows]] == 0} {
        error "calib: calibration table $path holds no rows"
    }
    return $result
}

# Text of the table, rows in the order given.
proc calib::text {rows hash command commit} {
    variable columns
    set lines [list \
        "# ----------------------------------------------------------------------------" \
        "# wien_osc.csv   calibration table of wien_osc" \
        "# ----------------------------------------------------------------------------" \
        "# written by $command at commit $commit" \
        "# netlist sha256 $hash" \
        [csv::join $columns]]
    foreach row $rows {
        lappend lines [csv::join [lmap name $columns {dict get $row $name}]]
    }
    return "[join $lines \n]\n"
}

# The row of a corner or sample for a bench, from a table made on the
# netlist that the bench is given.
proc calib::row {table netlist corner seed} {
    set hash [netlist_hash $netlist]
    if {[dict get $table hash] ne $hash} {
        error "calib: the calibration table was made on a netlist of sha256 [dict get $table hash],\
               not on this one, [string range $hash 0 11]...; rerun make calibrate"
    }
    set key [key $corner $seed]
    if {![dict exists $table rows $key]} {
        error "calib: the calibration table holds no row for [where $corner $seed]; rerun make calibrate"
    }
    return [dict get $table rows $key]
}

# The point {wien gain vctrl} of a row.
proc calib::point {row} {
    return [dict create wien [dict get $row wien_code] gain [dict get $row gain_code] vctrl [dict get $row vctrl_v]]
}

# Least loop gain that sets the length of the frequency transients: the
# floor of the VCTRL rule, which the calibrator uses before any table
# exists, and which bounds the table's least calibrated loop gain from
# below, so that the benches simulate exactly what the calibrator did. A
# table whose least lies under the floor fails.
proc calib::floor {table} {
    set least [tcl::mathfunc::min {*}[lmap {key row} [dict get $table rows] {dict get $row gain_least}]]
    if {$least < $loop::floor} {
        error [format "calib: the least calibrated loop gain in the table, %.5f, lies under the floor of %.2f; rerun make calibrate" \
            $least $loop::floor]
    }
    return $loop::floor
}

# ============================================================================
# Choices
# ============================================================================

# VCTRL candidates from rows {vctrl gain_here gain_at_each_end...}: those
# whose loop gain is floor or more at every supply, in rising gain at the
# corner's supply, where the distortion falls.
proc calib::candidates {rows floor} {
    set kept {}
    foreach row $rows {
        set gains [lrange $row 1 end]
        if {[llength $gains] < 2} {
            error "calib: VCTRL row '$row' has no gains at the supply ends"
        }
        foreach value [concat [lindex $row 0] $gains] {
            checked number $value "VCTRL row value"
        }
        if {[tcl::mathfunc::min {*}$gains] >= $floor} {
            lappend kept $row
        }
    }
    return [lsort -real -index 1 $kept]
}

# Order of two VCTRL rows by their least gain over the supplies.
proc calib::by_least {a b} {
    set x [tcl::mathfunc::min {*}[lrange $a 1 end]]
    set y [tcl::mathfunc::min {*}[lrange $b 1 end]]
    return [expr {$x < $y ? -1 : ($x > $y ? 1 : 0)}]
}

# The VCTRL of least distortion among the measured points {vctrl thd t90
# ...} that start within start_max; where none does, the one of shortest
# start-up, marked late. Ties go to the point measured first.
proc calib::choose_vctrl {measured start_max} {
    if {[llength $measured] == 0} {
        error "calib: no VCTRL point was measured"
    }
    set best ""
    foreach point $measured {
        foreach name {vctrl thd t90} {
            if {![dict exists $point $name]} {
                error "calib: measured VCTRL point '$point' has no $name"
            }
            checked number [dict get $point $name] "measured $name"
        }
        if {[dict get $point t90] <= $start_max
                && ($best eq "" || [dict get $point thd] < [dict get $best thd])} {
            set best $point
        }
    }
    if {$best ne ""} {
        return [dict replace $best late 0]
    }
    foreach point $measured {
        if {$best eq "" || [dict get $point t90] < [dict get $best t90]} {
            set best $point
        }
    }
    return [dict replace $best late 1]
}

# The Wien code of least measured frequency error, by transient, from the
# estimate start along order, the codes in rising capacitance. It steps to
# the neighbour on the side of the error while the best error exceeds half
# the local step: the a-priori step from step_of at first, then the step
# measured between the last two codes. A code is never measured twice,
# and at most count codes are measured. measure is a command prefix that
# takes a code and returns its frequency. Returns {code freq error runs
# measured}, where measured holds {code freq} in the order run.
proc calib::wien_search {order start aim count measure step_of} {
    set index [lsearch -exact $order $start]
    if {$index < 0} {
        error "calib: Wien code $start is not in the order of codes"
    }
    set count [checked whole $count "count of Wien runs"]
    if {$count < 1} {
        error "calib: the Wien search needs a count of one run or more"
    }
    set freq [{*}$measure $start]
    set measured [list [list $start $freq]]
    set best [list $start $freq [expr {$freq / $aim - 1}] $index]
    set step [{*}$step_of $start]
    while {1} {
        lassign $best code f error index
        if {abs($error) <= $step / 2} {
            break
        }
        set next [expr {$index + ($error > 0 ? 1 : -1)}]
        if {$next < 0 || $next >= [llength $order]} {
            break
        }
        set neighbour [lindex $order $next]
        if {[lsearch -exact -index 0 $measured $neighbour] >= 0 || [llength $measured] >= $count} {
            break
        }
        set other [{*}$measure $neighbour]
        lappend measured [list $neighbour $other]
        set step [expr {abs($other - $f) / $aim}]
        set other_error [expr {$other / $aim - 1}]
        if {abs($other_error) < abs($error)} {
            set best [list $neighbour $other $other_error $next]
        }
    }
    lassign $best code f error
    return [dict create code $code freq $f error $error runs [llength $measured] measured $measured]
}

# A-priori step of the frequency from a Wien code to its neighbour: one
# unit over all the units of Cs, fixed and switched.
proc calib::unit_step {structure code} {
    return [expr {1.0 / ([dict get $structure fixed] + [wien::units $structure $code])}]
}

# ============================================================================
# One sample
# ============================================================================

# The calibration of one corner or sample. The model is a dict of command
# prefixes that run the simulations:
#   wien                    -> {code freq}, the AC estimate of the Wien code
#   gain   WIEN             -> the margin-rule best {code least greatest margin}
#   supply WIEN GAIN        -> rows {vctrl gain_here gain_at_each_end...}
#   osc    WIEN GAIN VCTRL  -> {thd t90 freq ...} from a supply ramp
#   trim   WIEN GAIN VCTRL  -> the frequency of the trim bench's transient
#   check  WIEN GAIN VCTRL  -> {gain_here gain_at_each_end...}
# and order lists the Wien codes in rising capacitance. Returns the row of
# the table, a log of the steps, and the count of each kind of run.
proc calib::sample {model order structure aim floor} {
    variable tolerance
    variable start_max
    variable vctrl_runs
    variable wien_runs
    variable rounds
    set log {}
    set counts [dict create wien 0 gain 0 supply 0 osc 0 trim 0 check 0]

    # Wien code from the loop's zero-phase frequency
    lassign [{*}[dict get $model wien]] wien f_ac
    dict incr counts wien
    lappend log [format "Wien code %d from the AC estimate, zero-phase frequency %.4f kHz" $wien [expr {$f_ac / 1e3}]]

    set gain ""
    set vctrl ""
    set found ""
    set converged 0
    set excluded {}
    for {set round 1} {$round <= $rounds} {incr round} {

        # TRIM_GAIN by the margin rule at the Wien code
        set best [{*}[dict get $model gain] $wien]
        dict incr counts gain
        set moved [expr {$gain eq "" || [dict get $best code] != $gain}]
        set gain [dict get $best code]
        lappend log [format "round %d: TRIM_GAIN %d at Wien code %d, loop gain %.4f to %.4f, margin %.4f" \
            $round $gain $wien [dict get $best least] [dict get $best greatest] [dict get $best margin]]

        # the 1.01 rule on the triple, once the codes hold still
        if {!$moved} {
            set gains [{*}[dict get $model check] $wien $gain $vctrl]
            dict incr counts check
            set least [tcl::mathfunc::min {*}$gains]
            lappend log [format "round %d: VCTRL %.4f V keeps a loop gain of %.4f or more at every supply" $round $vctrl $least]
            if {$least < $floor} {
                lappend log [format "round %d: %.4f is below %.2f, so VCTRL is picked again" $round $least $floor]
            } else {

                # the start-up run at the final codes and VCTRL, which must
                # settle, and whose THD and t90 go into the row
                set final [{*}[dict get $model osc] $wien $gain $vctrl]
                dict incr counts osc
                if {[dict exists $final failures] && [llength [dict get $final failures]]} {
                    lappend excluded $vctrl
                    lappend log [format "round %d: at the final codes VCTRL %.4f V is left out, so VCTRL is picked again: %s" \
                        $round $vctrl [join [dict get $final failures] "; "]]
                } else {
                    set chosen [dict merge $chosen $final [dict create late [expr {[dict get $final t90] > $start_max}]]]
                    lappend log [format "round %d: at the final codes THD %.3f%%, t90 %.3f ms" \
                        $round [dict get $final thd] [expr {[dict get $final t90] * 1e3}]]
                    set converged 1
                    break
                }
            }
        }

        # VCTRL: the candidates of least loop gain by transient from a
        # supply ramp, three of them, or more until one starts in time
        set rows [{*}[dict get $model supply] $wien $gain]
        dict incr counts supply
        set candidates [lmap row [candidates $rows $floor] {expr {[lindex $row 0] in $excluded ? [continue] : $row}}]
        set ruled [expr {[llength $candidates] > 0}]
        if {!$ruled} {
            set candidates [lrange [lsort -decreasing -command calib::by_least $rows] 0 0]
            lappend log [format "round %d: at Wien code %d and TRIM_GAIN %d no VCTRL keeps a loop gain of %.2f or more at every supply, so the one of greatest least gain, %.4f V, stands in" \
                $round $wien $gain $floor [lindex $candidates 0 0]]
        }
        set measured {}
        set tried 0
        foreach row $candidates {
            if {$tried >= $vctrl_runs
                    && [lsearch -exact [lmap point $measured {expr {[dict get $point t90] <= $start_max}}] 1] >= 0} {
                break
            }
            incr tried
            set result [{*}[dict get $model osc] $wien $gain [lindex $row 0]]
            dict incr counts osc
            set gains [join [lmap g [lrange $row 1 end] {format %.4f $g}] /]
            if {[dict exists $result failures] && [llength [dict get $result failures]]} {
                lappend log [format "round %d: VCTRL %.4f V, loop gain %s, left out: %s" $round [lindex $row 0] $gains \
                    [join [dict get $result failures] "; "]]
                continue
            }
            lappend measured [dict merge $result [dict create vctrl [lindex $row 0]]]
            lappend log [format "round %d: VCTRL %.4f V, loop gain %s, THD %.3f%%, t90 %.3f ms" $round [lindex $row 0] \
                $gains [dict get $result thd] [expr {[dict get $result t90] * 1e3}]]
        }
        if {[llength $measured] == 0} {
            error "calib: at Wien code $wien and TRIM_GAIN $gain no VCTRL candidate settles"
        }
        set chosen [choose_vctrl $measured $start_max]
        set vctrl [dict get $chosen vctrl]
        lappend log [format "round %d: VCTRL %.4f V%s" $round $vctrl \
            [expr {[dict get $chosen late] ? ", the shortest start-up, as none starts within [expr {$start_max * 1e3}] ms" : ""}]]

        # Wien code by transient at the codes and VCTRL, from the code that
        # the frequency of the chosen start-up run points to
        set start $wien
        if {[dict exists $chosen freq]} {
            set shift [expr {round(([dict get $chosen freq] / $aim - 1) / [unit_step $structure $wien])}]
            set index [expr {max(0, min([llength $order] - 1, [lsearch -exact $order $wien] + $shift))}]
            set start [lindex $order $index]
            lappend log [format "round %d: the start-up run gives %.4f kHz, so the search starts at Wien code %d" \
                $round [expr {[dict get $chosen freq] / 1e3}] $start]
        }
        set found [wien_search $order $start $aim $wien_runs \
            [list calib::trim_at counts [dict get $model trim] $gain $vctrl] [list calib::unit_step $structure]]
        foreach pair [dict get $found measured] {
            lappend log [format "round %d: Wien code %d gives %.4f kHz by transient" $round {*}[lreplace $pair 1 1 [expr {[lindex $pair 1] / 1e3}]]]
        }
        set wien [dict get $found code]
    }
    if {!$converged} {
        set least [tcl::mathfunc::min {*}[{*}[dict get $model check] $wien $gain $vctrl]]
        dict incr counts check
        lappend log "the codes and VCTRL did not hold still within $rounds rounds"
    }

    # the row
    set error [dict get $found error]
    if {abs($error) > $tolerance} {
        set status freq
    } elseif {!$converged || !$ruled} {
        set status open
    } elseif {[dict get $chosen late]} {
        set status late
    } else {
        set status ok
    }
    set row [dict create wien_code $wien gain_code $gain vctrl_v [format %.4f $vctrl] \
        freq_khz [format %.4f [expr {[dict get $found freq] / 1e3}]] \
        thd_pct [format %.4f [dict get $chosen thd]] t90_ms [format %.4f [expr {[dict get $chosen t90] * 1e3}]] \
        gain_least [format %.5f $least] status $status]
    lappend log [format "row: Wien code %d, TRIM_GAIN %d, VCTRL %.4f V, %.4f kHz (%+.3f%%), status %s" \
        $wien $gain $vctrl [expr {[dict get $found freq] / 1e3}] [expr {100 * $error}] $status]
    return [list $row $log $counts]
}

# The trim model at a Wien code, counted in the dict of calib::sample,
# two levels up through calib::wien_search.
proc calib::trim_at {name command gain vctrl wien} {
    upvar 2 $name counts
    dict incr counts trim
    return [{*}$command $wien $gain $vctrl]
}

# ============================================================================
# Runs
# ============================================================================

# The model of calib::sample on ngspice runs of one setup, each in its own
# folder under the label.
proc calib::model {setup label} {
    variable serial
    set serial 0
    set model [dict create]
    foreach kind {wien gain supply osc trim check} {
        dict set model $kind [list calib::run_$kind $setup $label]
    }
    return $model
}

proc calib::name {label kind} {
    variable serial
    incr serial
    return [format "%s_%02d_%s" $label $serial $kind]
}

# The AC estimate; where the Wien range does not hold the aim, the end code
# nearest it, so that the transients find the best code and the row is
# written with its error.
proc calib::run_wien {setup label} {
    set found [loop::wien_search $setup [name $label wien]]
    if {[dict get $found outside] ne ""} {
        puts stderr "[dict get $found outside]; the search starts at the end code [dict get $found wien]"
    }
    return [list [dict get $found wien] [dict get $found f_wien]]
}

proc calib::run_gain {setup label wien} {
    return [loop::gain_search $setup [name $label gain] $wien]
}

proc calib::run_supply {setup label wien gain} {
    return [lindex [loop::supply_rows $setup [name $label vctrl] $wien $gain [loop::grid $setup]] 0]
}

proc calib::run_check {setup label wien gain vctrl} {
    return [lrange [lindex [loop::supply_rows $setup [name $label check] $wien $gain [list $vctrl]] 0 0] 1 end]
}

# The osc bench's transient up to the supply step, with no step. A run
# that gives no amplitude to measure, one that never starts, is a failure
# of its candidate.
proc calib::run_osc {setup label wien gain vctrl} {
    set stop $osc::step_time
    if {[catch {osc::run $setup [dict create wien $wien gain $gain vctrl $vctrl] [name $label osc] $stop $stop} result]} {
        return [dict create failures [list $result]]
    }
    return [dict replace $result failures [osc::judge $result]]
}

proc calib::run_trim {setup label wien gain vctrl} {
    set point [dict create wien $wien gain $gain vctrl $vctrl]
    set stop [freq::length $loop::floor [dict get $setup freq]]
    return [dict get [freq::run $setup $point [name $label trim] [dict get $setup vdd] $stop] freq]
}

# ============================================================================
# Bench
# ============================================================================

# The calibrate bench under signoff: one corner or sample, its row written
# to rows under the project, and its figures and log returned.
proc calib::bench {setup rows} {
    set corner $::env(SIGNOFF_CORNER)
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
    set structure [wien::sized [dict get $setup size]]
    set order [wien::ordered $structure]
    lassign [sample [model $setup calibrate] $order $structure [dict get $setup freq] $loop::floor] row log counts
    set row [dict merge [dict create corner $corner seed $seed] $row]
    set hash [netlist_hash [dict get $setup netlist]]
    file mkdir $rows
    set path [file join $rows [string map {/ _} [key $corner $seed]].csv]
    variable columns
    netlist::write $path "[csv::join [list $hash {*}[lmap name $columns {dict get $row $name}]]]\n"
    return [list $row $log $counts]
}

# ============================================================================
# Collection
# ============================================================================

# Corners and samples of the trimmed-frequency rows: each corner of the
# table, then the seeds of each row with samples at its corners.
proc calib::points {table} {
    set points [lmap name [limits::corners $table] {list $name ""}]
    foreach entry [dict get $table spec] {
        if {[dict get $entry figure] ne "trim.freq_khz" || ![dict exists $entry samples]} {
            continue
        }
        foreach name [dict get $entry corners] {
            for {set seed 1} {$seed <= [dict get $entry samples]} {incr seed} {
                if {[list $name $seed] ni $points} {
                    lappend points [list $name $seed]
                }
            }
        }
    }
    return $points
}

# Groups of the signoff sim runs that draw the points: {corners samples}.
proc calib::groups {table} {
    set groups [list [list [limits::corners $table] 0]]
    foreach entry [dict get $table spec] {
        if {[dict get $entry figure] eq "trim.freq_khz" && [dict exists $entry samples]} {
            lappend groups [list [dict get $entry corners] [dict get $entry samples]]
        }
    }
    return $groups
}

# Rows of the points from the row files, in the order of the points, with
# the netlist hash that they all share. A missing, garbled or foreign row
# fails.
proc calib::collect {folder points} {
    variable columns
    set rows {}
    set hash ""
    foreach point $points {
        lassign $point corner seed
        set path [file join $folder [string map {/ _} [key $corner $seed]].csv]
        if {![file isfile $path]} {
            error "calib: no row was written for [where $corner $seed] ($path)"
        }
        set channel [open $path r]
        set fields [csv::split [string trim [::read $channel]]]
        close $channel
        set row [parse_row [lrange $fields 1 end] $path]
        if {[dict get $row corner] ne $corner || [dict get $row seed] ne $seed} {
            error "calib: $path holds [where [dict get $row corner] [dict get $row seed]], not [where $corner $seed]"
        }
        set this [lindex $fields 0]
        if {$hash eq ""} {
            set hash $this
        } elseif {$this ne $hash} {
            error "calib: $path was made on a netlist of sha256 $this, not $hash like the rows before it"
        }
        lappend rows $row
    }
    return [list $rows $hash]
}

# The row of the corner or sample that signoff runs, from the project's
# table, for a bench whose setup holds the netlist it was given.
proc calib::signoff_row {setup top} {
    variable table
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
    if {![info exists ::env(SIGNOFF_CORNER)] || $::env(SIGNOFF_CORNER) eq ""} {
        error "calib: SIGNOFF_CORNER is not set"
    }
    set found [read [file join $top $table]]
    return [list [row $found [dict get $setup netlist] $::env(SIGNOFF_CORNER) $seed] $found]
}
