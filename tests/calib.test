# ----------------------------------------------------------------------------
# calib.test   checks of the calibrator and its table
# ----------------------------------------------------------------------------

# Path of a committed calibration table.
proc calib_case {name} {
    return [file join tests cases calib $name]
}

# Writes a file under the run root and returns its path.
proc calib_file {name text} {
    set path [file join build test_runs calib $name]
    netlist::write $path $text
    return $path
}

# Writes a calibration table of rows under the run root and reads it back.
proc calib_table {name rows hash} {
    return [calib::read [calib_file $name [calib::text $rows $hash "alosize calibrate" dfdd324]]]
}

# One row of the table with the figures of Wien code 23 at tt.
proc calib_row {corner seed {status ok}} {
    return [dict create corner $corner seed $seed wien_code 23 gain_code 5 vctrl_v 0.3000 \
        freq_khz 25.2000 thd_pct 0.4800 t90_ms 5.0000 gain_least 1.01000 status $status]
}

# Netlist as drawn, and the copy that signoff writes for a bench
set calib_netlist [join {
    {* wien_osc as drawn}
    {.subckt wien_rc a b}
    {R1 a b 1Meg}
    {C1 b 0 6.4p}
    {.ends wien_rc}
} "\n"]
set calib_copy [join [list \
    "* copy for the calibrate bench" \
    "" \
    ".subckt   wien_rc a b" \
    "  R1 a\tb  1Meg   " \
    "   * indented comment" \
    "C1 b 0 6.4p" \
    "  " \
    ".ends wien_rc"] "\n"]
set calib_folded  ".subckt wien_rc a b\nR1 a b 1Meg\nC1 b 0 6.4p\n.ends wien_rc"
set calib_changed ".subckt wien_rc a b\nR1 a b 1Meg\nC1 b 0 6.5p\n.ends wien_rc"
set calib_hash    [sha2::sha256 -hex $calib_folded]
set calib_other   [sha2::sha256 -hex $calib_changed]

set calib_rows [list \
    [calib_row tt ""] \
    [dict create corner tt seed 3 wien_code 22 gain_code 6 vctrl_v 0.4000 freq_khz 24.8125 \
        thd_pct 0.6800 t90_ms 7.4000 gain_least 1.02400 status late]]

# ============================================================================
# Netlist hash
# ============================================================================

test calib-1 {the drawn netlist and its copy hash as their lines without comments, blanks and runs of spaces} -body {
    list [expr {[calib::netlist_hash $calib_netlist] eq $calib_hash}] \
        [expr {[calib::netlist_hash $calib_copy] eq $calib_hash}]
} -result {1 1}

test calib-2 {a changed device value changes the hash} -body {
    set changed [string map {6.4p 6.5p} $calib_netlist]
    list [expr {[calib::netlist_hash $changed] eq $calib_other}] [expr {$calib_other ne $calib_hash}]
} -result {1 1}

# ============================================================================
# Table
# ============================================================================

test calib-3 {the text holds the command, commit, hash, header and one line a row} -body {
    lrange [split [calib::text $calib_rows $calib_hash "alosize calibrate" dfdd324] "\n"] 3 end
} -result [list \
    "# written by alosize calibrate at commit dfdd324" \
    "# netlist sha256 $calib_hash" \
    corner,seed,wien_code,gain_code,vctrl_v,freq_khz,thd_pct,t90_ms,gain_least,status \
    tt,,23,5,0.3000,25.2000,0.4800,5.0000,1.01000,ok \
    tt,3,22,6,0.4000,24.8125,0.6800,7.4000,1.02400,late \
    ""]

test calib-4 {a written table reads back with its commit, hash and rows by key} -body {
    set table [calib_table round_trip.csv $calib_rows $calib_hash]
    list [dict get $table commit] [expr {[dict get $table hash] eq $calib_hash}] \
        [dict keys [dict get $table rows]] [dict get $table rows tt] [dict get $table rows tt/3]
} -result {dfdd324 1 {tt tt/3} {corner tt seed {} wien_code 23 gain_code 5 vctrl_v 0.3000 freq_khz 25.2000 thd_pct 0.4800 t90_ms 5.0000 gain_least 1.01000 status ok} {corner tt seed 3 wien_code 22 gain_code 6 vctrl_v 0.4000 freq_khz 24.8125 thd_pct 0.6800 t90_ms 7.4000 gain_least 1.02400 status late}}

test calib-5 {a missing table fails, naming make calibrate} -body {
    calib::read [calib_case no_such.csv]
} -returnCodes error -result {calib: calibration table tests/cases/calib/no_such.csv is missing or unreadable; run make calibrate}

test calib-6 {a table without its netlist sha256 line fails} -body {
    calib::read [calib_case no_hash.csv]
} -returnCodes error -result {calib: calibration table tests/cases/calib/no_hash.csv names no netlist sha256; run make calibrate}

test calib-7 {a hash of 63 digits fails} -body {
    calib::read [calib_case short_hash.csv]
} -returnCodes error -result {calib: calibration table tests/cases/calib/short_hash.csv line 2: '122f73a05f403cd8300b4b7f7cefc2781cde4328fe7be7fcde2960e387ea1d0' is not a SHA-256; rerun make calibrate}

test calib-8 {a garbled header fails} -body {
    calib::read [calib_case garbled_header.csv]
} -returnCodes error -result {calib: calibration table tests/cases/calib/garbled_header.csv line 3: 'corner,seed,wien_code,gain_code,vctrl,freq_khz,thd_pct,t90_ms,gain_least,status' is not the header corner,seed,wien_code,gain_code,vctrl_v,freq_khz,thd_pct,t90_ms,gain_least,status; rerun make calibrate}

test calib-9 {a row with a field too few fails} -body {
    calib::read [calib_case short_row.csv]
} -returnCodes error -result {calib: calibration table tests/cases/calib/short_row.csv line 5 has 9 fields, not 10; rerun make calibrate}

test calib-10 {a garbled vctrl_v fails} -body {
    calib::read [calib_case garbled_number.csv]
} -returnCodes error -result {calib: calibration table tests/cases/calib/garbled_number.csv line 4: vctrl_v '0.8l0' is not a number; rerun make calibrate}

test calib-11 {a fractional Wien code fails} -body {
    calib::read [calib_case fractional_code.csv]
} -returnCodes error -result {calib: calibration table tests/cases/calib/fractional_code.csv line 4: wien_code '23.5' is not a whole number 0 or more; rerun make calibrate}

test calib-12 {a seed of 0 fails} -body {
    calib::read [calib_case seed_zero.csv]
} -returnCodes error -result {calib: calibration table tests/cases/calib/seed_zero.csv line 5: seed 0 is not a sample; rerun make calibrate}

test calib-13 {an unknown status fails} -body {
    calib::read [calib_case unknown_status.csv]
} -returnCodes error -result {calib: calibration table tests/cases/calib/unknown_status.csv line 4: status 'done' is not one of ok, late, freq, open; rerun make calibrate}

test calib-14 {a repeated row fails, though its seed is written another way} -body {
    calib::read [calib_case repeated_row.csv]
} -returnCodes error -result {calib: calibration table tests/cases/calib/repeated_row.csv line 8 repeats tt sample 3; rerun make calibrate}

test calib-15 {a table with its header and no rows fails} -body {
    calib::read [calib_case header_only.csv]
} -returnCodes error -result {calib: calibration table tests/cases/calib/header_only.csv holds no rows; rerun make calibrate}

test calib-16 {a frequency of 0 kHz fails} -body {
    calib::read [calib_case zero_freq.csv]
} -returnCodes error -result {calib: calibration table tests/cases/calib/zero_freq.csv line 4: freq_khz 0.0000 is not positive; rerun make calibrate}

# ============================================================================
# Row of a bench
# ============================================================================

test calib-17 {a plain corner finds its row from the copy of the netlist} -body {
    calib::row [calib_table row_17.csv $calib_rows $calib_hash] $calib_copy tt ""
} -result {corner tt seed {} wien_code 23 gain_code 5 vctrl_v 0.3000 freq_khz 25.2000 thd_pct 0.4800 t90_ms 5.0000 gain_least 1.01000 status ok}

test calib-18 {a sample finds its own row, not that of its corner} -body {
    calib::point [calib::row [calib_table row_18.csv $calib_rows $calib_hash] $calib_netlist tt 3]
} -result {wien 22 gain 6 vctrl 0.4000}

test calib-19 {a sample without a row fails, naming make calibrate} -body {
    calib::row [calib_table row_19.csv $calib_rows $calib_hash] $calib_netlist tt 7
} -returnCodes error -result {calib: the calibration table holds no row for tt sample 7; rerun make calibrate}

test calib-20 {a table made on another netlist fails, naming make calibrate} -body {
    calib::row [calib_table row_20.csv $calib_rows $calib_hash] [string map {6.4p 6.5p} $calib_netlist] tt ""
} -returnCodes error -result "calib: the calibration table was made on a netlist of sha256 $calib_hash, not on this one, [string range $calib_other 0 11]...; rerun make calibrate"

# ============================================================================
# Floor
# ============================================================================

test calib-21 {a least calibrated loop gain of 1.0100 gives the floor of 1.01} -body {
    calib::floor [calib_table floor_21.csv [list [dict replace [calib_row tt ""] gain_least 1.0100] \
        [dict replace [calib_row tt 1] gain_least 1.0240]] $calib_hash]
} -result 1.01

test calib-22 {a least calibrated loop gain of 1.00999 fails} -body {
    calib::floor [calib_table floor_22.csv [list [dict replace [calib_row tt ""] gain_least 1.0240] \
        [dict replace [calib_row tt 1] gain_least 1.00999]] $calib_hash]
} -returnCodes error -result {calib: the least calibrated loop gain in the table, 1.00999, lies under the floor of 1.01; rerun make calibrate}

# ============================================================================
# VCTRL candidates
# ============================================================================

# Rows {vctrl gain_here gain_low gain_high}, out of order of gain_here
set calib_supply {{0.4 1.06 1.05 1.07} {0.2 1.02 1.01 1.03} {0.1 1.015 1.0099 1.02} {0.3 1.04 1.03 1.05}}

test calib-23 {a gain of exactly 1.01 at a supply end is kept, 1.0099 is left out} -body {
    lmap row [calib::candidates $calib_supply 1.01] {lindex $row 0}
} -result {0.2 0.3 0.4}

test calib-24 {the candidates come in rising gain at the corner's supply in either order of the rows} -body {
    list [calib::candidates $calib_supply 1.01] [calib::candidates [lreverse $calib_supply] 1.01]
} -result {{{0.2 1.02 1.01 1.03} {0.3 1.04 1.03 1.05} {0.4 1.06 1.05 1.07}} {{0.2 1.02 1.01 1.03} {0.3 1.04 1.03 1.05} {0.4 1.06 1.05 1.07}}}

test calib-25 {a garbled gain fails} -body {
    calib::candidates [linsert $calib_supply 1 {0.25 1.03 1.O3 1.02}] 1.01
} -returnCodes error -result {calib: VCTRL row value '1.O3' is not a number}

test calib-26 {a row with a single gain fails} -body {
    calib::candidates [linsert $calib_supply 1 {0.25 1.03}] 1.01
} -returnCodes error -result {calib: VCTRL row '0.25 1.03' has no gains at the supply ends}

# ============================================================================
# VCTRL choice
# ============================================================================

test calib-27 {the least THD among the points that start in time wins in either order} -body {
    set points {{vctrl 0.3 thd 0.8 t90 6e-3} {vctrl 0.4 thd 0.5 t90 7e-3} {vctrl 0.5 thd 0.3 t90 9e-3}}
    list [calib::choose_vctrl $points 8e-3] [calib::choose_vctrl [lreverse $points] 8e-3]
} -result {{vctrl 0.4 thd 0.5 t90 7e-3 late 0} {vctrl 0.4 thd 0.5 t90 7e-3 late 0}}

test calib-28 {a t90 of exactly 8 ms starts in time, 8.0001 ms does not} -body {
    list [dict get [calib::choose_vctrl {{vctrl 0.3 thd 0.8 t90 6e-3} {vctrl 0.5 thd 0.3 t90 8e-3}} 8e-3] vctrl] \
        [dict get [calib::choose_vctrl {{vctrl 0.3 thd 0.8 t90 6e-3} {vctrl 0.5 thd 0.3 t90 8.0001e-3}} 8e-3] vctrl]
} -result {0.5 0.3}

test calib-29 {a THD tie goes to the point measured first} -body {
    set points {{vctrl 0.3 thd 0.5 t90 6e-3} {vctrl 0.4 thd 0.5 t90 7e-3}}
    list [dict get [calib::choose_vctrl $points 8e-3] vctrl] [dict get [calib::choose_vctrl [lreverse $points] 8e-3] vctrl]
} -result {0.3 0.4}

test calib-30 {where every point starts late, the shortest t90 is taken and marked late, in either order} -body {
    set points {{vctrl 0.3 thd 0.5 t90 9e-3} {vctrl 0.4 thd 0.4 t90 8.5e-3} {vctrl 0.5 thd 0.3 t90 10e-3}}
    list [calib::choose_vctrl $points 8e-3] [calib::choose_vctrl [lreverse $points] 8e-3]
} -result {{vctrl 0.4 thd 0.4 t90 8.5e-3 late 1} {vctrl 0.4 thd 0.4 t90 8.5e-3 late 1}}

test calib-31 {no measured point fails} -body {
    calib::choose_vctrl {} 8e-3
} -returnCodes error -result {calib: no VCTRL point was measured}

test calib-32 {a point without t90 fails} -body {
    calib::choose_vctrl {{vctrl 0.4 thd 0.4 t90 7e-3} {vctrl 0.3 thd 0.5}} 8e-3
} -returnCodes error -result {calib: measured VCTRL point 'vctrl 0.3 thd 0.5' has no t90}

# ============================================================================
# Wien search
# ============================================================================

# 29 fixed units and a coarse step of 8 units. Code 15 (fine 15) and code
# 23 (coarse 1, fine 7) both switch 15 units, and the order holds 23.
set calib_structure [wien::structure 0.035 3.4 4 3]
set calib_order     [wien::ordered $calib_structure]

# Frequency of a Wien code with 2 units of parasitic capacitance on top of
# the fixed and switched ones, each code asked for recorded.
proc calib_measure {constant code} {
    lappend ::calib_codes $code
    return [expr {double($constant) / (31 + [wien::units $::calib_structure $code])}]
}

# Code, frequency, error and runs of a search for 25 kHz, and the codes
# measured.
proc calib_search {constant start {count 6}} {
    set ::calib_codes {}
    set found [calib::wien_search $::calib_order $start 25000 $count [list calib_measure $constant] \
        [list calib::unit_step $::calib_structure]]
    return [list [dict get $found code] [format %.2f [dict get $found freq]] [format %+.4f [dict get $found error]] \
        [dict get $found runs] $::calib_codes]
}

# 1159200 / 46 = 25200 Hz at 15 units, +0.80%, under half the step of
# 1 / 44 = 2.27%.
test calib-33 {a start within half the step is kept after one run} -body {
    calib_search 1159200 23
} -result {23 25200.00 +0.0080 1 23}

# 13 to 17 units: 26345.45 (+5.38%), 25760.00 (+3.04%), 25200.00 (+0.80%),
# 24663.83 (-1.34%) and 24150.00 Hz (-3.40%).
test calib-34 {a start two units off walks to the least error from either side and stops short of a worse code} -body {
    list [calib_search 1159200 21] [calib_search 1159200 33]
} -result {{23 25200.00 +0.0080 3 {21 22 23}} {23 25200.00 +0.0080 3 {33 32 23}}}

# 1169125 / 46 = 25415.76 Hz (+1.66%) at 15 units and 24875.00 Hz (-0.50%)
# at 16; 1159200 / 47 = 24663.83 Hz (-1.34%) at 16 units.
test calib-35 {the search steps between codes of adjacent units, never by code number} -body {
    list [wien::units $calib_structure 15] [wien::units $calib_structure 16] \
        [lsearch -exact $calib_order 15] [lindex $calib_order [expr {[lsearch -exact $calib_order 23] + 1}]] \
        [calib_search 1169125 23] [calib_search 1159200 32]
} -result {15 8 -1 32 {32 24875.00 -0.0050 2 {23 32}} {23 25200.00 +0.0080 2 {32 23}}}

# 782750 / 31 = 25250 Hz (+1.0%) at code 0, where the step is 1 / 29 =
# 3.4%; code 1 would give 782750 / 32 = 24460.94 Hz (-2.2%).
test calib-36 {an error of +1.0% against a step of 3.4% keeps the start} -body {
    calib_search 782750 0
} -result {0 25250.00 +0.0100 1 0}

# 1136250 / 45 = 25250 Hz (+1.0%) at 14 units and 1136250 / 46 =
# 24701.09 Hz (-1.2%) at 15.
test calib-37 {of two codes at +1.0% and -1.2%, the +1.0% code is found from either} -body {
    list [calib_search 1136250 22] [calib_search 1136250 23]
} -result {{22 25250.00 +0.0100 1 22} {22 25250.00 +0.0100 2 {23 22}}}

# 1150000 / 42 = 27380.95 Hz (+9.52%) at 11 units, 1150000 / 43 =
# 26744.19 Hz (+6.98%) at 12.
test calib-38 {a count of two runs from four units off ends outside 2% with its best code} -body {
    calib_search 1150000 19 2
} -result {20 26744.19 +0.0698 2 {19 20}}

test calib-39 {a start outside the order fails} -body {
    calib_search 1159200 15
} -returnCodes error -result {calib: Wien code 15 is not in the order of codes}

test calib-40 {a count of no runs fails} -body {
    calib_search 1159200 23 0
} -returnCodes error -result {calib: the Wien search needs a count of one run or more}

# 2700000 / 102 = 26470.59 Hz (+5.88%) at 71 units, 700000 / 31 =
# 22580.65 Hz (-9.68%) at none.
test calib-41 {the search stops at either end of the order} -body {
    list [calib_search 2700000 127] [calib_search 700000 0]
} -result {{127 26470.59 +0.0588 1 127} {0 22580.65 -0.0968 1 0}}

# ============================================================================
# One sample
# ============================================================================

# Model of one sample's simulations. The loop gain at the corner's supply
# is 0.914 + 0.014 TRIM_GAIN + 0.1 VCTRL + offset, less the drop of the Wien
# code; it is 0.004 lower at the low supply end and 0.002 higher at the
# high end. THD is 0.2 + 20 (L - 1) %, t90 is start / (L - 1), and the trim
# bench gives constant / (31 + units) Hz, 25.2 kHz at Wien code 23.
proc calib_model {args} {
    global calib_state
    array unset calib_state
    array set calib_state {
        ac       {21 26100}
        constant 1159200
        gains    {}
        sequence {}
        offset   0
        drop     {}
        grid     {0.0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2}
        start    70e-6
        startup  ""
        failures {}
        calls    {}
    }
    array set calib_state $args
    set model [dict create]
    foreach kind {wien gain supply osc trim check} {
        dict set model $kind calib_model_$kind
    }
    return $model
}

# Loop gain {here low high} of a triple
proc calib_model_loop {wien gain vctrl} {
    global calib_state
    set drop [expr {[dict exists $calib_state(drop) $wien] ? [dict get $calib_state(drop) $wien] : 0}]
    set here [expr {0.914 + 0.014 * $gain + 0.1 * $vctrl + $calib_state(offset) - $drop}]
    return [lmap value [list $here [expr {$here - 0.004}] [expr {$here + 0.002}]] {format %.4f $value}]
}

proc calib_model_trim_freq {wien} {
    return [expr {double($::calib_state(constant)) / (31 + [wien::units $::calib_structure $wien])}]
}

proc calib_model_wien {} {
    lappend ::calib_state(calls) wien
    return $::calib_state(ac)
}

# TRIM_GAIN by call from the sequence, else by Wien code, else 5
proc calib_model_gain {wien} {
    global calib_state
    lappend calib_state(calls) [list gain $wien]
    set count [llength [lsearch -all -index 0 $calib_state(calls) gain]]
    if {[llength $calib_state(sequence)]} {
        set code [lindex $calib_state(sequence) [expr {min($count, [llength $calib_state(sequence)]) - 1}]]
    } elseif {[dict exists $calib_state(gains) $wien]} {
        set code [dict get $calib_state(gains) $wien]
    } else {
        set code 5
    }
    return [dict create code $code least 0.9600 greatest 1.1400 margin 0.0100]
}

proc calib_model_supply {wien gain} {
    lappend ::calib_state(calls) [list supply $wien $gain]
    return [lmap vctrl $::calib_state(grid) {list $vctrl {*}[calib_model_loop $wien $gain $vctrl]}]
}

proc calib_model_osc {wien gain vctrl} {
    global calib_state
    lappend calib_state(calls) [list osc $wien $gain $vctrl]
    set excess [expr {[lindex [calib_model_loop $wien $gain $vctrl] 0] - 1}]
    set freq [expr {$calib_state(startup) eq "" ? [calib_model_trim_freq $wien] : $calib_state(startup)}]
    set failures [expr {[dict exists $calib_state(failures) $vctrl] ? [dict get $calib_state(failures) $vctrl] : {}}]
    return [dict create thd [expr {0.2 + 20 * $excess}] t90 [expr {$calib_state(start) / $excess}] \
        freq $freq failures $failures]
}

proc calib_model_trim {wien gain vctrl} {
    lappend ::calib_state(calls) [list trim $wien $gain $vctrl]
    return [calib_model_trim_freq $wien]
}

proc calib_model_check {wien gain vctrl} {
    lappend ::calib_state(calls) [list check $wien $gain $vctrl]
    return [calib_model_loop $wien $gain $vctrl]
}

# Row and counts of runs of a sample for 25 kHz on the model.
proc calib_sample {args} {
    lassign [calib::sample [calib_model {*}$args] $::calib_order $::calib_structure 25000 $loop::floor] row log counts
    set ::calib_log $log
    return [list $row $counts]
}

# The AC estimate gives code 21, 13 units, where the start-up run gives
# 1159200 / 44 = 26345.45 Hz, +5.38%, or 2.26 steps of 1 / 42, so the
# search starts 2 codes on at code 23.
test calib-42 {each model command is given its Wien code, TRIM_GAIN code and VCTRL in that order} -body {
    calib_sample
    set calib_state(calls)
} -result {wien {gain 21} {supply 21 5} {osc 21 5 0.3} {osc 21 5 0.4} {osc 21 5 0.5} {trim 23 5 0.3} {gain 23} {check 23 5 0.3} {osc 23 5 0.3}}

# VCTRL 0.3 gives L = 1.014, 1.010 at the low end: THD 0.48%, t90 5 ms.
test calib-43 {a plain sample holds still in two rounds and writes status ok} -body {
    calib_sample
} -result {{wien_code 23 gain_code 5 vctrl_v 0.3000 freq_khz 25.2000 thd_pct 0.4800 t90_ms 5.0000 gain_least 1.01000 status ok} {wien 1 gain 2 supply 1 osc 4 trim 1 check 1}}

# At Wien code 23 TRIM_GAIN falls to 4, where VCTRL 0.3 would leave 0.996
# at the low end; VCTRL 0.5 gives L = 1.020, 1.016 at the low end: THD
# 0.60%, t90 3.5 ms.
test calib-44 {a TRIM_GAIN step down at the final Wien code picks VCTRL again} -body {
    set result [calib_sample gains {21 5 23 4}]
    list [lindex [calib_model_loop 23 4 0.3] 1] {*}$result [lindex [lsearch -inline -index 0 -all $calib_state(calls) check] end]
} -result {0.9960 {wien_code 23 gain_code 4 vctrl_v 0.5000 freq_khz 25.2000 thd_pct 0.6000 t90_ms 3.5000 gain_least 1.01600 status ok} {wien 1 gain 3 supply 2 osc 7 trim 2 check 1} {check 23 4 0.5}}

# The loop gain drops by 0.006 at Wien code 23, so VCTRL 0.3 leaves 1.004
# at the low end there; VCTRL 0.4 gives L = 1.018, 1.014 at the low end:
# THD 0.56%, t90 3.889 ms.
test calib-45 {a check under the floor at the final Wien code picks VCTRL again} -body {
    calib_sample drop {23 0.006}
} -result {{wien_code 23 gain_code 5 vctrl_v 0.4000 freq_khz 25.2000 thd_pct 0.5600 t90_ms 3.8889 gain_least 1.01400 status ok} {wien 1 gain 3 supply 2 osc 7 trim 2 check 2}}

# The candidates 0.3, 0.4 and 0.5 give L = 1.014, 1.024 and 1.034, so
# t90 = 280 us / (L - 1) = 20, 11.67 and 8.235 ms.
test calib-46 {where every candidate starts after 8 ms, the row takes the shortest start-up with status late} -body {
    calib_sample grid {0.0 0.1 0.2 0.3 0.4 0.5} start 280e-6
} -result {{wien_code 23 gain_code 5 vctrl_v 0.5000 freq_khz 25.2000 thd_pct 0.8800 t90_ms 8.2353 gain_least 1.03000 status late} {wien 1 gain 2 supply 1 osc 4 trim 1 check 1}}

# t90 = 340 us / (L - 1) is 24.3, 14.2 and 10.0 ms for the first three
# candidates and 7.73 ms for the fourth, VCTRL 0.6 at L = 1.044.
test calib-47 {a candidate that starts in time is found beyond three that start late} -body {
    set row [lindex [calib_sample start 340e-6] 0]
    list [dict get $row vctrl_v] [dict get $row t90_ms] [dict get $row status]
} -result {0.6000 7.7273 ok}

# The start-up run gives 25 kHz at code 21, where the trim bench gives
# 1320000 / 44 = 30 kHz; six runs reach 18 units at 1320000 / 49 =
# 26938.78 Hz, +7.76%.
test calib-48 {a Wien search that ends outside 2% writes status freq with its best frequency} -body {
    calib_sample startup 25000 constant 1320000
} -result {{wien_code 34 gain_code 5 vctrl_v 0.3000 freq_khz 26.9388 thd_pct 0.4800 t90_ms 5.0000 gain_least 1.01000 status freq} {wien 1 gain 2 supply 1 osc 4 trim 6 check 1}}

# With the loop gain 0.092 lower, VCTRL 1.2 has the greatest least gain,
# L = 1.012 and 1.008 at the low end: THD 0.44%, t90 5.833 ms. Each round
# checks it, finds it under the floor and runs it again.
test calib-49 {where no VCTRL keeps the floor, the one of greatest least gain stands in with status open} -body {
    list {*}[calib_sample offset -0.092] [lsearch -inline -glob $calib_log "round 1: at Wien code 21*"]
} -result {{wien_code 23 gain_code 5 vctrl_v 1.2000 freq_khz 25.2000 thd_pct 0.4400 t90_ms 5.8333 gain_least 1.00800 status open} {wien 1 gain 3 supply 3 osc 3 trim 3 check 3} {round 1: at Wien code 21 and TRIM_GAIN 5 no VCTRL keeps a loop gain of 1.01 or more at every supply, so the one of greatest least gain, 1.2000 V, stands in}}

# VCTRL 0.4 gives L = 1.024, 1.020 at the low end: THD 0.68%, t90 2.917 ms.
test calib-50 {a candidate whose osc run fails is left out} -body {
    list {*}[calib_sample failures {0.3 {{the amplitude does not settle}}}] \
        [lsearch -inline -glob $calib_log "round 1: VCTRL 0.3000 V*"]
} -result {{wien_code 23 gain_code 5 vctrl_v 0.4000 freq_khz 25.2000 thd_pct 0.6800 t90_ms 2.9167 gain_least 1.02000 status ok} {wien 1 gain 2 supply 1 osc 4 trim 1 check 1} {round 1: VCTRL 0.3000 V, loop gain 1.0140/1.0100/1.0160, left out: the amplitude does not settle}}

test calib-51 {a sample whose every candidate fails its osc run fails} -body {
    calib_sample grid {0.0 0.1 0.2 0.3 0.4 0.5} \
        failures {0.3 {{the amplitude does not settle}} 0.4 {{the amplitude does not settle}} 0.5 {{the oscillation stops}}}
} -returnCodes error -result {calib: at Wien code 21 and TRIM_GAIN 5 no VCTRL candidate settles}

test calib-52 {a TRIM_GAIN code that changes every round writes status open after three rounds} -body {
    calib_sample sequence {5 4 5}
} -result {{wien_code 23 gain_code 5 vctrl_v 0.3000 freq_khz 25.2000 thd_pct 0.4800 t90_ms 5.0000 gain_least 1.01000 status open} {wien 1 gain 3 supply 3 osc 9 trim 3 check 1}}

# ============================================================================
# Points of the table
# ============================================================================

set calib_corners {tt ss_cold ff_hot ff_hot_low ss_cold_fast_rc ff_hot_slow_rc}

test calib-53 {the committed limits give 62 points, the corners first, then the samples by row} -body {
    set points [calib::points [limits::read signoff/wien_osc.limits.toml]]
    set expected [lmap name $calib_corners {list $name ""}]
    foreach {name count} {tt 40 ss_cold 8 ff_hot 8} {
        for {set seed 1} {$seed <= $count} {incr seed} {
            lappend expected [list $name $seed]
        }
    }
    list [llength $points] [lrange $points 0 6] [lindex $points 45] [lindex $points 46] [lindex $points 53] \
        [lindex $points 54] [lindex $points end] [expr {$points eq $expected}]
} -result {62 {{tt {}} {ss_cold {}} {ff_hot {}} {ff_hot_low {}} {ss_cold_fast_rc {}} {ff_hot_slow_rc {}} {tt 1}} {tt 40} {ss_cold 1} {ss_cold 8} {ff_hot 1} {ff_hot 8} 1}

test calib-54 {the committed limits give three groups of sim runs} -body {
    calib::groups [limits::read signoff/wien_osc.limits.toml]
} -result [list [list $calib_corners 0] {tt 40} {{ss_cold ff_hot} 8}]

# ============================================================================
# Collection
# ============================================================================

set calib_points {{tt {}} {ss_cold {}} {tt 1} {tt 2}}

# Writes a row file the way the calibrate bench does.
proc calib_row_file {folder name hash row} {
    netlist::write [file join $folder $name] \
        "[csv::join [list $hash {*}[lmap column $calib::columns {dict get $row $column}]]]\n"
}

# Row files of the points in a fresh folder, all of one hash.
proc calib_rows_folder {name} {
    set folder [file join build test_runs calib $name]
    file delete -force $folder
    foreach point $::calib_points file {tt.csv ss_cold.csv tt_1.csv tt_2.csv} {
        calib_row_file $folder $file $::calib_hash [calib_row {*}$point]
    }
    return $folder
}

test calib-55 {a full set of row files reads back in the order of the points with their hash} -body {
    lassign [calib::collect [calib_rows_folder collect_55] [lreverse $calib_points]] rows hash
    list [lmap row $rows {list [dict get $row corner] [dict get $row seed]}] [expr {$hash eq $calib_hash}] \
        [lindex $rows 0]
} -result {{{tt 2} {tt 1} {ss_cold {}} {tt {}}} 1 {corner tt seed 2 wien_code 23 gain_code 5 vctrl_v 0.3000 freq_khz 25.2000 thd_pct 0.4800 t90_ms 5.0000 gain_least 1.01000 status ok}}

test calib-56 {a missing row file fails} -body {
    set folder [calib_rows_folder collect_56]
    file delete [file join $folder tt_2.csv]
    calib::collect $folder $calib_points
} -returnCodes error -result {calib: no row was written for tt sample 2 (build/test_runs/calib/collect_56/tt_2.csv)}

test calib-57 {a row file that holds another corner fails} -body {
    set folder [calib_rows_folder collect_57]
    calib_row_file $folder tt.csv $calib_hash [calib_row ss_cold ""]
    calib::collect $folder $calib_points
} -returnCodes error -result {calib: build/test_runs/calib/collect_57/tt.csv holds ss_cold, not tt}

test calib-58 {row files of two hashes fail} -body {
    set folder [calib_rows_folder collect_58]
    calib_row_file $folder tt_1.csv $calib_other [calib_row tt 1]
    calib::collect $folder $calib_points
} -returnCodes error -result "calib: build/test_runs/calib/collect_58/tt_1.csv was made on a netlist of sha256 $calib_other, not $calib_hash like the rows before it"

test calib-59 {a row file cut short fails} -body {
    set folder [calib_rows_folder collect_59]
    netlist::write [file join $folder ss_cold.csv] "$calib_hash,ss_cold,,23,5,0.3000,25.2\n"
    calib::collect $folder $calib_points
} -returnCodes error -result {calib: build/test_runs/calib/collect_59/ss_cold.csv has 6 fields, not 10}

# The start-up run at the final codes fails at VCTRL 0.3 V only on its
# second call, after the pick, so the calibrator must leave 0.3 V out and
# take the next candidate, 0.4 V.
proc calib_model_final {wien gain vctrl} {
    global calib_state
    set result [calib_model_osc $wien $gain $vctrl]
    if {$vctrl == 0.3 && [llength [lsearch -all -index 0 $calib_state(calls) osc]] > 3} {
        dict set result failures {{the amplitude does not settle at the final codes}}
    }
    return $result
}

test calib-60 {a VCTRL that does not settle at the final codes is left out and the next one is taken} -body {
    set model [dict replace [calib_model] osc calib_model_final]
    lassign [calib::sample $model $::calib_order $::calib_structure 25000 $loop::floor] row log counts
    list [dict get $row vctrl_v] [dict get $row status] [expr {0.3 in [lmap call $calib_state(calls) {
        expr {[lindex $call 0] eq "supply" ? [continue] : [lindex $call end]}}]}] \
        [llength [lsearch -all -glob $log "*at the final codes VCTRL 0.3000 V is left out*"]]
} -result {0.4000 ok 1 1}
