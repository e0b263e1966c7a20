# ----------------------------------------------------------------------------
# wide.test   checks of the wide-line spacing check on small layouts
# ----------------------------------------------------------------------------

set wide_runs build/test_runs/wide

# The test layouts, written once per run.
proc wide_cases {} {
    global wide_runs
    if {![info exists ::wide_written]} {
        file delete -force $wide_runs
        lassign [program_exec $::test_python tests/cases/wide/make_cases.py $wide_runs] code output
        if {$code != 0} {
            error "make_cases.py failed: $output"
        }
        set ::wide_written 1
    }
    return $wide_runs
}

# The check on one test layout, whose cell is named after it.
proc wide_case {name {cell ""}} {
    if {$cell eq ""} {
        set cell $name
    }
    program_exec $::test_python layout/wide_space.py [wide_cases]/$name.gds $cell
}

# ============================================================================
# Space
# ============================================================================

# The expected figures follow from the plate sides. The plates are 10.22 and
# 13.98 um wide and 0.40 um apart, the narrower one runs 10.22 um beside the
# other, and the gap's centre is at (10.22 / 2, 10.22 + 0.40 / 2).
test wide-1 {the bank plates of wien_gain 0.40 um apart fail at the space, run and place computed from their sides} -body {
    wide_case bank_rows
} -result {1 {wide_space: bank_rows breaks Mn.f on Metal5: 0.400 um over a run of 10.220 um at (5.110, 10.420) um, under 0.60 um}}

test wide-2 {two wide plates just inside Mn.f fail} -body {
    wide_case space_059
} -match glob -result {1 {wide_space: space_059 breaks Mn.f on Metal5: 0.590 um over a run of 10.220 um *}}

test wide-3 {two wide plates at Mn.f pass} -body {
    wide_case space_060
} -result {0 {wide_space: space_060: Mn.f held, lines wider than 10.0 um: Metal2 0, Metal3 0, Metal4 0, Metal5 2; no space under 0.60 um beside them over a run of more than 10.0 um}}

# ============================================================================
# Width and run
# ============================================================================

test wide-4 {a line 10.00 um wide beside a narrow one passes} -body {
    wide_case width_1000
} -match glob -result {0 {wide_space: width_1000: Mn.f held, lines wider than 10.0 um: Metal2 0, Metal3 0, Metal4 0, Metal5 0; *}}

test wide-5 {a line 10.01 um wide beside a narrow one fails} -body {
    wide_case width_1001
} -result {1 {wide_space: width_1001 breaks Mn.f on Metal5: 0.400 um over a run of 20.000 um at (10.210, 10.000) um, under 0.60 um}}

test wide-6 {two wide plates facing each other over 10.00 um pass} -body {
    wide_case run_1000
} -match glob -result {0 {wide_space: run_1000: Mn.f held, *}}

test wide-7 {two wide plates facing each other over 10.01 um fail} -body {
    wide_case run_1001
} -match glob -result {1 {wide_space: run_1001 breaks Mn.f on Metal5: 0.400 um over a run of 10.010 um *}}

test wide-8 {two narrow lines 0.40 um apart pass} -body {
    wide_case narrow_pair
} -match glob -result {0 {wide_space: narrow_pair: Mn.f held, *}}

test wide-9 {the same rule holds on Metal2} -body {
    wide_case metal2
} -match glob -result {1 {wide_space: metal2 breaks Mn.f on Metal2: 0.400 um *}}

test wide-10 {Metal1 is not judged by Mn.f} -body {
    wide_case metal1
} -match glob -result {0 {wide_space: metal1: Mn.f held, *}}

test wide-11 {an arm of the wide line itself beside it fails} -body {
    wide_case notch
} -result {1 {wide_space: notch breaks Mn.f on Metal5: 0.400 um over a run of 19.000 um at (12.200, 10.500) um, under 0.60 um}}

# ============================================================================
# Order
# ============================================================================

test wide-12 {the least space comes first when it is on the left} -body {
    wide_case left_near
} -result {1 {wide_space: left_near breaks Mn.f on Metal5: 0.300 um over a run of 20.000 um at (1.150, 10.000) um, under 0.60 um
wide_space: left_near breaks Mn.f on Metal5: 0.500 um over a run of 20.000 um at (13.550, 10.000) um, under 0.60 um}}

test wide-13 {the least space comes first when it is on the right} -body {
    wide_case right_near
} -result {1 {wide_space: right_near breaks Mn.f on Metal5: 0.300 um over a run of 20.000 um at (13.650, 10.000) um, under 0.60 um
wide_space: right_near breaks Mn.f on Metal5: 0.500 um over a run of 20.000 um at (1.250, 10.000) um, under 0.60 um}}

# ============================================================================
# Inputs
# ============================================================================

test wide-14 {a cell with no metal fails} -body {
    wide_case no_metal
} -result {1 {wide_space: no_metal holds no Metal1 to Metal5, so there is nothing to judge}}

test wide-15 {a missing layout fails} -body {
    wide_case absent
} -result "1 {wide_space: $wide_runs/absent.gds does not exist}"

test wide-16 {a garbled layout fails} -body {
    wide_case garbled
} -match glob -result "1 {wide_space: $wide_runs/garbled.gds is not a readable layout: *}"

test wide-17 {a cell that is not in the layout fails} -body {
    wide_case bank_rows wien_gain
} -result "1 {wide_space: $wide_runs/bank_rows.gds holds no cell wien_gain}"

# ============================================================================
# Drawn cells
# ============================================================================

test wide-18 {every drawn cell holds Mn.f} -body {
    lassign [program_exec ./alosize wide] code output
    list $code [regexp -all -line {^wide_space: wien_\w+: Mn.f held} $output]
} -result {0 6}

test wide-19 {a drawn cell whose GDS is missing fails the step} -body {
    program_exec ./alosize wide --cells {wien_gain wien_absent}
} -match glob -result {1 {wide_space: wien_gain: Mn.f held*
wide_space: build/gds/wien_absent.gds does not exist
alosize: Mn.f is broken or can't be judged in wien_absent}}
