# ----------------------------------------------------------------------------
# freq.test   checks of the trim and drift bench transients
# ----------------------------------------------------------------------------

# Setup of the committed schematic at tt.
proc freq_setup {} {
    set spec   [spec::read spec/wien_osc.tcl]
    set table  [limits::read signoff/wien_osc.limits.toml]
    set size   [size::read build/size/wien_osc.tcl]
    set corner [limits::corner $table tt]
    return [loop::setup $spec $table $size [ngspice::header $corner] [loop::text netlist/wien_osc.spice] 1.2]
}

# A wrdata file of the trim bench: OUT - VCM, a sine of the frequency with
# an envelope 0.3 (1 + t / 10 ms), 5 ms at 1 us.
proc freq_file {name freq} {
    set pi [expr {acos(-1)}]
    set text ""
    for {set k 0} {$k <= 5000} {incr k} {
        set t [expr {$k * 1e-6}]
        append text [format "% .8e % .8e \n" $t [expr {0.3 * (1 + $t / 10e-3) * sin(2 * $pi * $freq * $t)}]]
    }
    set path [file join build test_runs freq $name.txt]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ============================================================================
# Length
# ============================================================================

# sigma = 3 x 0.01 x 2 pi x 25 kHz / 2 = 2356.2 /s, so the envelope grows
# from 0.16 to 0.65 in ln(0.65 / 0.16) / sigma = 594.9 us. Then 1 ms to
# settle and 50 periods of 40 us: 3.5949 ms.
test freq-1 {the length at a least loop gain of 1.01 and 25 kHz agrees with the hand calculation} -body {
    format %.4f [expr {[freq::length 1.01 25e3] * 1e3}]
} -result 3.5949

# At 1.0051, sigma = 1201.7 /s and the growth takes 1.1666 ms.
test freq-2 {a least loop gain just below 1.005 fails and one just above gives its length} -body {
    list [catch {freq::length 1.0049 25e3} message] $message [format %.4f [expr {[freq::length 1.0051 25e3] * 1e3}]]
} -result {1 {freq: a least loop gain of 1.0049, below 1.005, grows too slowly to time} 4.1666}

test freq-3 {a garbled gain fails} -body {
    freq::length 1.01x 25e3
} -returnCodes error -match glob -result {*: least loop gain '1.01x' is not a number}

# ============================================================================
# Drift
# ============================================================================

# (25.1 - 24.95) / 25 kHz = 0.6%
test freq-4 {the drift of three frequencies is their spread over the nominal, in either order} -body {
    list [format %.4f [freq::drift {24950 25000 25100} 25000]] [format %.4f [freq::drift {25100 25000 24950} 25000]]
} -result {0.6000 0.6000}

test freq-5 {two equal frequencies drift by 0} -body {
    format %.4f [freq::drift {25000 25000} 25000]
} -result 0.0000

test freq-6 {fewer than two frequencies fail} -body {
    list [catch {freq::drift {25000} 25000} message] $message [catch {freq::drift {} 25000} message] $message
} -result {1 {freq: the drift needs two frequencies or more} 1 {freq: the drift needs two frequencies or more}}

test freq-7 {a frequency or nominal that is not positive fails} -body {
    list [catch {freq::drift {25000 0} 25000} message] $message [catch {freq::drift {25000 25100} -25000} message] $message
} -match glob -result {1 {*: frequency '0' is not a positive number} 1 {*: frequency '-25000' is not a positive number}}

# ============================================================================
# Figures
# ============================================================================

# Rising crossings at k / 25.1 kHz for k = 1 to 125 make 124 whole periods.
test freq-8 {a growing sine of 25.1 kHz gives its frequency over the last 100 periods} -body {
    set result [freq::measure [freq_file freq_8 25.1e3]]
    list [dict get $result cycles] [expr {abs([dict get $result freq] / 25.1e3 - 1) < 1e-5}]
} -result {124 1}

# ngspice's meas finds the first and the 41st rising zero of OSC after 1
# ms and prints them as ta and tb. wrdata rounds the times of osc.txt to
# nine digits, so the crossing at tb can come out a few ps after it; the
# 1 ns allowance takes the period that ends there.
test freq-9 {the frequency of the trim bench agrees with ngspice's own crossing search, a second computation} -body {
    set setup [freq_setup]
    set body  [freq::body $setup {wien 49 gain 11 vctrl 0.81} [dict get $setup vdd] 3e-3]
    set body  [string map [list "\n.endc" [join {
        ""
        "meas tran ta when osc=0 rise=1 td=1m"
        "meas tran tb when osc=0 rise=41 td=1m"
        ".endc"
    } "\n"]] $body]
    set values [ngspice::run freq_9 $body {stop_s ta tb} -header [dict get $setup header] -title "trim bench"]
    set spice  [expr {40 / ([dict get $values tb] - [dict get $values ta])}]

    lassign [wave::read [file join $ngspice::root freq_9 osc.txt] 1] time out
    set cycles [wave::cycles $time $out 0]
    set ends   [lmap cycle $cycles {lindex $cycle 1}]
    set last   [lsearch -sorted -bisect -real $ends [expr {[dict get $values tb] + 1e-9}]]
    set ours   [wave::frequency [lrange $cycles 0 $last] 40]
    expr {abs($ours / $spice - 1) < 5e-4}
} -result 1
