# ----------------------------------------------------------------------------
# gmid.test   gm/ID tables of the low-voltage MOS devices
# ----------------------------------------------------------------------------

set gmid::root [file join $ngspice::root gmid]
file delete -force $gmid::root
set corner_tt [limits::corner [limits::read signoff/wien_osc.limits.toml] tt]
set lengths   {0.13 1 4}
set ut        [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]

# Drain current per um and gm/ID of one device at one bias, from an
# operating point of its own.
proc op_point {name device l vgs} {
    set model [dict get $gmid::devices $device model]
    set sign  [dict get $gmid::devices $device sign]
    set body [join [list \
        "vg g 0 [expr {$sign * $vgs}]" \
        "vd d 0 [expr {$sign * [dict get $::corner_tt vdd] / 2.0}]" \
        "x1 d g 0 0 $model w=1u l=${l}u ng=1" \
        ".control" \
        "op" \
        "let id = abs(i(vd))" \
        "let gm = abs(@n.x1.n$model\[gm\])" \
        {echo "id = $&id"} \
        {echo "gm = $&gm"} \
        ".endc"] "\n"]
    set values [ngspice::run $name $body {id gm} -corner $::corner_tt]
    set id [dict get $values id]
    return [dict create id_w $id gm_id [expr {[dict get $values gm] / $id}]]
}

# Reads a hand-written table body under the current key of a small table
# (nmos, L = 1 um, 0.4 V steps) from its own cache root.
proc case_table {name} {
    set saved $gmid::root
    set gmid::root [file join $ngspice::root gmid_cases]
    set path [gmid::path $::corner_tt nmos]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel "# key: [gmid::key $::corner_tt nmos 1 0.4]\n[case_text $name]"
    close $channel
    set failed [catch {gmid::table $::corner_tt nmos 1 0.4} result options]
    set gmid::root $saved
    return -options $options $result
}

proc file_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set nmos [gmid::table $corner_tt nmos $lengths]
set pmos [gmid::table $corner_tt pmos $lengths]

# ============================================================================
# Weak inversion
# ============================================================================

test gmid-1 {nmos gm/ID in weak inversion agrees with 1/(n Ut)} -body {
    set n [gmid::slope_factor $nmos 1 0.10 0.20]
    set gm_id [gmid::at $nmos 1 0.15 gm_id]
    set hand [expr {1 / ($n * $ut)}]
    expr {abs($gm_id / $hand - 1) < 0.10 ? "agrees" : "table $gm_id, 1/(n Ut) $hand"}
} -result agrees

test gmid-2 {pmos gm/ID in weak inversion agrees with 1/(n Ut)} -body {
    set n [gmid::slope_factor $pmos 1 0.10 0.20]
    set gm_id [gmid::at $pmos 1 0.15 gm_id]
    set hand [expr {1 / ($n * $ut)}]
    expr {abs($gm_id / $hand - 1) < 0.10 ? "agrees" : "table $gm_id, 1/(n Ut) $hand"}
} -result agrees

test gmid-3 {the slope factor lies in the range of a bulk MOS} -body {
    set n [gmid::slope_factor $nmos 1 0.10 0.20]
    expr {$n > 1.05 && $n < 1.6}
} -result 1

test gmid-4 {every pmos figure is positive} -body {
    set negative 0
    dict for {length figures} [dict get $pmos data] {
        dict for {figure values} $figures {
            foreach value $values {
                incr negative [expr {$value <= 0}]
            }
        }
    }
    list $negative [llength [dict get $pmos vgs]]
} -result {0 121}

# ============================================================================
# Interpolation
# ============================================================================

test gmid-5 {interpolation halfway between grid points agrees with an operating point} -body {
    set result {}
    foreach {l vgs} {1 0.455 0.13 0.605} {
        set direct [op_point gmid_op_${l}_$vgs nmos $l $vgs]
        foreach figure {id_w gm_id} {
            set value [gmid::at $nmos $l $vgs $figure]
            lappend result [expr {abs($value / [dict get $direct $figure] - 1) < 0.01}]
        }
    }
    set result
} -result {1 1 1 1}

# Linear interpolation between 10 mV points takes the mean of two currents
# that differ by about 35% in weak inversion, which lies 1.1% above the
# simulated current. This case fails.
test gmid-weak-interpolation {interpolation in weak inversion agrees with an operating point} -body {
    set direct [op_point gmid_op_weak nmos 1 0.155]
    set value [gmid::at $nmos 1 0.155 id_w]
    expr {abs($value / [dict get $direct id_w] - 1) < 0.01 ? "agrees" : "table $value, operating point [dict get $direct id_w]"}
} -result agrees

test gmid-6 {a grid point is returned as stored} -body {
    expr {[gmid::at $nmos 1 0.45 gm_id] == [lindex [dict get $nmos data 1 gm_id] 45]}
} -result 1

test gmid-7 {a length not in the table fails} -body {
    gmid::at $nmos 2 0.5 gm_id
} -returnCodes error -result {gmid: L = 2 um is not in the table (lengths 0.13 1 4 um)}

test gmid-8 {a VGS just past the sweep fails} -body {
    gmid::at $nmos 1 1.201 gm_id
} -returnCodes error -result {gmid: VGS = 1.201 V is outside the sweep, 0 to 1.2 V}

test gmid-9 {a negative VGS fails} -body {
    gmid::at $nmos 1 -0.01 gm_id
} -returnCodes error -result {gmid: VGS = -0.01 V is outside the sweep, 0 to 1.2 V}

test gmid-10 {an unknown quantity fails} -body {
    gmid::at $nmos 1 0.5 gm
} -returnCodes error -result {gmid: no quantity gm (one of id_w, gm_id, gm_gds, cgg_w, ft)}

# ============================================================================
# Bias for a gm/ID
# ============================================================================

set curve    [lmap {vgs value} [gmid::curve $nmos 1 gm_id] {set value}]
set greatest [tcl::mathfunc::max {*}$curve]
set peak_vgs [lindex [dict get $nmos vgs] [lsearch -exact $curve $greatest]]

test gmid-11 {a gm/ID just past the greatest fails, naming the greatest} -body {
    gmid::for_gm_id $nmos 1 [expr {$greatest + 0.01}]
} -returnCodes error -result "gmid: gm/ID = [expr {$greatest + 0.01}] 1/V is past the greatest at L = 1 um, $greatest 1/V"

test gmid-12 {a gm/ID just below the greatest lies on the strong-inversion side} -body {
    set bias [gmid::for_gm_id $nmos 1 [expr {$greatest - 0.01}]]
    expr {[dict get $bias vgs] > $peak_vgs}
} -result 1

test gmid-13 {the bias for a gm/ID of 10 gives that gm/ID back} -body {
    set bias [gmid::for_gm_id $nmos 1 10]
    list [lsort [dict keys $bias]] [expr {abs([gmid::at $nmos 1 [dict get $bias vgs] gm_id] - 10) < 1e-6}] \
        [expr {[dict get $bias vgs] > $peak_vgs}]
} -result {{cgg_w ft gm_gds id_w vgs} 1 1}

test gmid-14 {a gm/ID below the least at vdd fails} -body {
    gmid::for_gm_id $nmos 1 0.5
} -returnCodes error -match glob -result {gmid: gm/ID = 0.5 1/V is not reached on the strong-inversion side at L = 1 um; at VGS = 1.2 V it is still * 1/V}

# ============================================================================
# Cache
# ============================================================================

set run_folder [file join $ngspice::root gmid_tt_nmos]
set nmos_file  [gmid::path $corner_tt nmos]

test gmid-15 {a missing file is swept and written} -body {
    list [file exists $nmos_file] [string equal [gmid::stored_key $nmos_file] [gmid::key $corner_tt nmos $lengths]] \
        [llength [split [string trim [file_text $nmos_file]] "\n"]]
} -result {1 1 366}

test gmid-16 {the same key reads the file with no run} -body {
    file delete -force $run_folder
    set again [gmid::table $corner_tt nmos {4 1 0.13}]
    list [file exists $run_folder] [string equal $again $nmos]
} -result {0 1}

test gmid-17 {another step sweeps again} -body {
    file delete -force $run_folder
    set coarse [gmid::table $corner_tt nmos $lengths 0.02]
    list [file exists $run_folder] [llength [dict get $coarse vgs]] [dict get [gmid::stored_key $nmos_file] step]
} -result {1 61 0.02}

test gmid-18 {other lengths sweep again} -body {
    file delete -force $run_folder
    set other [gmid::table $corner_tt nmos {1 2}]
    list [file exists $run_folder] [dict get $other lengths] [dict get [gmid::stored_key $nmos_file] lengths]
} -result {1 {1 2} {1 2}}

test gmid-19 {a changed model file changes the kit version} -body {
    set kit [file join $ngspice::root gmid_kit]
    set folder [file join $kit ihp-sg13g2 libs.tech ngspice]
    file delete -force $kit
    foreach name $gmid::kit_files {
        file mkdir [file dirname [file join $folder $name]]
        file copy [file join [file dirname [ngspice::models]] $name] [file join $folder $name]
    }
    set same [with_pdk_root $kit {gmid::kit_version}]
    set channel [open [file join $folder models cornerMOSlv.lib] a]
    puts $channel "* edited"
    close $channel
    set edited [with_pdk_root $kit {gmid::kit_version}]
    list [string equal $same [gmid::kit_version]] [string equal $edited $same]
} -result {1 0}

test gmid-20 {a step that does not divide vdd fails} -body {
    gmid::key $corner_tt nmos 1 0.007
} -returnCodes error -result {gmid: step 0.007 V does not divide vdd 1.2 V}

test gmid-21 {an unknown device fails} -body {
    gmid::key $corner_tt nfet 1
} -returnCodes error -result {gmid: no device nfet (nmos or pmos)}

# ============================================================================
# Broken table files
# ============================================================================

test gmid-22 {an intact hand-written file is read with no run} -body {
    file delete -force $run_folder
    set small [case_table gmid_intact.tsv]
    list [file exists $run_folder] [dict get $small vgs] [format %.4f [gmid::at $small 1 0.6 gm_id]]
} -result {0 {0 0.4 0.8 1.2} 7.2191}

test gmid-23 {a truncated file fails, naming the file} -body {
    case_table gmid_truncated.tsv
} -returnCodes error -match glob -result {gmid: table */gmid_cases/tt/nmos.tsv is truncated: it holds 3 rows, not 4}

test gmid-24 {a garbled number fails, naming the file} -body {
    case_table gmid_garbled.tsv
} -returnCodes error -match glob -result {gmid: table */gmid_cases/tt/nmos.tsv line 5: '4.124262132e-O6' is not a number}

test gmid-25 {a missing column line fails, naming the file} -body {
    case_table gmid_no_columns.tsv
} -returnCodes error -match glob -result {gmid: table */gmid_cases/tt/nmos.tsv has no column line}

test gmid-26 {a short row fails, naming the file} -body {
    case_table gmid_short_row.tsv
} -returnCodes error -match glob -result {gmid: table */gmid_cases/tt/nmos.tsv line 6 has 6 columns, not 7}

test gmid-27 {a broken file is left as it is, with no run} -body {
    file delete -force $run_folder
    catch {case_table gmid_garbled.tsv}
    set path [file join $ngspice::root gmid_cases tt nmos.tsv]
    list [file exists $run_folder] [string match *e-O6* [file_text $path]]
} -result {0 1}

test gmid-28 {a file with no key line fails, naming the file} -body {
    set path [file join $ngspice::root gmid_cases tt nmos.tsv]
    set channel [open $path w]
    puts -nonewline $channel [case_text gmid_intact.tsv]
    close $channel
    set saved $gmid::root
    set gmid::root [file join $ngspice::root gmid_cases]
    set failed [catch {gmid::table $corner_tt nmos 1 0.4} message]
    set gmid::root $saved
    list $failed $message
} -match glob -result {1 {gmid: table */gmid_cases/tt/nmos.tsv has no key line}}
