# ----------------------------------------------------------------------------
# extracted.test   probes and comparison of the benches after extraction
# ----------------------------------------------------------------------------

set extracted_amp [case_text extracted/wien_amp_fingers.spice]
set schematic_amp [case_text extracted/wien_amp_schematic.spice]

# ============================================================================
# Netlist reading
# ============================================================================

test extracted-1 {devices joins continuation lines and reads nodes and model} -body {
    set entry [lindex [probe::devices $extracted_amp wien_amp] 1]
    list [dict get $entry name] [dict get $entry nodes] [dict get $entry model]
} -result {x1 {TAIL INP D2 TAIL} sg13_lv_pmos}

test extracted-2 {devices reads only the named subcircuit} -body {
    llength [probe::devices "$extracted_amp\n.subckt other A B\nX9 A B A B sg13_lv_nmos w=1u\n.ends\n" wien_amp]
} -result 8

test extracted-3 {a netlist without the cell fails} -body {
    probe::devices $extracted_amp wien_bias
} -returnCodes error -result {probe: no subcircuit wien_bias in the netlist}

test extracted-4 {a device line without a model fails} -body {
    probe::devices ".subckt wien_amp A\nX0 w=1u\n.ends\n" wien_amp
} -returnCodes error -match glob -result {probe: device line 'X0 w=1u' of wien_amp has no model}

# ============================================================================
# Matching
# ============================================================================

test extracted-5 {both fingers of XM2 match, one of them drawn the other way round} -body {
    probe::match $schematic_amp $extracted_amp wien_amp XM2
} -result {x0 x1}

test extracted-6 {the fingers of XM1 do not match XM2 and the other way round} -body {
    list [probe::match $schematic_amp $extracted_amp wien_amp XM1] \
         [probe::match $schematic_amp $extracted_amp wien_amp XM2]
} -result {{x2 x3} {x0 x1}}

test extracted-7 {the diode fingers match in both orientations and the shorted dummy does not} -body {
    probe::match $schematic_amp $extracted_amp wien_amp XM3
} -result {x5 x6}

test extracted-8 {a device with no extracted counterpart fails} -body {
    probe::match $schematic_amp $extracted_amp wien_amp XM6
} -returnCodes error -result {probe: no device of the extracted wien_amp matches XM6 (sg13_lv_nmos on out, d2, vss, vss)}

test extracted-9 {a device missing from the schematic fails} -body {
    probe::match $schematic_amp $extracted_amp wien_amp XM9
} -returnCodes error -result {probe: the schematic of wien_amp has no device XM9}

test extracted-10 {a device of another model on the same nets does not match} -body {
    probe::match $schematic_amp [string map {"X0 D2 INP TAIL TAIL sg13_lv_pmos" "X0 D2 INP TAIL TAIL sg13_hv_pmos"} \
        $extracted_amp] wien_amp XM2
} -result x1

# ============================================================================
# Deck rewriting
# ============================================================================

set probe_deck "xamp vdd 0 inp inn out vbp wien_amp\nlet gm1_us = @n.xamp.xm2.nsg13_lv_pmos\[gm\] * 1e6\n"

test extracted-11 {a probe of a device the netlist holds stays as it is} -body {
    probe::rewrite $probe_deck {xamp wien_amp} [dict create wien_amp $schematic_amp] [dict create wien_amp $schematic_amp]
} -result "xamp vdd 0 inp inn out vbp wien_amp\nlet gm1_us = @n.xamp.xm2.nsg13_lv_pmos\[gm\] * 1e6\n"

test extracted-12 {a probe of fingers becomes their sum} -body {
    probe::rewrite $probe_deck {xamp wien_amp} [dict create wien_amp $schematic_amp] [dict create wien_amp $extracted_amp]
} -result "xamp vdd 0 inp inn out vbp wien_amp\nlet gm1_us = (@n.xamp.x0.nsg13_lv_pmos\[gm\] + @n.xamp.x1.nsg13_lv_pmos\[gm\]) * 1e6\n"

test extracted-13 {a probe of an instance the deck does not place fails} -body {
    probe::rewrite [string map {@n.xamp @n.xother} $probe_deck] {xamp wien_amp} \
        [dict create wien_amp $schematic_amp] [dict create wien_amp $extracted_amp]
} -returnCodes error -result {probe: the deck probes instance xother, which it does not place}

test extracted-14 {a quantity that does not add over fingers fails} -body {
    probe::rewrite [string map {{[gm]} {[cgg]}} $probe_deck] {xamp wien_amp} \
        [dict create wien_amp $schematic_amp] [dict create wien_amp $extracted_amp]
} -returnCodes error -result {probe: cgg of xm2 can't be summed over fingers}

test extracted-15 {the instances of a deck are read from its lines} -body {
    probe::instances "xref vdd 0 t1 t2 t3 wien_ref\nxb vdd 0 t1 vbp a b wien_bias\nxrs out ws 0 rhigh w=1u\n" \
        {wien_ref wien_bias}
} -result {xref wien_ref xb wien_bias}

# The summed probe is checked against a second simulation: the input pair
# drawn as two fingers of m = 1 under other names gives the same gm1 as the
# schematic's m = 2, within 0.1%.
test extracted-16 {the summed gm of two fingers equals the schematic's gm1 at tt} -body {
    set folder [file join $ngspice::root extracted_16]
    file mkdir $folder
    foreach cell {wien_ref wien_bias} {
        file copy -force [file join netlist $cell.spice] $folder
    }
    set channel [open netlist/wien_amp.spice r]
    set text [read $channel]
    close $channel
    set line [lindex [regexp -all -inline -line {^XM2 .*$} $text] 0]
    set finger [string map {" m=2" ""} [string map {XM2 X0} $line]]
    set other  [string map {X0 X1} $finger]
    netlist::write [file join $folder wien_amp.spice] [string map [list $line "$finger\n$other"] $text]
    set table [limits::read signoff/wien_osc.limits.toml]
    set before [lindex [bench::sweep amp $table tt netlist] 0]
    set after  [lindex [bench::sweep amp $table tt $folder netlist] 0]
    set ratio [expr {[dict get $after gm1_us] / [dict get $before gm1_us]}]
    expr {abs($ratio - 1) < 0.001 ? "agrees" : "ratio $ratio"}
} -result agrees

# ============================================================================
# Comparison
# ============================================================================

proc compare_rows {values} {
    set rows {}
    foreach {corner value} $values {
        lappend rows [dict create corner $corner gbw_khz $value]
    }
    return $rows
}

test extracted-17 {the change is in percent of the schematic value, in both senses} -body {
    lmap row [bench::compare [compare_rows {tt 100 ss_cold 200}] [compare_rows {tt 90 ss_cold 230}] gbw_khz] {
        format %.1f [dict get $row change]
    }
} -result {-10.0 15.0}

test extracted-18 {a change just past the bound is listed, one at it is not} -body {
    set rows [bench::compare [compare_rows {tt 100 ss_cold 100 ff_hot 100}] \
        [compare_rows {tt 105 ss_cold 94.99 ff_hot 105.01}] gbw_khz]
    lmap row [bench::moved $rows 5] {dict get $row corner}
} -result {ss_cold ff_hot}

test extracted-19 {sweeps of different corners fail} -body {
    bench::compare [compare_rows {tt 100}] [compare_rows {ss_cold 100}] gbw_khz
} -returnCodes error -result {bench: corner tt of the schematic meets ss_cold of the extracted sweep}

test extracted-20 {sweeps of different lengths fail} -body {
    bench::compare [compare_rows {tt 100 ss_cold 100}] [compare_rows {tt 100}] gbw_khz
} -returnCodes error -result {bench: the two sweeps hold 2 and 1 corners}

test extracted-21 {a garbled figure fails} -body {
    bench::compare [compare_rows {tt 100}] [compare_rows {tt nan?}] gbw_khz
} -returnCodes error -result {bench: the extracted row at tt has no number for gbw_khz}

test extracted-22 {a missing figure fails} -body {
    bench::compare [compare_rows {tt 100}] [list [dict create corner tt]] gbw_khz
} -returnCodes error -result {bench: the extracted row at tt has no number for gbw_khz}

test extracted-23 {a zero schematic value fails} -body {
    bench::compare [compare_rows {tt 0}] [compare_rows {tt 1}] gbw_khz
} -returnCodes error -result {bench: gbw_khz at tt is zero on the schematic, so its change has no percentage}

test extracted-24 {a negative bound fails} -body {
    bench::moved {} -1
} -returnCodes error -result {bench: the bound of a change must be a number of percent, not '-1'}
