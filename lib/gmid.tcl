# ----------------------------------------------------------------------------
# gmid.tcl   gm/ID tables of the low-voltage MOS devices
# ----------------------------------------------------------------------------

package provide alosize::gmid 1.0
package require alosize::ngspice
package require sha256
package require csv
package require math::interpolate
package require math::constants

namespace eval gmid {
    variable root         build/gmid
    variable default_step 0.01
    variable width        1
    variable boltzmann    1.380649e-23
    variable charge       1.602176634e-19
    variable hashes       [dict create]

    # table columns, with id_w and cgg_w per um of width
    variable columns      {l vgs id_w gm_id gm_gds cgg_w ft}
    variable units        {um V A/um 1/V V/V F/um Hz}
    variable figures      {id_w gm_id gm_gds cgg_w ft}
    variable logarithmic  {id_w ft}

    variable devices {
        nmos {model sg13_lv_nmos sign  1}
        pmos {model sg13_lv_pmos sign -1}
    }

    # model files the MOS tables depend on
    variable kit_files {
        models/cornerMOSlv.lib
        models/sg13g2_moslv_mod.lib
        models/sg13g2_moslv_parm.lib
        osdi/psp103.osdi
    }

    math::constants::constants pi
}

# ============================================================================
# Cache key
# ============================================================================

# SHA-256 over the digests of the kit files. A file is hashed again only
# when its size or time stamp changes, because tcllib's SHA-256 takes more
# than a second over the OSDI library.
proc gmid::kit_version {} {
    variable kit_files
    variable hashes
    set folder [file dirname [ngspice::models]]
    set lines {}
    foreach name $kit_files {
        set path [file join $folder $name]
        if {![file readable $path]} {
            error "gmid: kit file $path is missing"
        }
        set stamp [list [file size $path] [file mtime $path]]
        if {![dict exists $hashes $path] || [lindex [dict get $hashes $path] 0] ne $stamp} {
            dict set hashes $path [list $stamp [sha2::sha256 -hex -filename $path]]
        }
        lappend lines "[lindex [dict get $hashes $path] 1]  $name"
    }
    return [sha2::sha256 -hex [join $lines "\n"]]
}

# The corner with its keys in a fixed order and its numbers in one form.
proc gmid::corner_key {corner} {
    foreach key {name process temp vdd} {
        if {![dict exists $corner $key]} {
            error "gmid: the corner has no $key"
        }
    }
    set name [dict get $corner name]
    if {![regexp {^[\w.-]+$} $name]} {
        error "gmid: corner name '$name' is not a plain word"
    }
    foreach key {temp vdd} {
        set value [dict get $corner $key]
        if {![string is double -strict $value]} {
            error "gmid: corner $name has $key '$value', not a number"
        }
        set $key [format %.10g $value]
    }
    if {$vdd <= 0} {
        error "gmid: corner $name has vdd $vdd, not a positive number"
    }
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]
    return [dict create name $name process [dict get $corner process] temp $temp \
        vdd $vdd res $res cap $cap]
}

# Everything a table depends on. Lengths are sorted and numbers take one
# form, so the same request always gives the same key.
proc gmid::key {corner device lengths {step ""}} {
    variable devices
    variable default_step
    if {$step eq ""} {
        set step $default_step
    }
    if {![dict exists $devices $device]} {
        error "gmid: no device $device (nmos or pmos)"
    }
    if {[llength $lengths] == 0} {
        error "gmid: no lengths to sweep"
    }
    foreach length $lengths {
        if {![string is double -strict $length] || $length <= 0} {
            error "gmid: length '$length' is not a positive number"
        }
    }
    set lengths [lsort -real -unique [lmap length $lengths {format %.10g $length}]]
    if {![string is double -strict $step] || $step <= 0} {
        error "gmid: step '$step' is not a positive number"
    }
    set corner [corner_key $corner]
    set step [format %.10g $step]
    points [dict get $corner vdd] $step
    return [dict create kit [kit_version] corner $corner device $device \
        lengths $lengths step $step]
}

# Count of VGS points from 0 to vdd; the step must divide vdd.
proc gmid::points {vdd step} {
    set count [expr {round($vdd / $step)}]
    if {$count < 1 || abs($count * $step - $vdd) > 1e-9 * $vdd} {
        error "gmid: step $step V does not divide vdd $vdd V"
    }
    return [expr {$count + 1}]
}

proc gmid::grid {key} {
    set step [dict get $key step]
    set count [points [dict get $key corner vdd] $step]
    set grid {}
    for {set i 0} {$i < $count} {incr i} {
        lappend grid [format %.10g [expr {$i * $step}]]
    }
    return $grid
}

proc gmid::path {corner device} {
    variable root
    return [file join $root [dict get $corner name] $device.tsv]
}

# ============================================================================
# Sweep
# ============================================================================

# One instance per length in one run, |VDS| = vdd/2, VSB = 0, the gate
# swept from 0 to vdd. The pmos has source and bulk at ground, gate and
# drain negative. Writes the table file and returns the table.
proc gmid::sweep {corner device lengths {step ""}} {
    variable devices
    variable width
    variable pi
    set key     [key $corner $device $lengths $step]
    set corner  [dict get $key corner]
    set lengths [dict get $key lengths]
    set step    [dict get $key step]
    set vdd     [dict get $corner vdd]
    set model   [dict get $devices $device model]
    set sign    [dict get $devices $device sign]
    set grid    [grid $key]

    # deck
    set lines [list "vg g 0 0" "vd d 0 [format %.10g [expr {$sign * $vdd / 2.0}]]"]
    set vectors {}
    set index 0
    foreach length $lengths {
        incr index
        lappend lines "x$index d g 0 0 $model w=${width}u l=${length}u ng=1"
        foreach parameter {ids gm gds cgg} {
            lappend vectors "@n.x$index.n$model\[$parameter\]"
        }
    }
    lappend lines \
        ".control" \
        "save [join $vectors]" \
        "dc vg 0 [format %.10g [expr {$sign * $vdd}]] [format %.10g [expr {$sign * $step}]]" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=12" \
        "wrdata sweep.txt [join $vectors]" \
        "let points = length([lindex $vectors 0])" \
        {echo "points = $&points"} \
        ".endc"

    # run
    set name gmid_[dict get $corner name]_$device
    set values [ngspice::run $name [join $lines "\n"] points -corner $corner]
    set folder [file normalize [file join $ngspice::root $name]]
    set file [file join $folder sweep.txt]
    if {[dict get $values points] != [llength $grid]} {
        error "gmid: run $folder gave [dict get $values points] points, not [llength $grid]"
    }
    set rows [read_sweep $file $vectors [llength $grid]]

    # table
    set lists [dict create]
    foreach row $rows vgs $grid {
        if {abs(abs([lindex $row 0]) - $vgs) > $step * 1e-3} {
            error "gmid: sweep file $file has VGS [lindex $row 0] where $vgs was due"
        }
        set index 0
        foreach length $lengths {
            lassign [lmap value [lrange $row [expr {1 + 4 * $index}] [expr {4 + 4 * $index}]] {
                expr {abs($value)}
            }] id gm gds cgg
            incr index
            if {$id == 0 || $gds == 0 || $cgg == 0} {
                error "gmid: sweep file $file has a zero current, gds or cgg at L = $length um, VGS = $vgs V"
            }
            set results [list \
                id_w   [expr {$id / $width}] \
                gm_id  [expr {$gm / $id}] \
                gm_gds [expr {$gm / $gds}] \
                cgg_w  [expr {$cgg / $width}] \
                ft     [expr {$gm / (2 * $pi * $cgg)}]]
            foreach {figure value} $results {
                dict lappend lists [list $length $figure] [format %.10g $value]
            }
        }
    }
    set table [dict create key $key lengths $lengths vgs $grid data [nest $lengths $lists]]
    write_table [path $corner $device] $table
    return $table
}

# Rows of the wrdata file: one scale column and the vectors in order.
proc gmid::read_sweep {file vectors count} {
    if {![file readable $file]} {
        error "gmid: sweep file $file is missing"
    }
    set channel [open $file r]
    set lines [split [string trimright [::read $channel] "\n"] "\n"]
    close $channel

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lrange $names 1 end] ne $vectors} {
        error "gmid: sweep file $file names its columns '$names', not the saved vectors"
    }
    set rows [lrange $lines 1 end]
    if {[llength $rows] != $count} {
        error "gmid: sweep file $file holds [llength $rows] rows, not $count"
    }
    set width [expr {[llength $vectors] + 1}]
    set parsed {}
    set number 1
    foreach line $rows {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "gmid: sweep file $file line $number has [llength $fields] columns, not $width"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "gmid: sweep file $file line $number: '$field' is not a number"
            }
        }
        lappend parsed $fields
    }
    return $parsed
}

# ============================================================================
# Table file
# ============================================================================

proc gmid::write_table {path table} {
    variable columns
    variable units
    variable figures
    file mkdir [file dirname $path]
    set lines [list "# key: [dict get $table key]" "# units: [csv::join $units \t]" [csv::join $columns \t]]
    dict for {length values} [dict get $table data] {
        set index 0
        foreach vgs [dict get $table vgs] {
            set row [list $length $vgs]
            foreach figure $figures {
                lappend row [lindex [dict get $values $figure] $index]
            }
            lappend lines [csv::join $row \t]
            incr index
        }
    }
    set channel [open $path.part w]
    puts $channel [join $lines "\n"]
    close $channel
    file rename -force $path.part $path
}

# First line of a table file, which must hold a key.
proc gmid::stored_key {path} {
    set channel [open $path r]
    set line [gets $channel]
    close $channel
    if {![regexp {^# key: (.*)$} $line -> key]} {
        error "gmid: table $path has no key line"
    }
    return $key
}

# Reads a table file whose key is the key given. Any fault in it is an
# error, because a stale key is the only reason to sweep again.
proc gmid::read_table {path key} {
    variable columns
    variable units
    variable figures
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set lines [split [string trimright $text "\n"] "\n"]

    # header
    if {[lindex $lines 0] ne "# key: $key"} {
        error "gmid: table $path has another key"
    }
    if {[lindex $lines 1] ne "# units: [csv::join $units \t]"} {
        error "gmid: table $path has no units line"
    }
    if {[lindex $lines 2] ne [csv::join $columns \t]} {
        error "gmid: table $path has no column line"
    }

    # rows
    set lengths [dict get $key lengths]
    set grid    [grid $key]
    set rows    [lrange $lines 3 end]
    set count   [expr {[llength $lengths] * [llength $grid]}]
    if {[llength $rows] < $count} {
        error "gmid: table $path is truncated: it holds [llength $rows] rows, not $count"
    }
    if {[llength $rows] > $count} {
        error "gmid: table $path holds [llength $rows] rows, not $count"
    }
    set lists [dict create]
    set number 3
    foreach length $lengths {
        foreach vgs $grid {
            incr number
            set fields [csv::split [lindex $lines [expr {$number - 1}]] \t]
            if {[llength $fields] != [llength $columns]} {
                error "gmid: table $path line $number has [llength $fields] columns, not [llength $columns]"
            }
            foreach field $fields {
                if {![string is double -strict $field]} {
                    error "gmid: table $path line $number: '$field' is not a number"
                }
            }
            lassign $fields l v
            if {abs($l - $length) > 1e-9 * $length || abs($v - $vgs) > 1e-9} {
                error "gmid: table $path line $number is at L = $l um, VGS = $v V, not L = $length um, VGS = $vgs V"
            }
            foreach figure $figures value [lrange $fields 2 end] {
                dict lappend lists [list $length $figure] $value
            }
        }
    }
    return [dict create key $key lengths $lengths vgs $grid data [nest $lengths $lists]]
}

# Columns keyed by {length figure} as a dict of lengths, then figures.
proc gmid::nest {lengths lists} {
    variable figures
    set data [dict create]
    foreach length $lengths {
        foreach figure $figures {
            dict set data $length $figure [dict get $lists [list $length $figure]]
        }
    }
    return $data
}

# The cached table when its key is current, or a new sweep.
proc gmid::table {corner device lengths {step ""}} {
    set key  [key $corner $device $lengths $step]
    set path [path [dict get $key corner] $device]
    if {[file exists $path] && [stored_key $path] eq $key} {
        return [read_table $path $key]
    }
    return [sweep $corner $device $lengths $step]
}

# ============================================================================
# Look-ups
# ============================================================================

# One figure at one grid length against VGS, as a flat list of pairs.
proc gmid::curve {table l figure} {
    variable figures
    if {$figure ni $figures} {
        error "gmid: no quantity $figure (one of [join $figures {, }])"
    }
    if {![string is double -strict $l]} {
        error "gmid: length '$l' is not a number"
    }
    foreach length [dict get $table lengths] {
        if {abs($length - $l) <= 1e-9 * $length} {
            set pairs {}
            foreach vgs [dict get $table vgs] value [dict get $table data $length $figure] {
                lappend pairs $vgs $value
            }
            return $pairs
        }
    }
    error "gmid: L = $l um is not in the table (lengths [dict get $table lengths] um)"
}

proc gmid::check_vgs {table vgs} {
    set grid [dict get $table vgs]
    if {![string is double -strict $vgs]} {
        error "gmid: VGS '$vgs' is not a number"
    }
    if {$vgs < [lindex $grid 0] - 1e-9 || $vgs > [lindex $grid end] + 1e-9} {
        error "gmid: VGS = $vgs V is outside the sweep, [lindex $grid 0] to [lindex $grid end] V"
    }
}

# One quantity at a grid length, interpolated in VGS. Current and fT rise
# exponentially in weak inversion, so they are interpolated on a log scale.
proc gmid::at {table l vgs quantity} {
    variable logarithmic
    set pairs [curve $table $l $quantity]
    check_vgs $table $vgs
    if {$quantity ni $logarithmic} {
        return [math::interpolate::interp-linear $pairs $vgs]
    }
    set logs {}
    foreach {x value} $pairs {
        if {$value <= 0} {
            error "gmid: $quantity is $value at VGS = $x V, so it can't be interpolated on a log scale"
        }
        lappend logs $x [expr {log($value)}]
    }
    return [expr {exp([math::interpolate::interp-linear $logs $vgs])}]
}

# Greatest gm/ID at a grid length.
proc gmid::peak {table l} {
    set values [lmap {vgs value} [curve $table $l gm_id] {set value}]
    return [tcl::mathfunc::max {*}$values]
}

# Width for a drain current at a gm/ID target, at least the kit's least
# width and on the 10 nm grid that the layout generators draw exactly.
proc gmid::device_width {table l gm_id current} {
    if {![string is double -strict $current] || $current <= 0} {
        error "gmid: drain current '$current' is not a positive number"
    }
    set id_w [dict get [for_gm_id $table $l $gm_id] id_w]
    set w [expr {max(0.15, round($current / $id_w / 0.01) * 0.01)}]
    return [format %.3f $w]
}

# The bias at which gm/ID equals the target on the strong-inversion side,
# that is the highest VGS at which gm/ID falls through the target.
proc gmid::for_gm_id {table l gm_id} {
    if {![string is double -strict $gm_id]} {
        error "gmid: gm/ID '$gm_id' is not a number"
    }
    set pairs [curve $table $l gm_id]
    set values [lmap {vgs value} $pairs {set value}]
    set greatest [tcl::mathfunc::max {*}$values]
    if {$gm_id > $greatest} {
        error "gmid: gm/ID = $gm_id 1/V is past the greatest at L = $l um, $greatest 1/V"
    }
    set grid [dict get $table vgs]
    for {set i [expr {[llength $grid] - 1}]} {$i > 0} {incr i -1} {
        set upper [lindex $values $i]
        set lower [lindex $values [expr {$i - 1}]]
        if {$lower >= $gm_id && $upper <= $gm_id && $lower > $upper} {
            set v1 [lindex $grid [expr {$i - 1}]]
            set v2 [lindex $grid $i]
            set vgs [expr {$v1 + ($lower - $gm_id) / ($lower - $upper) * ($v2 - $v1)}]
            set result [dict create vgs $vgs]
            foreach figure {id_w gm_gds cgg_w ft} {
                dict set result $figure [at $table $l $vgs $figure]
            }
            return $result
        }
    }
    error "gmid: gm/ID = $gm_id 1/V is not reached on the strong-inversion side at L = $l um;\
           at VGS = [lindex $grid end] V it is still [lindex $values end] 1/V"
}

# Thermal voltage kT/q at a temperature in C.
proc gmid::thermal_voltage {temp} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($temp + 273.15) / $charge}]
}

# Slope factor n = (vgs2 - vgs1) / (Ut ln(id2 / id1)) from the table's
# current, with Ut at the table's temperature.
proc gmid::slope_factor {table l vgs1 vgs2} {
    set id1 [at $table $l $vgs1 id_w]
    set id2 [at $table $l $vgs2 id_w]
    if {$vgs1 == $vgs2 || $id1 == $id2} {
        error "gmid: the slope factor needs two points of different VGS and current"
    }
    set ut [thermal_voltage [dict get $table key corner temp]]
    return [expr {($vgs2 - $vgs1) / ($ut * log($id2 / $id1))}]
}
