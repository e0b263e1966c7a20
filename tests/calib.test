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
        freq_khz 25.2000 thd_pct 0.4800 t90_ms 5.0000 settle_ms 8.0000 gain_least 1.01000 status $status]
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
        thd_pct 0.6800 t90_ms 7.4000 settle_ms 9.6000 gain_least 1.02400 status late]]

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
    corner,seed,wien_code,gain_code,vctrl_v,freq_khz,thd_pct,t90_ms,settle_ms,gain_least,status \
    tt,,23,5,0.3000,25.2000,0.4800,5.0000,8.0000,1.01000,ok \
    tt,3,22,6,0.4000,24.8125,0.6800,7.4000,9.6000,1.02400,late \
    ""]

test calib-4 {a written table reads back with its commit, hash and rows by key} -body {
    set table [calib_table round_trip.csv $calib_rows $calib_hash]
    list [dict get $table commit] [expr {[dict get $table hash] eq $calib_hash}] \
        [dict keys [dict get $table rows]] [dict get $table rows tt] [dict get $table rows tt/3]
} -result {dfdd324 1 {tt tt/3} {corner tt seed {} wien_code 23 gain_code 5 vctrl_v 0.3000 freq_khz 25.2000 thd_pct 0.4800 t90_ms 5.0000 settle_ms 8.0000 gain_least 1.01000 status ok} {corner tt seed 3 wien_code 22 gain_code 6 vctrl_v 0.4000 freq_khz 24.8125 thd_pct 0.6800 t90_ms 7.4000 settle_ms 9.6000 gain_least 1.02400 status late}}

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
} -returnCodes error -result {calib: calibration table tests/cases/calib/garbled_header.csv line 3: 'corner,seed,wien_code,gain_code,vctrl,freq_khz,thd_pct,t90_ms,settle_ms,gain_least,status' is not the header corner,seed,wien_code,gain_code,vctrl_v,freq_khz,thd_pct,t90_ms,settle_ms,gain_least,status; rerun make calibrate}

test calib-9 {a row with a field too few fails} -body {
    calib::read [calib_case short_row.csv]
} -returnCodes error -result {calib: calibration table tests/cases/calib/short_row.csv line 5 has 10 fields, not 11; rerun make calibrate}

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

test calib-61 {a settling time of 0.0001 ms reads, 0 ms fails} -body {
    calib::read [calib_case zero_settle.csv]
} -returnCodes error -result {calib: calibration table tests/cases/calib/zero_settle.csv line 5: settle_ms 0.0000 is not positive; rerun make calibrate}

test calib-62 {a table in the columns from before settle_ms fails at its header} -body {
    calib::read [calib_case no_settle.csv]
} -returnCodes error -result {calib: calibration table tests/cases/calib/no_settle.csv line 3: 'corner,seed,wien_code,gain_code,vctrl_v,freq_khz,thd_pct,t90_ms,gain_least,status' is not the header corner,seed,wien_code,gain_code,vctrl_v,freq_khz,thd_pct,t90_ms,settle_ms,gain_least,status; rerun make calibrate}

# ============================================================================
# Row of a bench
# ============================================================================

test calib-17 {a plain corner finds its row from the copy of the netlist} -body {
    calib::row [calib_table row_17.csv $calib_rows $calib_hash] $calib_copy tt ""
} -result {corner tt seed {} wien_code 23 gain_code 5 vctrl_v 0.3000 freq_khz 25.2000 thd_pct 0.4800 t90_ms 5.0000 settle_ms 8.0000 gain_least 1.01000 status ok}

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
# Wien prediction
# ============================================================================

# 29 fixed units and a coarse step of 8 units. Code 15 (fine 15) and code
# 23 (coarse 1, fine 7) both switch 15 units, and the order holds 23.
set calib_structure [wien::structure 0.035 3.4 4 3]
set calib_order     [wien::ordered $calib_structure]

# Frequency of a Wien code with 2 units of parasitic capacitance on top of
# the fixed and switched ones, and a curvature in the units, each code
# asked for recorded.
proc calib_measure {constant curvature code} {
    lappend ::calib_codes $code
    set units [wien::units $::calib_structure $code]
    return [expr {double($constant) / (31 + $units + $curvature * $units ** 2)}]
}

# Frequency of a Wien code from a dict of units to frequency, each code
# asked for recorded; a code whose units are not listed fails.
proc calib_listed {frequencies code} {
    lappend ::calib_codes $code
    return [dict get $frequencies [wien::units $::calib_structure $code]]
}

# Code, frequency, error, runs, codes measured and outside of a prediction
# for 25 kHz.
proc calib_found {measure start count} {
    set ::calib_codes {}
    set found [calib::predict $::calib_order $::calib_structure $start 25000 $count $measure]
    return [list [dict get $found code] [format %.2f [dict get $found freq]] [format %+.4f [dict get $found error]] \
        [dict get $found runs] $::calib_codes [dict get $found outside]]
}

proc calib_predict {constant start {count 4} {curvature 0}} {
    return [calib_found [list calib_measure $constant $curvature] $start $count]
}

# 1159200 / (31 + units) puts 25 kHz at 15.37 units. From code 0 the
# estimate is 29 x 37.39 kHz / 25 kHz - 29 = 14.38 units, code 22 at
# 25760 Hz; from code 127, 71 units, it is 100 x 11.36 kHz / 25 kHz - 29 =
# 16.46 units, code 32 at 24663.83 Hz. The line through the two runs gives 15.37
# units, code 23 at 25200 Hz (+0.80%), under half the step of 2.24% to
# either neighbour.
test calib-27 {a target between two codes is predicted from a start below and from a start above} -body {
    list [calib_predict 1159200 0] [calib_predict 1159200 127]
} -result {{23 25200.00 +0.0080 3 {0 22 23} 0} {23 25200.00 +0.0080 3 {127 32 23} 0}}

# Half the step at 15 units is 1 / 88 = 1.1364%. 1163064 / 46 = 25284.00 Hz
# (+1.1360%) is kept; 1163076 / 46 = 25284.26 Hz (+1.1370%) is not, and
# code 32 at 16 units gives 24746.30 Hz (-1.01%).
test calib-28 {a start within half the step is kept after one run, one just past it is not} -body {
    list [calib_predict 1163064 23] [calib_predict 1163076 23]
} -result {{23 25284.00 +0.0114 1 23 0} {32 24746.30 -0.0101 2 {23 32} 0}}

# 25 kHz lies at K / 25000 - 31 units: 71.4 for 2560000 and 71.6 for
# 2565000, against the last code's 71 units.
test calib-29 {a prediction 0.4 unit above the last code is in range, 0.6 unit above is outside} -body {
    list [calib_predict 2560000 23] [calib_predict 2565000 23]
} -result {{127 25098.04 +0.0039 3 {23 125 127} 0} {127 25147.06 +0.0059 3 {23 125 127} 1}}

# 25 kHz lies at -0.4 units for 765000 and at -0.6 units for 760000.
test calib-30 {a prediction 0.4 unit below the first code is in range, 0.6 unit below is outside} -body {
    list [calib_predict 765000 127] [calib_predict 760000 127]
} -result {{0 24677.42 -0.0129 3 {127 1 0} 0} {0 24516.13 -0.0194 3 {127 1 0} 1}}

# 2700000 puts 25 kHz at 77 units and 700000 at -3 units. From an end code
# the estimate lies beyond it, and from code 23 it is clamped to code 127.
test calib-31 {an estimate beyond the range reports the end code of least error as outside} -body {
    list [calib_predict 2700000 127] [calib_predict 700000 0] [calib_predict 2700000 23]
} -result {{127 26470.59 +0.0588 1 127 1} {0 22580.65 -0.0968 1 0 1} {127 26470.59 +0.0588 2 {23 127} 1}}

# 25390.625 Hz and 24609.375 Hz are +1.5625% and -1.5625%, exactly half the
# step between codes 22 and 23; each start predicts the other code.
test calib-32 {of two codes of equal error, the one run first wins in either order} -body {
    set frequencies {14 25390.625 15 24609.375}
    list [calib_found [list calib_listed $frequencies] 22 4] [calib_found [list calib_listed $frequencies] 23 4]
} -result {{22 25390.62 +0.0156 2 {22 23} 0} {23 24609.38 -0.0156 2 {23 22} 0}}

test calib-33 {of two codes of unequal error, the smaller wins in either order} -body {
    set low  {14 25390.625 15 24687.5}
    set high {14 25312.5 15 24609.375}
    list [calib_found [list calib_listed $low] 22 4] [calib_found [list calib_listed $low] 23 4] \
        [calib_found [list calib_listed $high] 22 4] [calib_found [list calib_listed $high] 23 4]
} -result {{23 24687.50 -0.0125 2 {22 23} 0} {23 24687.50 -0.0125 2 {23 22} 0} {22 25312.50 +0.0125 2 {22 23} 0} {22 25312.50 +0.0125 2 {23 22} 0}}

# Code 23 at 28750 Hz gives an estimate of 21.6 units, code 38.
test calib-34 {a frequency that rises with the units fails} -body {
    calib_found [list calib_listed {15 28750 22 33125}] 23 4
} -returnCodes error -result {calib: the frequency curve is not monotonic in the Wien code: code 23 gives 28750.00 Hz and code 38 gives 33125.00 Hz}

# Code 23 at 26000 Hz gives an estimate of 16.8 units, code 33.
test calib-35 {two codes of equal frequency fail} -body {
    calib_found [list calib_listed {15 26000 17 26000}] 23 4
} -returnCodes error -result {calib: the frequency curve is not monotonic in the Wien code: code 23 gives 26000.00 Hz and code 33 gives 26000.00 Hz}

test calib-36 {a count of two runs ends with the better of the two} -body {
    calib_predict 1159200 0 2
} -result {22 25760.00 +0.0304 2 {0 22} 0}

test calib-37 {a count of no runs fails} -body {
    calib_predict 1159200 23 0
} -returnCodes error -result {calib: the Wien prediction needs a count of one run or more}

test calib-38 {a start outside the order fails} -body {
    calib_predict 1159200 15
} -returnCodes error -result {calib: Wien code 15 is not in the order of codes}

test calib-39 {a garbled or missing frequency fails} -body {
    list [catch {calib_found [list calib_listed {15 25.2k}] 23 4} message] $message \
        [catch {calib_found [list calib_listed {15 {}}] 23 4} message] $message
} -result {1 {calib: frequency of Wien code 23 '25.2k' is not a positive number} 1 {calib: frequency of Wien code 23 '' is not a positive number}}

# Every start, count and curvature below, and the codes that broke a rule.
test calib-40 {a prediction runs no code twice, at most four and at most count, and returns its best run} -body {
    set searches 0
    set broken {}
    foreach constant {700000 900000 1159200 1500000 2000000 2700000} {
        foreach curvature {0 0.002 0.01 0.05} {
            foreach start {0 21 23 50 100 127} {
                foreach count {1 2 3 4 6} {
                    incr searches
                    set ::calib_codes {}
                    set found [calib::predict $calib_order $calib_structure $start 25000 $count \
                        [list calib_measure $constant $curvature]]
                    set codes [lmap pair [dict get $found measured] {lindex $pair 0}]
                    set least [tcl::mathfunc::min {*}[lmap pair [dict get $found measured] {expr {abs([lindex $pair 1] / 25000.0 - 1)}}]]
                    if {$codes ne $::calib_codes || [llength [lsort -unique $codes]] != [llength $codes]
                            || [dict get $found runs] != [llength $codes] || [llength $codes] > min($count, 4)
                            || abs([dict get $found error]) != $least} {
                        lappend broken [list $constant $curvature $start $count $codes]
                    }
                }
            }
        }
    }
    list $searches $broken
} -result {720 {}}

# Each constant from each start, the cases that miss the code of least
# error over the whole bank, and the most runs.
test calib-41 {a curvature of 0.002 per unit squared still lands on the best code in at most four runs} -body {
    set cases 0
    set missed {}
    set most 0
    foreach constant {900000 1159200 1500000 2000000 2400000} {
        set best [lindex [lsort -real -index 1 [lmap code $calib_order {
            list $code [expr {abs([calib_measure $constant 0.002 $code] / 25000 - 1)}]}]] 0 0]
        foreach start {0 23 127} {
            incr cases
            set found [calib_predict $constant $start 4 0.002]
            if {[lindex $found 0] != $best} {
                lappend missed [list $constant $start $found $best]
            }
            set most [expr {max($most, [lindex $found 3])}]
        }
    }
    list $cases $missed $most
} -result {15 {} 3}

# With a curvature of 0.01, 2000000 gives 25 kHz at 36.0 units. The line
# through codes 23 and 84 predicts code 67, 35 units, at +2.24%, and its
# neighbour code 68, 36 units, gives +0.05%.
test calib-63 {a prediction that misses is confirmed at the neighbour on the side of its error} -body {
    calib_predict 2000000 23 4 0.01
} -result {68 25012.51 +0.0005 4 {23 84 67 68} 0}

# ============================================================================
# One sample
# ============================================================================

# Model of one sample's simulations. The loop gain at the corner's supply
# is 0.914 + 0.014 TRIM_GAIN + 0.1 VCTRL + offset, less the drop of the Wien
# code; it is 0.004 lower at the low supply end and 0.002 higher at the
# high end. THD is 0.2 + 20 (L - 1) %, t90 is start / (L - 1) unless listed
# by VCTRL, settling takes 1.6 t90, and the trim bench gives constant /
# (31 + units) Hz, 25.2 kHz at Wien code 23. The start-up result leaves out
# the keys of omit and takes the values of replace.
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
        t90      {}
        failures {}
        omit     {}
        replace  {}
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
proc calib_model_gain {wien {start ""}} {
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
    set t90 [expr {[dict exists $calib_state(t90) $vctrl] ? [dict get $calib_state(t90) $vctrl] : $calib_state(start) / $excess}]
    set failures [expr {[dict exists $calib_state(failures) $vctrl] ? [dict get $calib_state(failures) $vctrl] : {}}]
    set result [dict create thd [expr {0.2 + 20 * $excess}] t90 $t90 settle [expr {1.6 * $t90}] \
        freq [calib_model_trim_freq $wien] failures $failures]
    return [dict merge [dict remove $result {*}$calib_state(omit)] $calib_state(replace)]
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

# The calls of one kind, in order.
proc calib_calls {kind} {
    return [lsearch -all -inline -index 0 $::calib_state(calls) $kind]
}

# The AC estimate gives code 21, 13 units, where the trim bench gives
# 1159200 / 44 = 26345.45 Hz, +5.38%; the estimate of 15.26 units and the
# line both give code 23.
test calib-42 {each model command is given its Wien code, TRIM_GAIN code and VCTRL in that order} -body {
    calib_sample
    set calib_state(calls)
} -result {wien {gain 21} {supply 21 5} {trim 21 5 0.3} {trim 23 5 0.3} {gain 23} {check 23 5 0.3} {osc 23 5 0.3}}

# VCTRL 0.3 gives L = 1.014, 1.010 at the low end: THD 0.48%, t90 5 ms,
# settling 8 ms.
test calib-43 {a plain sample holds still in two rounds with one start-up run and writes status ok} -body {
    calib_sample
} -result {{wien_code 23 gain_code 5 vctrl_v 0.3000 freq_khz 25.2000 thd_pct 0.4800 t90_ms 5.0000 settle_ms 8.0000 gain_least 1.01000 status ok} {wien 1 gain 2 supply 1 osc 1 trim 2 check 1}}

# At Wien code 23 TRIM_GAIN falls to 4, where VCTRL 0.3 would leave 0.996
# at the low end; VCTRL 0.5 gives L = 1.020, 1.016 at the low end: THD
# 0.60%, t90 3.5 ms.
test calib-44 {a TRIM_GAIN step down at the final Wien code picks VCTRL again and predicts again} -body {
    set result [calib_sample gains {21 5 23 4}]
    list [lindex [calib_model_loop 23 4 0.3] 1] {*}$result [calib_calls trim] [calib_calls osc]
} -result {0.9960 {wien_code 23 gain_code 4 vctrl_v 0.5000 freq_khz 25.2000 thd_pct 0.6000 t90_ms 3.5000 settle_ms 5.6000 gain_least 1.01600 status ok} {wien 1 gain 3 supply 2 osc 1 trim 3 check 1} {{trim 21 5 0.3} {trim 23 5 0.3} {trim 23 4 0.5}} {{osc 23 4 0.5}}}

# The loop gain drops by 0.006 at Wien code 23, so VCTRL 0.3 leaves 1.004
# at the low end there; VCTRL 0.4 gives L = 1.018, 1.014 at the low end:
# THD 0.56%, t90 3.889 ms.
test calib-45 {a check under the floor at the final Wien code picks VCTRL again} -body {
    list {*}[calib_sample drop {23 0.006}] [calib_calls check] [calib_calls osc]
} -result {{wien_code 23 gain_code 5 vctrl_v 0.4000 freq_khz 25.2000 thd_pct 0.5600 t90_ms 3.8889 settle_ms 6.2222 gain_least 1.01400 status ok} {wien 1 gain 3 supply 2 osc 1 trim 3 check 2} {{check 23 5 0.3} {check 23 5 0.4}} {{osc 23 5 0.4}}}

# VCTRL 0.4 gives L = 1.024, 1.020 at the low end: THD 0.68%, t90 2.917 ms.
test calib-46 {a final triple that does not settle leaves its VCTRL out and the next candidate is taken} -body {
    list {*}[calib_sample failures {0.3 {{the amplitude does not settle}}}] [calib_calls osc] \
        [lsearch -inline -glob $calib_log "round 2: at the final triple*"]
} -result {{wien_code 23 gain_code 5 vctrl_v 0.4000 freq_khz 25.2000 thd_pct 0.6800 t90_ms 2.9167 settle_ms 4.6667 gain_least 1.02000 status ok} {wien 1 gain 3 supply 2 osc 2 trim 3 check 2} {{osc 23 5 0.3} {osc 23 5 0.4}} {round 2: at the final triple VCTRL 0.3000 V is left out, so VCTRL is picked again: the amplitude does not settle}}

# A t90 of exactly 8 ms starts in time; at 8.0001 ms VCTRL 0.3 is kept as
# a fallback and 0.4 gets its own start-up run.
test calib-47 {a final triple that starts after 8 ms gets the next candidate} -body {
    set on_time [lindex [calib_sample t90 {0.3 8e-3}] 0]
    set result [calib_sample t90 {0.3 8.0001e-3}]
    list [dict get $on_time vctrl_v] [dict get $on_time status] {*}$result [calib_calls osc]
} -result {0.3000 ok {wien_code 23 gain_code 5 vctrl_v 0.4000 freq_khz 25.2000 thd_pct 0.6800 t90_ms 2.9167 settle_ms 4.6667 gain_least 1.02000 status ok} {wien 1 gain 3 supply 2 osc 2 trim 3 check 2} {{osc 23 5 0.3} {osc 23 5 0.4}}}

# Only VCTRL 0.3 and 0.4 keep the floor. Both start late, and once both
# are left out, no candidate is left and the rounds end.
test calib-48 {where every candidate tried starts late, the shortest t90 is written with status late, in either order} -body {
    set grid {0.0 0.1 0.2 0.3 0.4}
    list [lindex [calib_sample grid $grid t90 {0.3 9e-3 0.4 10e-3}] 0] {*}[calib_sample grid $grid t90 {0.3 10e-3 0.4 9e-3}] \
        [dict get [lindex [calib_sample grid $grid t90 {0.3 9e-3 0.4 9e-3}] 0] vctrl_v]
} -result {{wien_code 23 gain_code 5 vctrl_v 0.3000 freq_khz 25.2000 thd_pct 0.4800 t90_ms 9.0000 settle_ms 14.4000 gain_least 1.01000 status late} {wien_code 23 gain_code 5 vctrl_v 0.4000 freq_khz 25.2000 thd_pct 0.6800 t90_ms 9.0000 settle_ms 14.4000 gain_least 1.02000 status late} {wien 1 gain 3 supply 3 osc 2 trim 3 check 2} 0.3000}

# 2700000 puts 25 kHz at 77 units, beyond the last code's 71, where code
# 127 gives 26470.59 Hz (+5.88%); 2575000 puts it at 72 units, where code
# 127 gives 25245.10 Hz (+0.98%), inside 2% but outside the range.
test calib-49 {a prediction outside the range writes status freq with the best code} -body {
    list [calib_sample constant 2700000] [lindex [calib_sample constant 2575000] 0]
} -result {{{wien_code 127 gain_code 5 vctrl_v 0.3000 freq_khz 26.4706 thd_pct 0.4800 t90_ms 5.0000 settle_ms 8.0000 gain_least 1.01000 status freq} {wien 1 gain 2 supply 1 osc 1 trim 2 check 1}} {wien_code 127 gain_code 5 vctrl_v 0.3000 freq_khz 25.2451 thd_pct 0.4800 t90_ms 5.0000 settle_ms 8.0000 gain_least 1.01000 status freq}}

# With the loop gain 0.092 lower, VCTRL 1.2 has the greatest least gain,
# L = 1.012 and 1.008 at the low end: THD 0.44%, t90 5.833 ms. Each round
# checks it, finds it under the floor and picks it again; after the rounds
# its start-up run fills the row.
test calib-50 {where no VCTRL keeps the floor, the one of greatest least gain stands in with status open} -body {
    list {*}[calib_sample offset -0.092] [lsearch -inline -glob $calib_log "round 1: at Wien code 21*"]
} -result {{wien_code 23 gain_code 5 vctrl_v 1.2000 freq_khz 25.2000 thd_pct 0.4400 t90_ms 5.8333 settle_ms 9.3333 gain_least 1.00800 status open} {wien 1 gain 3 supply 3 osc 1 trim 4 check 3} {round 1: at Wien code 21 and TRIM_GAIN 5 no VCTRL keeps a loop gain of 1.01 or more at every supply, so the one of greatest least gain, 1.2000 V, stands in}}

test calib-51 {a TRIM_GAIN code that changes every round writes status open after three rounds} -body {
    calib_sample sequence {5 4 3}
} -result {{wien_code 23 gain_code 3 vctrl_v 0.6000 freq_khz 25.2000 thd_pct 0.5200 t90_ms 4.3750 settle_ms 7.0000 gain_least 1.01200 status open} {wien 1 gain 3 supply 3 osc 1 trim 4 check 1}}

# Round 3 would take code 5 again, which round 2 left for 4, so 4 is held
# and its triple is run: the row of code 4 at VCTRL 0.5 V, where the loop
# gain is 0.914 + 0.056 + 0.05 = 1.020 (1.016 at the low end), THD 0.6%
# and t90 70 us / 0.02.
test calib-65 {a TRIM_GAIN code that would return to one left in an earlier round is held} -body {
    lassign [calib_sample sequence {5 4 5}] row counts
    list $row $counts [lsearch -inline -glob $::calib_log "*was left*"]
} -result {{wien_code 23 gain_code 4 vctrl_v 0.5000 freq_khz 25.2000 thd_pct 0.6000 t90_ms 3.5000 settle_ms 5.6000 gain_least 1.01600 status ok} {wien 1 gain 3 supply 2 osc 1 trim 3 check 1} {round 3: TRIM_GAIN 5 was left in an earlier round, so code 4 is held}}

test calib-52 {a start-up run without its settling time or with a garbled t90 fails} -body {
    list [catch {calib_sample omit settle} message] $message \
        [catch {calib_sample replace {t90 5ms}} message] $message
} -result {1 {calib: the start-up run at Wien code 23, TRIM_GAIN 5 and VCTRL 0.3000 V gives no settle} 1 {calib: start-up t90 '5ms' is not a positive number}}

test calib-60 {a row left open whose start-up run does not settle fails} -body {
    calib_sample sequence {5 4 3} failures {0.6 {{the amplitude does not settle}}}
} -returnCodes error -result {calib: the start-up run at Wien code 23, TRIM_GAIN 3 and VCTRL 0.6000 V fails: the amplitude does not settle}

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
} -result {{{tt 2} {tt 1} {ss_cold {}} {tt {}}} 1 {corner tt seed 2 wien_code 23 gain_code 5 vctrl_v 0.3000 freq_khz 25.2000 thd_pct 0.4800 t90_ms 5.0000 settle_ms 8.0000 gain_least 1.01000 status ok}}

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
} -returnCodes error -result {calib: build/test_runs/calib/collect_59/ss_cold.csv has 6 fields, not 11}

# ============================================================================
# Start-up run
# ============================================================================

# osc::run stands in for the transient: it fails with the given message.
proc calib_osc_failing {message} {
    rename ::osc::run ::osc::run_real
    proc ::osc::run {args} [list error $message]
    set status [catch {calib::run_osc [dict create] calib_osc 23 5 0.3} result]
    rename ::osc::run {}
    rename ::osc::run_real ::osc::run
    return [list $status $result]
}

test calib-63 {a start-up run that never oscillates is a failure of its candidate} -body {
    calib_osc_failing "wave: the waveform rises through 0 once, at 9.7e-05 s, and holds no whole period"
} -result {0 {failures {{wave: the waveform rises through 0 once, at 9.7e-05 s, and holds no whole period}}}}

test calib-64 {a start-up run that ngspice did not finish fails the calibration} -body {
    calib_osc_failing "ngspice: run calib_osc: doAnalyses: TRAN:  Timestep too small; time = 9.864e-05"
} -result {1 {ngspice: run calib_osc: doAnalyses: TRAN:  Timestep too small; time = 9.864e-05}}

# ============================================================================
# CPU time in the header
# ============================================================================

# 8216.49 + 428.69 = 8645.18 s, 144.09 minutes.
test calib-66 {the CPU time goes after the line of the command and commit, once} -body {
    set text [calib::text [list [calib_row tt ""]] $calib_hash "make calibrate" abc1234]
    set once [calib::stamp $text tests/cases/calib/time_ok.txt]
    set twice [calib::stamp $once tests/cases/calib/time_ok.txt]
    list [lindex [split $once "\n"] 4] [expr {$once eq $twice}]
} -result {{# CPU time of make calibrate 144.1 minutes, user 8216 s and system 429 s} 1}

test calib-67 {a missing or garbled time file fails, and so does a table with no line of its command} -body {
    set text [calib::text [list [calib_row tt ""]] $calib_hash "make calibrate" abc1234]
    list [catch {calib::stamp $text tests/cases/calib/no_such_time.txt} message] $message \
        [catch {calib::stamp $text tests/cases/calib/time_garbled.txt} message] $message \
        [catch {calib::stamp "corner,seed" tests/cases/calib/time_ok.txt} message] $message
} -result {1 {calib: CPU time file tests/cases/calib/no_such_time.txt is missing or unreadable} 1 {calib: CPU time file tests/cases/calib/time_garbled.txt holds '8216.49 4x28.69', not user and system seconds} 1 {calib: the table names no command and commit to stamp its CPU time after}}
