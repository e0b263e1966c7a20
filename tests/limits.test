# ----------------------------------------------------------------------------
# limits.test   reader of the specification table
# ----------------------------------------------------------------------------

test limits-1 {the locked table gives its six corners} -body {
    limits::corners [limits::read signoff/wien_osc.limits.toml]
} -result {tt ss_cold ff_hot ff_hot_low ss_cold_fast_rc ff_hot_slow_rc}

test limits-2 {a corner with no passive sections takes typ} -body {
    set corner [limits::corner [limits::parse [case_text limits_small.toml]] tt]
    list [dict get $corner res] [dict get $corner cap] [dict get $corner vdd]
} -result {typ typ 1.20}

test limits-3 {a corner keeps its passive sections} -body {
    set corner [limits::corner [limits::parse [case_text limits_small.toml]] ff_hot]
    list [dict get $corner process] [dict get $corner res] [dict get $corner temp]
} -result {ff bcs 85}

test limits-4 {inline tables, arrays and trailing comments} -body {
    set row [limits::spec [limits::parse [case_text limits_small.toml]] tap_voltage]
    list [dict get $row at] [dict get $row corners] [dict get $row max]
} -result {{vdd 1.2} {tt ff_hot} 0.33}

test limits-5 {a garbled value fails, naming its line and key} -body {
    limits::parse [case_text limits_garbled_value.toml] case
} -returnCodes error -result {limits: case line 30, key max: bad value '5O'}

test limits-6 {a garbled table header fails, naming its line} -body {
    limits::parse [case_text limits_garbled_table.toml] case
} -returnCodes error -match glob -result {limits: case line 19 can't be read: *}

test limits-7 {a missing file fails} -body {
    limits::read tests/cases/no_such_table.toml
} -returnCodes error -match glob -result {limits: no specification table at *}

test limits-8 {an unknown corner fails} -body {
    limits::corner [limits::parse [case_text limits_small.toml]] ss_cold
} -returnCodes error -result {limits: no corner named ss_cold}

test limits-9 {a repeated key fails} -body {
    limits::parse "\[\[spec\]\]\nname = \"a\"\nname = \"b\"\n" case
} -returnCodes error -result {limits: case line 3 repeats key name}
