# ----------------------------------------------------------------------------
# spec.test   reader of the design targets
# ----------------------------------------------------------------------------

test spec-1 {the committed specification reads} -body {
    set spec [spec::read spec/wien_osc.tcl]
    list [dict get $spec supply] [dict get $spec divider.taps] [dict get $spec kit]
} -result {1.2 {0.3 0.6 0.9} ihp-sg13g2}

test spec-2 {a missing key fails, naming the key} -body {
    spec::parse [spec_with divider.unit_w ""] case
} -returnCodes error -result {spec: case has no key divider.unit_w}

test spec-3 {a garbled value fails, naming the key} -body {
    spec::parse [spec_with divider.current_target 40n-9] case
} -returnCodes error -result {spec: case key divider.current_target has a garbled value '40n-9'}

test spec-4 {a wrong count of taps fails, naming the key} -body {
    spec::parse [spec_with divider.taps {{0.3 0.6}}] case
} -returnCodes error -result {spec: case key divider.taps needs 3 value(s), not '0.3 0.6'}

test spec-5 {a kit that alosize does not know fails} -body {
    spec::parse [spec_with kit nokit] case
} -returnCodes error -result {spec: kit nokit is not supported (alosize knows ihp-sg13g2)}

test spec-6 {a known kit that is not installed fails} -body {
    with_pdk_root [file join $::top tests cases] {spec::check_kit ihp-sg13g2}
} -returnCodes error -match glob -result {spec: kit ihp-sg13g2 is not installed under *}

test spec-7 {an unknown key fails} -body {
    spec::parse "[spec_with supply 1.2]\ndivider.extra 1\n" case
} -returnCodes error -result {spec: case has an unknown key divider.extra}

test spec-8 {a key given twice fails} -body {
    spec::parse "[spec_with supply 1.2]\nsupply 1.3\n" case
} -returnCodes error -result {spec: case gives key supply twice}

test spec-9 {a missing file fails} -body {
    spec::read tests/cases/no_such_spec.tcl
} -returnCodes error -result {spec: no specification at tests/cases/no_such_spec.tcl}
