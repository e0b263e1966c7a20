# ----------------------------------------------------------------------------
# ring.test   checks of the guard-ring check on small layouts
# ----------------------------------------------------------------------------

set ring_runs build/test_runs/ring

# The test layouts, written once per run.
proc ring_cases {} {
    global ring_runs
    if {![info exists ::ring_written]} {
        file delete -force $ring_runs
        lassign [program_exec $::test_python tests/cases/ring/make_cases.py $ring_runs] code output
        if {$code != 0} {
            error "make_cases.py failed: $output"
        }
        set ::ring_written 1
    }
    return $ring_runs
}

# The ring step on one test layout, whose cell is named after it.
proc ring_case {name args} {
    program_exec ./alosize ring --gds [ring_cases]/$name.gds --cell $name {*}$args
}

# ============================================================================
# Passing rings
# ============================================================================

test ring-1 {a closed, contacted ring on VSS around a MOS, an NWell, a MIM and a resistor passes} -body {
    ring_case passing
} -result {0 {ring_check: passing: 1 closed ring, guard ring at (-0.28, -0.28; 20.28, 12.28) um with 5 devices inside (2 MOS gates, 1 MIM, 1 resistor body, 1 NWell), on VSS}}

test ring-2 {a stretch without contacts just inside Ring.gap passes} -body {
    ring_case contact_near
} -match glob -result {0 {ring_check: contact_near: 1 closed ring, * on VSS}}

test ring-3 {the net is the one named by --net} -body {
    ring_case wrong_net --net VDD
} -match glob -result {0 {ring_check: wrong_net: 1 closed ring, * on VDD}}

# ============================================================================
# Contacts
# ============================================================================

test ring-4 {a stretch without contacts just past Ring.gap fails at its side} -body {
    ring_case contact_gap
} -match glob -result {1 {ring_check: the guard ring of contact_gap lacks contacts over 2.05 um of its right side at (20.02, 2.29; 20.28, 2.34) um, more than Ring.gap of 2.00 um*}}

test ring-5 {a side without its contact row fails at that side} -body {
    ring_case contact_side
} -match glob -result {1 {ring_check: the guard ring of contact_side lacks contacts over 12.14 um of its right side *}}

# ============================================================================
# Closure
# ============================================================================

test ring-6 {a ring open by one gap fails} -body {
    ring_case open
} -match glob -result {1 {ring_check: the guard ring of open is open: Activ with pSD forms no closed loop, *}}

test ring-7 {a ring whose Metal1 is open fails} -body {
    ring_case open_metal
} -match glob -result {1 {ring_check: the guard ring of open_metal is open in Metal1: *}}

test ring-8 {a ring crossed by an NWell fails where the NWell crosses it} -body {
    ring_case nwell_cut
} -match glob -result {1 {ring_check: the guard ring of nwell_cut is open where NWell crosses it at (-0.30, 5.00; 0.00, 7.00) um*}}

test ring-9 {a cell without a ring fails} -body {
    ring_case missing
} -match glob -result {1 {ring_check: missing has no guard ring: no Activ with pSD lies outside NWell*}}

test ring-10 {a device outside the ring fails} -body {
    ring_case outside
} -match glob -result {1 {ring_check: 1 device lies outside the guard ring of outside at * (1 MIM), the first at (22.00, 2.00; 25.00, 5.00) um*}}

# ============================================================================
# Net
# ============================================================================

test ring-11 {a ring whose Metal1 carries another label fails} -body {
    ring_case wrong_net
} -match glob -result {1 {ring_check: the guard ring of wrong_net is on VDD, not on VSS*}}

test ring-12 {a ring joined by a via to a rail of another label fails} -body {
    ring_case short_net
} -match glob -result {1 {ring_check: the guard ring of short_net is on VSS shorted to VDD*}}

test ring-13 {a ring on no labelled net fails} -body {
    ring_case unlabelled
} -match glob -result {1 {ring_check: the guard ring of unlabelled is on no labelled net, not on VSS*}}

# ============================================================================
# Inputs
# ============================================================================

test ring-14 {a cell that is not in the layout fails} -body {
    program_exec ./alosize ring --gds [ring_cases]/passing.gds --cell wien_amp
} -match glob -result "1 {ring_check: $ring_runs/passing.gds holds no cell wien_amp*}"

test ring-15 {a missing layout fails} -body {
    ring_case absent
} -match glob -result "1 {ring_check: $ring_runs/absent.gds does not exist*}"

test ring-16 {a garbled layout fails} -body {
    ring_case garbled
} -match glob -result "1 {ring_check: $ring_runs/garbled.gds is not a readable layout: *}"

# ============================================================================
# Drawn amplifier
# ============================================================================

test ring-17 {the drawn wien_amp lies in a closed, contacted guard ring on VSS} -body {
    program_exec ./alosize ring
} -match glob -result {0 {ring_check: wien_amp: * with * devices inside (*), on VSS}}
