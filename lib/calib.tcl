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
    variable columns   {corner seed wien_code gain_code vctrl_v freq_khz thd_pct t90_ms settle_ms gain_least status}
    variable states    {ok late freq open}
    variable tolerance 0.02
    variable start_max 8e-3
    variable wien_runs 4
    variable rounds    3
    variable table     calib/wien_osc.csv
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
    foreach name {vctrl_v freq_khz thd_pct t90_ms settle_ms gain_least} {
        checked number [dict get $row $name] "$where: $name"
    }
    foreach name {freq_khz thd_pct t90_ms settle_ms gain_least} {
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
# The table's text with the CPU time of the calibration in its header,
# from a file of /usr/bin/time -f "%U %S": user and system seconds.
proc calib::stamp {text path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "calib: CPU time file $path is missing or unreadable"
    }
    set fields [::read $channel]
    close $channel
    if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]] \
            || ![string is double -strict [lindex $fields 1]] || [lindex $fields 0] < 0 || [lindex $fields 1] < 0} {
        error "calib: CPU time file $path holds '[string trim $fields]', not user and system seconds"
    }
    lassign $fields user system
    set line [format "# CPU time of make calibrate %.1f minutes, user %.0f s and system %.0f s" \
        [expr {($user + $system) / 60.0}] $user $system]
    set lines [lsearch -all -inline -not -glob [split $text "\n"] "# CPU time of make calibrate*"]
    set at [lsearch -glob $lines "# written by *"]
    if {$at < 0} {
        error "calib: the table names no command and commit to stamp its CPU time after"
    }
    return [join [linsert $lines [expr {$at + 1}] $line] "\n"]
}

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

# ============================================================================
# Wien prediction
# ============================================================================

# The Wien code of least measured frequency error by the trim bench's
# transient. Two runs, at the start and at the a-priori estimate, place
# 1/f on a line in the units, and at most two more confirm the code that
# the line predicts, stepping to the neighbour on the side of the error
# while the best error exceeds half the local step. No code is run twice,
# and at most count codes are run. order lists the codes in rising
# capacitance, and measure is a command prefix that takes a code and
# returns its frequency. Returns {code freq error runs measured outside},
# where measured holds {code freq} in the order run, and outside is 1 when
# the prediction lies beyond the range of the bank.
proc calib::predict {order structure start aim count measure} {
    set index [lsearch -exact $order $start]
    if {$index < 0} {
        error "calib: Wien code $start is not in the order of codes"
    }
    set count [checked whole $count "count of Wien runs"]
    if {$count < 1} {
        error "calib: the Wien prediction needs a count of one run or more"
    }
    set fixed    [dict get $structure fixed]
    set measured {}

    # first run at the start
    set f1 [measure_at measured $measure $start]
    set u1 [wien::units $structure $start]
    set e1 [expr {$f1 / $aim - 1}]
    if {abs($e1) <= [unit_step $structure $start] / 2 || $count < 2} {
        return [outcome $measured $aim 0]
    }

    # second run at the a-priori estimate
    set second [nearest $order $structure [expr {($fixed + $u1) * $f1 / $aim - $fixed}]]
    if {$second == $start} {
        set second [lindex $order [expr {$index + ($e1 > 0 ? 1 : -1)}]]
    }
    if {$second eq ""} {
        return [outcome $measured $aim 1]
    }
    set f2 [measure_at measured $measure $second]
    set u2 [wien::units $structure $second]
    if {($f2 - $f1) * ($u2 - $u1) >= 0} {
        error [format "calib: the frequency curve is not monotonic in the Wien code: code %d gives %.2f Hz and code %d gives %.2f Hz" \
            $start $f1 $second $f2]
    }

    # prediction on the line of 1/f
    set slope  [expr {(1.0 / $f2 - 1.0 / $f1) / ($u2 - $u1)}]
    set target [expr {$u1 + (1.0 / $aim - 1.0 / $f1) / $slope}]
    set low    [wien::units $structure [lindex $order 0]]
    set high   [wien::units $structure [lindex $order end]]
    if {$target < $low - 0.5 || $target > $high + 0.5} {
        set end [lindex $order [expr {$target < $low ? 0 : "end"}]]
        if {[lsearch -exact -index 0 $measured $end] < 0 && [llength $measured] < $count} {
            measure_at measured $measure $end
        }
        return [outcome $measured $aim 1]
    }

    # confirming runs
    set limit [expr {min($count, [llength $measured] + 2)}]
    set predicted [nearest $order $structure $target]
    if {[lsearch -exact -index 0 $measured $predicted] < 0 && [llength $measured] < $limit} {
        measure_at measured $measure $predicted
    }
    while {[llength $measured] < $limit} {
        lassign [best $measured $aim] code freq error
        if {abs($error) <= [local_step $structure $measured $code $aim] / 2} {
            break
        }
        set next [lindex $order [expr {[lsearch -exact $order $code] + ($error > 0 ? 1 : -1)}]]
        if {$next eq "" || [lsearch -exact -index 0 $measured $next] >= 0} {
            break
        }
        measure_at measured $measure $next
    }
    return [outcome $measured $aim 0]
}

# Frequency of a Wien code by the measure, added to the caller's list of
# measured pairs.
proc calib::measure_at {name measure code} {
    upvar 1 $name measured
    set freq [expr {double([checked positive [{*}$measure $code] "frequency of Wien code $code"])}]
    lappend measured [list $code $freq]
    return $freq
}

# Code of the units nearest the given count, ties to the first in order.
proc calib::nearest {order structure units} {
    set units [expr {round($units)}]
    set found ""
    foreach code $order {
        set distance [expr {abs([wien::units $structure $code] - $units)}]
        if {$found eq "" || $distance < $least} {
            set found $code
            set least $distance
        }
    }
    return $found
}

# The measured {code freq error} of least error, ties to the code run first.
proc calib::best {measured aim} {
    set found ""
    foreach pair $measured {
        lassign $pair code freq
        set error [expr {$freq / $aim - 1}]
        if {$found eq "" || abs($error) < abs([lindex $found 2])} {
            set found [list $code $freq $error]
        }
    }
    return $found
}

# Step of the frequency for one unit, measured between a code and the
# measured code of nearest units, ties to the one run first.
proc calib::local_step {structure measured code aim} {
    set units [wien::units $structure $code]
    set freq  [lindex [lsearch -exact -index 0 -inline $measured $code] 1]
    set nearest ""
    foreach pair $measured {
        lassign $pair other f
        set distance [expr {abs([wien::units $structure $other] - $units)}]
        if {$other != $code && ($nearest eq "" || $distance < $nearest)} {
            set nearest $distance
            set step [expr {abs($f - $freq) / $aim / $distance}]
        }
    }
    return $step
}

# Result of calib::predict from its measured pairs.
proc calib::outcome {measured aim outside} {
    lassign [best $measured $aim] code freq error
    return [dict create code $code freq $freq error $error runs [llength $measured] measured $measured outside $outside]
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
#   gain   WIEN ?START?     -> the margin-rule best {code least greatest margin},
#                              searched from the last round's code
#   supply WIEN GAIN        -> rows {vctrl gain_here gain_at_each_end...}
#   osc    WIEN GAIN VCTRL  -> {thd t90 settle freq failures} from a supply ramp
#   trim   WIEN GAIN VCTRL  -> the frequency of the trim bench's transient
#   check  WIEN GAIN VCTRL  -> {gain_here gain_at_each_end...}
# and order lists the Wien codes in rising capacitance. Each round takes
# VCTRL by the AC rule and predicts the Wien code, and start-up runs go
# only to a final triple. Returns the row of the table, a log of the
# steps, and the count of each kind of run.
proc calib::sample {model order structure aim floor} {
    variable tolerance
    variable start_max
    variable wien_runs
    variable rounds
    set log {}
    set counts [dict create wien 0 gain 0 supply 0 osc 0 trim 0 check 0]

    # Wien code from the loop's zero-phase frequency
    lassign [{*}[dict get $model wien]] wien f_ac
    dict incr counts wien
    lappend log [format "Wien code %d from the AC estimate, zero-phase frequency %.4f kHz" $wien [expr {$f_ac / 1e3}]]

    set gain     ""
    set vctrl    ""
    set ruled    1
    set final    ""
    set excluded {}
    set late     {}
    set left     {}
    for {set round 1} {$round <= $rounds} {incr round} {

        # TRIM_GAIN by the margin rule at the Wien code
        set best [{*}[dict get $model gain] $wien {*}$gain]
        dict incr counts gain
        set moved [expr {$gain eq "" || [dict get $best code] != $gain}]
        lappend log [format "round %d: TRIM_GAIN %d at Wien code %d, loop gain %.4f to %.4f, margin %.4f" \
            $round [dict get $best code] $wien [dict get $best least] [dict get $best greatest] [dict get $best margin]]

        # a TRIM_GAIN code that an earlier round left is not taken again,
        # because the two codes then move VCTRL and the Wien code in turn
        if {$moved && [dict get $best code] in $left} {
            set moved 0
            lappend log [format "round %d: TRIM_GAIN %d was left in an earlier round, so code %d is held" \
                $round [dict get $best code] $gain]
        } elseif {$moved} {
            if {$gain ne ""} {
                lappend left $gain
            }
            set gain [dict get $best code]
        }

        # rule and start-up at the final triple
        if {!$moved} {
            set least [tcl::mathfunc::min {*}[{*}[dict get $model check] $wien $gain $vctrl]]
            dict incr counts check
            lappend log [format "round %d: VCTRL %.4f V keeps a loop gain of %.4f or more at every supply" $round $vctrl $least]
            if {$least < $floor} {
                lappend log [format "round %d: %.4f is below %.2f, so VCTRL is picked again" $round $least $floor]
            } else {
                set result [{*}[dict get $model osc] $wien $gain $vctrl]
                dict incr counts osc
                if {[dict exists $result failures] && [llength [dict get $result failures]]} {
                    lappend excluded $vctrl
                    lappend log [format "round %d: at the final triple VCTRL %.4f V is left out, so VCTRL is picked again: %s" \
                        $round $vctrl [join [dict get $result failures] "; "]]
                } else {
                    set point [dict merge [startup $result $wien $gain $vctrl] \
                        [dict create wien $wien gain $gain vctrl $vctrl ruled $ruled found $found least $least]]
                    lappend log [format "round %d: at the final triple THD %.3f%%, t90 %.3f ms, settled at %.3f ms" $round \
                        [dict get $point thd] [expr {[dict get $point t90] * 1e3}] [expr {[dict get $point settle] * 1e3}]]
                    if {[dict get $point t90] <= $start_max} {
                        set final [dict replace $point kind ok]
                        break
                    }

                    # the next candidate gets its own start-up run, as the
                    # AC rule can't tell which of them starts in time
                    lappend late $point
                    lappend excluded $vctrl
                    lappend log [format "round %d: t90 lies after %g ms, so VCTRL %.4f V is kept as a late fallback and VCTRL is picked again" \
                        $round [expr {$start_max * 1e3}] $vctrl]
                }
            }
        }

        # VCTRL by the AC rule
        set rows [{*}[dict get $model supply] $wien $gain]
        dict incr counts supply
        set candidates [lmap row [candidates $rows $floor] {expr {[lindex $row 0] in $excluded ? [continue] : $row}}]
        if {[llength $candidates]} {
            set vctrl [lindex $candidates 0 0]
            set ruled 1
            lappend log [format "round %d: VCTRL %.4f V, loop gain %s, the least of %d candidates left" $round $vctrl \
                [join [lmap g [lrange [lindex $candidates 0] 1 end] {format %.4f $g}] /] [llength $candidates]]
        } elseif {[llength $late]} {
            lappend log [format "round %d: at Wien code %d and TRIM_GAIN %d no VCTRL candidate is left, so the rounds end" \
                $round $wien $gain]
            break
        } else {
            set vctrl [lindex [lsort -decreasing -command calib::by_least $rows] 0 0]
            set ruled 0
            lappend log [format "round %d: at Wien code %d and TRIM_GAIN %d no VCTRL keeps a loop gain of %.2f or more at every supply, so the one of greatest least gain, %.4f V, stands in" \
                $round $wien $gain $floor $vctrl]
        }

        # Wien code by prediction
        set found [predict $order $structure $wien $aim $wien_runs [list calib::trim_at [dict get $model trim] $gain $vctrl]]
        dict incr counts trim [dict get $found runs]
        foreach pair [dict get $found measured] {
            lappend log [format "round %d: Wien code %d gives %.4f kHz by transient" $round [lindex $pair 0] [expr {[lindex $pair 1] / 1e3}]]
        }
        if {[dict get $found outside]} {
            lappend log [format "round %d: the predicted Wien code lies outside the range of the bank" $round]
        }
        set wien [dict get $found code]
    }

    # late fallback, or the triple as it stands
    if {$final eq "" && [llength $late]} {
        set final [lindex $late 0]
        foreach point $late {
            if {[dict get $point t90] < [dict get $final t90]} {
                set final $point
            }
        }
        set final [dict replace $final kind late]
        lappend log [format "no VCTRL starts within %g ms, so VCTRL %.4f V of the shortest start-up is taken" \
            [expr {$start_max * 1e3}] [dict get $final vctrl]]
    } elseif {$final eq ""} {
        lappend log "the codes and VCTRL did not hold still within $rounds rounds"
        set least [tcl::mathfunc::min {*}[{*}[dict get $model check] $wien $gain $vctrl]]
        dict incr counts check
        set result [{*}[dict get $model osc] $wien $gain $vctrl]
        dict incr counts osc
        if {[dict exists $result failures] && [llength [dict get $result failures]]} {
            error [format "calib: the start-up run at Wien code %d, TRIM_GAIN %d and VCTRL %.4f V fails: %s" \
                $wien $gain $vctrl [join [dict get $result failures] "; "]]
        }
        set final [dict merge [startup $result $wien $gain $vctrl] \
            [dict create wien $wien gain $gain vctrl $vctrl ruled $ruled found $found least $least kind open]]
    }

    # the row
    set found [dict get $final found]
    set error [dict get $found error]
    if {abs($error) > $tolerance || [dict get $found outside]} {
        set status freq
    } elseif {![dict get $final ruled]} {
        set status open
    } else {
        set status [dict get $final kind]
    }
    set row [dict create wien_code [dict get $final wien] gain_code [dict get $final gain] \
        vctrl_v    [format %.4f [dict get $final vctrl]] \
        freq_khz   [format %.4f [expr {[dict get $found freq] / 1e3}]] \
        thd_pct    [format %.4f [dict get $final thd]] \
        t90_ms     [format %.4f [expr {[dict get $final t90] * 1e3}]] \
        settle_ms  [format %.4f [expr {[dict get $final settle] * 1e3}]] \
        gain_least [format %.5f [dict get $final least]] \
        status     $status]
    lappend log [format "row: Wien code %d, TRIM_GAIN %d, VCTRL %.4f V, %.4f kHz (%+.3f%%), status %s" \
        [dict get $final wien] [dict get $final gain] [dict get $final vctrl] [expr {[dict get $found freq] / 1e3}] \
        [expr {100 * $error}] $status]
    return [list $row $log $counts]
}

# Figures {thd t90 settle} of a start-up run that settles. A figure that
# is missing or not a positive number fails.
proc calib::startup {result wien gain vctrl} {
    set figures [dict create]
    foreach name {thd t90 settle} {
        if {![dict exists $result $name]} {
            error [format "calib: the start-up run at Wien code %d, TRIM_GAIN %d and VCTRL %.4f V gives no %s" \
                $wien $gain $vctrl $name]
        }
        dict set figures $name [checked positive [dict get $result $name] "start-up $name"]
    }
    return $figures
}

# The trim model at a Wien code, the measure of calib::predict.
proc calib::trim_at {command gain vctrl wien} {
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

proc calib::run_gain {setup label wien {start ""}} {
    return [loop::gain_search $setup [name $label gain] $wien $start]
}

proc calib::run_supply {setup label wien gain} {
    return [lindex [loop::supply_rows $setup [name $label vctrl] $wien $gain [loop::grid $setup]] 0]
}

proc calib::run_check {setup label wien gain vctrl} {
    return [lrange [lindex [loop::supply_rows $setup [name $label check] $wien $gain [list $vctrl]] 0 0] 1 end]
}

# The osc bench's transient up to the supply step, with no step. A run
# that gives no amplitude to measure, one that never starts, is a failure
# of its candidate; a run that ngspice did not finish is an error, so no
# candidate is left out for the simulator's sake.
proc calib::run_osc {setup label wien gain vctrl} {
    set stop $osc::step_time
    if {[catch {osc::run $setup [dict create wien $wien gain $gain vctrl $vctrl] [name $label osc] $stop $stop} result]} {
        if {[string match "ngspice:*" $result]} {
            error $result
        }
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
