# ----------------------------------------------------------------------------
# wave.test   checks of the osc bench waveform measurements
# ----------------------------------------------------------------------------

set wave_period 40e-6

# Text in the layout of ngspice's wrdata, a time and value pair for each
# vector on every line.
proc wave_text {rows} {
    set text ""
    foreach row $rows {
        foreach value [lrange $row 1 end] {
            append text [format "% .8e % .8e " [lindex $row 0] $value]
        }
        append text "\n"
    }
    return $text
}

# Writes a waveform file under the run root and returns its path.
proc wave_file {name text} {
    set path [file join build test_runs wave $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Times and values of an expression in t and pi from 0 to stop, at a
# spacing that does not divide the period.
proc wave_samples {stop spacing expression} {
    set pi     [expr {acos(-1)}]
    set time   {}
    set values {}
    for {set index 0} {$index * $spacing <= $stop} {incr index} {
        set t [expr {$index * $spacing}]
        lappend time $t
        lappend values [expr $expression]
    }
    return [list $time $values]
}

# Periods of 40 us from 0 with the given amplitudes, as wave::cycles
# gives them.
proc wave_cycles {amplitudes} {
    set cycles {}
    set index  0
    foreach amplitude $amplitudes {
        lappend cycles [list [expr {$index * 40e-6}] [expr {($index + 1) * 40e-6}] [expr {2 * $amplitude}] 0.6]
        incr index
    }
    return $cycles
}

proc wave_us {seconds} {
    return [format %.3f [expr {$seconds * 1e6}]]
}

# ============================================================================
# Waveform file
# ============================================================================

test wave-1 {a file of two vectors reads back as the time and two columns} -body {
    set path [wave_file two.txt [wave_text {{0 0.6 1e-3} {1e-6 0.61 1.1e-3} {2e-6 0.62 -1.2e-3}}]]
    lmap column [wave::read $path 2] {lmap value $column {format %g $value}}
} -result {{0 1e-06 2e-06} {0.6 0.61 0.62} {0.001 0.0011 -0.0012}}

test wave-2 {a time written twice keeps its first line} -body {
    set path [wave_file repeat.txt [wave_text {{0 0.6} {1e-6 0.61} {1e-6 0.7} {2e-6 0.62}}]]
    lmap column [wave::read $path 1] {lmap value $column {format %g $value}}
} -result {{0 1e-06 2e-06} {0.6 0.61 0.62}}

test wave-3 {a time that goes back fails} -body {
    wave::read [wave_file back.txt [wave_text {{0 0.6} {1e-6 0.61} {0.5e-6 0.62}}]] 1
} -returnCodes error -match glob -result {wave: waveform file */back.txt line 3: time 5.00000000e-07 goes back from 1.00000000e-06}

test wave-4 {a missing file fails} -body {
    wave::read build/test_runs/wave/no_such.txt 1
} -returnCodes error -result {wave: waveform file build/test_runs/wave/no_such.txt is missing or unreadable}

test wave-5 {a garbled value fails} -body {
    wave::read [wave_file garbled.txt " 0.00000000e+00  6.00000000e-01 \n 1.00000000e-06  6.1000000O-01 \n"] 1
} -returnCodes error -match glob -result {wave: waveform file */garbled.txt line 2: field '6.1000000O-01' is not a number}

test wave-6 {a value of nan fails} -body {
    wave::read [wave_file nan.txt " 0.00000000e+00  6.00000000e-01 \n 1.00000000e-06  nan \n"] 1
} -returnCodes error -match glob -result {wave: waveform file */nan.txt line 2: field 'nan' is not a number}

test wave-7 {a header line of vector names, as wr_vecnames writes, fails} -body {
    wave::read [wave_file header.txt " time v(out) time i(vdd) \n[wave_text {{0 0.6 1e-3} {1e-6 0.61 1e-3}}]"] 2
} -returnCodes error -match glob -result {wave: waveform file */header.txt line 1: field 'time' is not a number}

test wave-8 {one time column for two vectors, as wr_singlescale writes, fails on its field count} -body {
    wave::read [wave_file single.txt " 0.00000000e+00  6.00000000e-01  1.00000000e-03 \n"] 2
} -returnCodes error -match glob -result {wave: waveform file */single.txt line 1 has 3 fields, not 4}

test wave-9 {pairs at different times on one line fail} -body {
    wave::read [wave_file pairs.txt " 0.00000000e+00  6.00000000e-01  1.00000000e-09  1.00000000e-03 \n"] 2
} -returnCodes error -match glob -result {wave: waveform file */pairs.txt line 1 pairs a value with time 1.00000000e-09, not 0.00000000e+00}

test wave-10 {a file of one time point fails} -body {
    wave::read [wave_file one.txt [wave_text {{0 0.6} {0 0.61}}]] 1
} -returnCodes error -match glob -result {wave: waveform file */one.txt holds 1 time point, not two or more}

# ============================================================================
# Crossings and periods
# ============================================================================

test wave-11 {rising crossings are interpolated and falling ones are left out} -body {
    wave::crossings {0 1 2 3 4 5 6} {-1 1 -1 -3 1 2 0} 0
} -result {0.5 3.75}

test wave-12 {a sample on the level counts once, at its own time} -body {
    wave::crossings {0 1 2 3 4} {-1 0 1 -1 0} 0
} -result {1.0 4.0}

# The early sine rises through 0 at 4 us, the late one starts above 0 and
# first rises at 36 us.
test wave-13 {the first crossing is found whether it comes early or late in the first period} -body {
    lmap delay {4e-6 36e-6} {
        lassign [wave_samples 200e-6 0.37e-6 "sin(2 * \$pi * (\$t - $delay) / 40e-6)"] time values
        set crossings [wave::crossings $time $values 0]
        list [wave_us [lindex $crossings 0]] [llength $crossings]
    }
} -result {{4.000 5} {36.000 5}}

test wave-14 {a waveform that never rises through the level fails} -body {
    wave::crossings {0 1 2} {0.5 0.55 0.5} 0.6
} -returnCodes error -result {wave: the waveform never rises through 0.6}

test wave-15 {a period of an offset sine ends at its crossings with twice the amplitude and the offset as mean} -body {
    lassign [wave_samples 200e-6 [expr {$wave_period / 97.3}] {0.6 + 0.3 * sin(2 * $pi * ($t - 10e-6) / 40e-6)}] \
        time values
    set cycles [wave::cycles $time $values 0.6]
    lassign [lindex $cycles 1] start end spread mean
    list [llength $cycles] [wave_us $start] [wave_us $end] [format %.3f $spread] [format %.5f $mean] \
        [format %.3f [wave::amplitude [lindex $cycles 1]]]
} -result {4 50.000 90.000 0.600 0.60000 0.300}

test wave-16 {a single crossing holds no whole period and fails} -body {
    wave::cycles {0 1 2 3} {-1 1 0.5 0.2} 0
} -returnCodes error -result {wave: the waveform rises through 0 once, at 0.5 s, and holds no whole period}

# ============================================================================
# Settled amplitude
# ============================================================================

test wave-17 {the settled amplitude is the mean of the last periods whether they rise or fall} -body {
    list [format %.6f [wave::settled [wave_cycles {0.2 0.5 0.97 0.99 1.0 1.02 1.04}] 5 0.04]] \
        [format %.6f [wave::settled [wave_cycles {0.2 0.5 1.04 1.02 1.0 0.99 0.97}] 5 0.04]]
} -result {1.004000 1.004000}

test wave-18 {the spread of an amplitude that never settles is named alike whether it rises or falls} -body {
    set rising  [catch {wave::settled [wave_cycles {0.2 0.5 0.97 0.99 1.0 1.02 1.04}] 5 0.01} up]
    set falling [catch {wave::settled [wave_cycles {0.2 0.5 1.04 1.02 1.0 0.99 0.97}] 5 0.01} down]
    list $rising $falling [expr {$up eq $down}] $up
} -result {1 1 1 {wave: the amplitude never settles: the last 5 periods spread from 0.97 to 1.04, 3.586% about their mean 1.004, more than 1%}}

test wave-19 {a spread just inside the tolerance settles} -body {
    format %.6f [wave::settled [wave_cycles {0.5 0.9901 1.0 1.0099}] 3 0.01]
} -result 1.000000

test wave-20 {a spread just outside the tolerance never settles} -body {
    wave::settled [wave_cycles {0.5 0.9899 1.0 1.0101}] 3 0.01
} -returnCodes error -result {wave: the amplitude never settles: the last 3 periods spread from 0.9899 to 1.0101, 1.01% about their mean 1, more than 1%}

test wave-21 {fewer periods than the count fails} -body {
    wave::settled [wave_cycles {1.0 1.0}] 3 0.01
} -returnCodes error -result {wave: 2 whole period(s), fewer than the 3 to settle over}

# The last four of 0.94, 1.0, 1.01 and 1.03 average 0.995, and 0.94 lies
# further from it, so the spread is 0.055 / 0.995 = 0.05528. The last four
# of 0.97, 0.99, 1.0 and 1.06 average 1.005, and 1.06 lies further, so the
# spread is 0.055 / 1.005 = 0.05473.
test wave-45 {the spread is the greatest departure from the mean on either side, whether rising or falling} -body {
    lmap amplitudes {{0.5 0.94 1.0 1.01 1.03} {0.5 1.03 1.01 1.0 0.94} {0.5 0.97 0.99 1.0 1.06} {0.5 1.06 1.0 0.99 0.97}} {
        lassign [wave::spread [wave_cycles $amplitudes] 4] mean spread least greatest
        list [format %.4f $mean] [format %.5f $spread] $least $greatest
    }
} -result {{0.9950 0.05528 0.94 1.03} {0.9950 0.05528 0.94 1.03} {1.0050 0.05473 0.97 1.06} {1.0050 0.05473 0.97 1.06}}

test wave-46 {fewer periods than the count, or a count of 0, fails} -body {
    list [catch {wave::spread [wave_cycles {1.0 1.0}] 3} message] $message \
        [catch {wave::spread [wave_cycles {1.0 1.0}] 0} message] $message
} -result {1 {wave: 2 whole period(s), fewer than the 3 to settle over} 1 {wave: period count '0' is not a whole number of 1 or more}}

# ============================================================================
# Frequency
# ============================================================================

test wave-47 {a sine of 40 us period sampled off the period gives 25 kHz over its last 40 periods} -body {
    lassign [wave_samples 2.01e-3 [expr {$wave_period / 63.7}] {sin(2 * $pi * ($t - 3e-6) / 40e-6)}] time values
    set cycles [wave::cycles $time $values 0]
    list [llength $cycles] [expr {abs([wave::frequency $cycles 40] / 25e3 - 1) < 1e-6}]
} -result {50 1}

test wave-48 {fewer whole periods than the count fails} -body {
    wave::frequency [wave_cycles {0.3 0.3}] 3
} -returnCodes error -result {wave: 2 whole period(s), fewer than the 3 to time}

# ============================================================================
# Start-up time
# ============================================================================

# Periods end every 40 us and the ramp starts at 10 us.
test wave-22 {t90 runs to the end of the first period at 0.901 of settled when all later ones stay above 0.9} -body {
    wave_us [wave::t90 [wave_cycles {0.2 0.5 0.901 0.95 1.0 1.0}] 1.0 10e-6]
} -result 110.000

test wave-23 {a period at 0.899 of settled moves t90 to the end of the next one} -body {
    wave_us [wave::t90 [wave_cycles {0.2 0.5 0.899 0.95 1.0 1.0}] 1.0 10e-6]
} -result 150.000

test wave-24 {a period that reaches 0.9 and falls back does not count, in either order} -body {
    list [wave_us [wave::t90 [wave_cycles {0.5 0.95 0.85 0.92 1.0 1.0}] 1.0 10e-6]] \
        [wave_us [wave::t90 [wave_cycles {0.5 0.85 0.95 0.92 1.0 1.0}] 1.0 10e-6]]
} -result {150.000 110.000}

test wave-25 {an amplitude that never reaches 0.9 of settled fails} -body {
    wave::t90 [wave_cycles {0.2 0.5 0.8 0.85 0.89}] 1.0 0
} -returnCodes error -result {wave: the amplitude 0.89 of the last period is below 90% of the settled 1}

test wave-26 {a waveform that never settles gives an error, not a t90} -body {
    lassign [wave_samples 2e-3 0.397e-6 {0.6 + 0.3 * $t / 2e-3 * sin(2 * $pi * $t / 40e-6)}] time values
    set cycles [wave::cycles $time $values 0.6]
    wave::t90 $cycles [wave::settled $cycles 10 0.01] 0
} -returnCodes error -match glob -result {wave: the amplitude never settles: the last 10 periods spread from *}

# The amplitude of a period is the envelope near its middle, so t90 ends
# the period whose middle first passes tau ln 10 = 575.6 us after the
# start at 50 us. That middle is 580 us, 0.9017 of settled, and the period
# ends at 600 us, 24.4 us after tau ln 10.
test wave-27 {t90 of the envelope A (1 - exp(-t/tau)) is within one period after tau ln 10} -body {
    set tau 250e-6
    lassign [wave_samples 4e-3 [expr {$wave_period / 100.3}] \
        {0.6 + ($t < 50e-6 ? 0 : 0.3 * (1 - exp(-($t - 50e-6) / 250e-6))) * sin(2 * $pi * ($t - 50e-6) / 40e-6)}] \
        time values
    set cycles [wave::cycles $time $values 0.6]
    set t90    [wave::t90 $cycles [wave::settled $cycles 10 0.005] 50e-6]
    set lag    [expr {$t90 - $tau * log(10)}]
    list [wave_us $t90] [expr {$lag > 0 && $lag < $wave_period}]
} -result {600.000 1}

# ============================================================================
# Settling time
# ============================================================================

# Periods end every 40 us and the ramp starts at 10 us, so the third
# period ends 110 us after it.
test wave-49 {settle runs to the end of the first period at 2% of settled, above or below, when all later ones stay inside} -body {
    list [wave_us [wave::settle [wave_cycles {0.5 0.9 1.02 0.99 1.0 1.0}] 1.0 0.02 10e-6]] \
        [wave_us [wave::settle [wave_cycles {0.5 0.9 0.98 1.01 1.0 1.0}] 1.0 0.02 10e-6]]
} -result {110.000 110.000}

test wave-50 {a period at 2.0001% of settled, above or below, moves settle to the end of the next one} -body {
    list [wave_us [wave::settle [wave_cycles {0.5 0.9 1.020001 0.99 1.0 1.0}] 1.0 0.02 10e-6]] \
        [wave_us [wave::settle [wave_cycles {0.5 0.9 0.979999 1.01 1.0 1.0}] 1.0 0.02 10e-6]]
} -result {150.000 150.000}

test wave-51 {an envelope whose last period lies outside the band, above or below, fails with its figures} -body {
    list [catch {wave::settle [wave_cycles {0.5 0.9 1.0 1.0 1.03}] 1.0 0.02 0} message] $message \
        [catch {wave::settle [wave_cycles {0.5 0.9 1.0 1.0 0.97}] 1.0 0.02 0} message] $message
} -result {1 {wave: the amplitude 1.03 of the last period lies outside 2% of the settled 1} 1 {wave: the amplitude 0.97 of the last period lies outside 2% of the settled 1}}

# Each envelope enters the band at the second period, leaves it at the
# third and fifth, and comes back for good at the sixth, which ends 230 us
# after the start.
test wave-52 {an envelope that overshoots or rings is settled only at its last re-entry, in either order} -body {
    list [wave_us [wave::settle [wave_cycles {0.5 1.0 1.05 0.99 0.96 1.01 1.0 1.0}] 1.0 0.02 10e-6]] \
        [wave_us [wave::settle [wave_cycles {0.5 1.0 0.95 0.99 1.04 1.01 1.0 1.0}] 1.0 0.02 10e-6]]
} -result {230.000 230.000}

test wave-53 {no period, a settled amplitude of 0, a garbled tolerance or start, or a start after the settling each fail} -body {
    lmap {amplitudes settled tolerance start} {
        {}        1.0 0.02 0
        {1.0 1.0} 0   0.02 0
        {1.0 1.0} 1.0 0.O2 0
        {1.0 1.0} 1.0 0.02 {}
        {1.0 1.0} 1.0 0.02 40e-6
    } {
        catch {wave::settle [wave_cycles $amplitudes] $settled $tolerance $start} message
        set message
    }
} -result {{wave: no whole period to time the settling over} {wave: settled amplitude '0' is not a positive number} {wave: tolerance '0.O2' is not a positive number} {wave: start time '' is not a number} {wave: the period that settles within 2% of the settled amplitude ends at 4e-5 s, not after the start at 40e-6 s}}

# A wrdata file of the osc bench, of time, OUT - VCM, INN - VCM, the supply
# current and VCM, and the time of its last line, where the step is put.
# OUT - VCM is a sine of 40 us period that rises through 0 at 3 us and
# every 40 us after, with the given amplitude in each period from there.
# The first amplitude also holds before 3 us, the last for 5 us after the
# last period.
proc wave_osc_file {name amplitudes} {
    set stop [expr {8e-6 + [llength $amplitudes] * $::wave_period}]
    set rows {}
    set pi   [expr {acos(-1)}]
    for {set index 0} {$index * $::wave_period / 100.3 <= $stop} {incr index} {
        set t      [expr {$index * $::wave_period / 100.3}]
        set period [expr {max(0, min([llength $amplitudes] - 1, int(floor(($t - 3e-6) / $::wave_period))))}]
        set out    [expr {[lindex $amplitudes $period] * sin(2 * $pi * ($t - 3e-6) / $::wave_period)}]
        lappend rows [list $t $out [expr {$out / 3}] [expr {0.5e-6 + 0.1e-6 * sin(4 * $pi * $t / $::wave_period)}] 0.6]
    }
    return [list [wave_file $name [wave_text $rows]] [lindex $rows end 0]]
}

# Sixty periods, the first nine rising, the other 51 of 0.3. Of the rising
# ones, 0.28 is the first at 90% or more and ends at 243 us. Then 0.32 and
# 0.31 lie outside 2% of 0.3 and 0.295 inside it, and the first period of
# 0.3, after 0.31, ends at 403 us. The last one of 0.31 in the second file
# lies 3.2% above the mean of the last 25, 0.3004, which the spread of 5%
# allows and the band of 2% does not.
set wave_rise {0.02 0.05 0.1 0.16 0.22 0.28 0.32 0.295 0.31}

test wave-54 {osc::measure gives settle from the end of the period that enters 2% for good} -body {
    lassign [wave_osc_file osc_settle.txt [list {*}$wave_rise {*}[lrepeat 51 0.3]]] path stop
    set result [osc::measure $path $stop $stop]
    list [format %.4f [expr {1e3 * [dict get $result t90]}]] [format %.4f [expr {1e3 * [dict get $result settle]}]] \
        [lsearch -inline [osc::figures $result] settle_ms*] [osc::judge $result]
} -result {0.2430 0.4030 {settle_ms = 0.4030} {}}

test wave-55 {a last period outside 2% leaves settle out, keeps the other figures and fails the run} -body {
    lassign [wave_osc_file osc_unsettled.txt [list {*}$wave_rise {*}[lrepeat 50 0.3] 0.31]] path stop
    set result [osc::measure $path $stop $stop]
    list [dict exists $result settle] [lmap key {t90 freq idd thd out_dc inn_dc} {dict exists $result $key}] \
        [lsearch -all -inline [osc::figures $result] settle_ms*] [osc::judge $result]
} -match glob -result {0 {1 1 1 1 1 1} {} {{wave: the amplitude 0.309* of the last period lies outside 2% of the settled 0.300*}}}

test wave-56 {a missing or a truncated waveform file fails osc::measure} -body {
    list [catch {osc::measure tests/cases/osc_missing.txt 2.4e-3 2.4e-3} message] $message \
        [catch {osc::measure tests/cases/osc_truncated.txt 2.4e-3 2.4e-3} message] $message
} -result {1 {wave: waveform file tests/cases/osc_missing.txt is missing or unreadable} 1 {wave: waveform file tests/cases/osc_truncated.txt line 4 has 5 fields, not 8}}

# By a hand calculation of the envelope 0.3 (1 + 0.08 exp(-t / 1 ms)
# cos(2 pi 400 t)) at the peak of each period, the periods lie outside 2%
# of 0.3 up to 0.48 ms, inside it up to 0.88 ms, outside again up to 1.36
# ms and inside from then on, so the first period of the last run inside
# ends at 1.4 ms. One settle comes from ngspice's own peak of each
# period, the other from the waveform it writes. Peak k is taken from 40 k
# to 40 (k + 1) us, so the period after it ends at 40 (k + 2) us.
test wave-57 {settle of an ngspice run agrees within a period with the one from ngspice's own peaks} -body {
    set lines {
        "b1 out 0 v = 0.3 * (1 + 0.08 * exp(-time / 1e-3) * cos(2 * pi * 400 * time)) * sin(2 * pi * 25e3 * time)"
        "r1 out 0 1k"
        ".control"
        "tran 0.5u 10m 0 0.5u"
        "wrdata wave.txt v(out)"
    }
    set names {}
    for {set k 0} {$k < 250} {incr k} {
        lappend lines [format "meas tran pk%d max v(out) from=%gu to=%gu" $k [expr {40 * $k}] [expr {40 * ($k + 1)}]]
        lappend lines "echo \"peak_$k = \$&pk$k\""
        lappend names peak_$k
    }
    lappend lines ".endc"
    set values [ngspice::run wave_settle [join $lines "\n"] $names -title "settle check"]

    # from ngspice's peaks
    set peaks   [lmap name $names {dict get $values $name}]
    set settled [math::statistics::mean [lrange $peaks end-24 end]]
    set spice   $wave_period
    for {set k 0} {$k < [llength $peaks]} {incr k} {
        if {abs([lindex $peaks $k] - $settled) > 0.02 * $settled} {
            set spice [expr {($k + 2) * $wave_period}]
        }
    }

    # from the waveform
    lassign [wave::read [file join $ngspice::root wave_settle wave.txt] 1] time values
    set cycles [wave::cycles $time $values 0]
    set ours   [wave::settle $cycles [lindex [wave::spread $cycles 25] 0] 0.02 0]
    list [format %.0f [expr {$ours * 1e6}]] [format %.0f [expr {$spice * 1e6}]] \
        [expr {abs($ours - $spice) <= $wave_period}]
} -result {1400 1400 1}

# ============================================================================
# Supply current
# ============================================================================

test wave-28 {a current of 1 mA DC and a 0.5 mA sine averages to the DC over whole periods} -body {
    lassign [wave_samples 400e-6 [expr {$wave_period / 63.7}] {0.6 + 0.3 * sin(2 * $pi * $t / 40e-6)}] time output
    lassign [wave_samples 400e-6 [expr {$wave_period / 63.7}] {1e-3 + 0.5e-3 * sin(2 * $pi * $t / 40e-6 + 1)}] - current
    format %.5f [expr {1e3 * [wave::average $time $current [wave::crossings $time $output 0.6] 0 400e-6]}]
} -result 1.00000

test wave-29 {a half-wave current of 2 mA peak averages to 2 mA over pi} -body {
    lassign [wave_samples 400e-6 [expr {$wave_period / 63.7}] {0.6 + 0.3 * sin(2 * $pi * $t / 40e-6)}] time output
    lassign [wave_samples 400e-6 [expr {$wave_period / 63.7}] {max(0, 2e-3 * sin(2 * $pi * $t / 40e-6))}] - current
    set average [wave::average $time $current [wave::crossings $time $output 0.6] 0 400e-6]
    list [format %.4f [expr {1e3 * $average}]] [format %.4f [expr {2 / acos(-1)}]]
} -result {0.6366 0.6366}

# A current equal to the time averages to the middle of the periods it
# is taken over, here from 50 to 130 us.
test wave-30 {the average runs from the first to the last crossing in the window, in either order} -body {
    set time    {0 200e-6}
    set current {0 200e-6}
    list [wave_us [wave::average $time $current {10e-6 50e-6 90e-6 130e-6 170e-6} 20e-6 140e-6]] \
        [wave_us [wave::average $time $current {170e-6 130e-6 90e-6 50e-6 10e-6} 20e-6 140e-6]]
} -result {90.000 90.000}

test wave-31 {a window of exactly one period averages} -body {
    lassign [wave_samples 200e-6 [expr {$wave_period / 63.7}] {0.6 + 0.3 * sin(2 * $pi * $t / 40e-6)}] time output
    set crossings [wave::crossings $time $output 0.6]
    format %.4f [wave::average $time $output $crossings [lindex $crossings 1] [lindex $crossings 2]]
} -result 0.6000

test wave-32 {a window of 0.99 period fails} -body {
    lassign [wave_samples 200e-6 [expr {$wave_period / 63.7}] {0.6 + 0.3 * sin(2 * $pi * $t / 40e-6)}] time output
    set crossings [wave::crossings $time $output 0.6]
    set from      [lindex $crossings 1]
    wave::average $time $output $crossings $from [expr {$from + 0.99 * $wave_period}]
} -returnCodes error -match glob -result {wave: 1 crossing(s) from * to * s, fewer than one whole period}

# ============================================================================
# Distortion
# ============================================================================

# THD = sqrt(3^2 + 1^2) = 3.1623%, taken over 5 periods sampled 137.3
# times a period.
test wave-33 {a sine with 3% second and 1% third harmonic has a THD of 3.162%} -body {
    lassign [wave_samples 400e-6 [expr {$wave_period / 137.3}] \
        {sin(2 * $pi * $t / 40e-6) + 0.03 * sin(4 * $pi * $t / 40e-6 + 0.4) + 0.01 * sin(6 * $pi * $t / 40e-6 + 1.1)}] \
        time values
    set crossings [wave::crossings $time $values 0]
    set result    [wave::thd $time $values [lindex $crossings 1] [lindex $crossings 6] 5 10]
    list [expr {abs([dict get $result thd] - sqrt(10)) < 0.01}] [format %.2f [dict get $result thd]] \
        [format %.3f [dict get $result amplitude]]
} -result {1 3.16 1.000}

test wave-34 {a pure sine has a THD below 0.01%} -body {
    lassign [wave_samples 400e-6 [expr {$wave_period / 137.3}] {0.6 + 0.3 * sin(2 * $pi * $t / 40e-6)}] time values
    set crossings [wave::crossings $time $values 0.6]
    set result    [wave::thd $time $values [lindex $crossings 1] [lindex $crossings 6] 5 10]
    list [expr {[dict get $result thd] < 0.01}] [format %.3f [dict get $result amplitude]]
} -result {1 0.300}

test wave-35 {a harmonic above half the grid fails} -body {
    lassign [wave_samples 400e-6 [expr {$wave_period / 137.3}] {sin(2 * $pi * $t / 40e-6)}] time values
    set crossings [wave::crossings $time $values 0]
    wave::thd $time $values [lindex $crossings 0] [lindex $crossings end] 9 200
} -returnCodes error -result {wave: harmonic 200 of 9 periods lies at or above half the 2048 points of the grid}

# Three series sources make 1 V at 25 kHz with 2% second and 1% third
# harmonic, so THD = sqrt(2^2 + 1^2) = 2.236%. ngspice takes its THD over
# the last period, wave::thd over the last 5 whole periods between rising
# crossings.
test wave-36 {THD of an ngspice run agrees with ngspice's own fourier, a second computation} -body {
    set body [join {
        "v1 x a sin(0 1 25k)"
        "v2 a b sin(0 0.02 50k)"
        "v3 b 0 sin(0 0.01 75k)"
        "r1 x 0 1k"
        ".control"
        "tran 0.1u 400u 0 0.1u"
        "wrdata wave.txt v(x)"
        "fourier 25e3 v(x)"
        ".endc"
    } "\n"]
    ngspice::run wave_fourier $body {} -title "fourier check"
    set folder [file join $ngspice::root wave_fourier]
    set channel [open [file join $folder run.log] r]
    set log [read $channel]
    close $channel
    if {[regexp -all {THD:} $log] != 1 || ![regexp {THD:\s*(\S+)\s*%} $log -> spice]} {
        error "the log of $folder holds no single THD line"
    }
    lassign [wave::read [file join $folder wave.txt] 1] time values
    set crossings [wave::crossings $time $values 0]
    set ours [dict get [wave::thd $time $values [lindex $crossings end-5] [lindex $crossings end] 5 10] thd]
    list [expr {abs($ours - $spice) < 0.05}] [expr {abs($ours - sqrt(5)) < 0.05}] \
        [expr {abs($spice - sqrt(5)) < 0.05}]
} -result {1 1 1}

# ============================================================================
# Stop detection
# ============================================================================

# Ten periods of 0.3 before the step at 390 us, then the given ones.
proc wave_after {amplitudes} {
    return [wave_cycles [list {*}[lrepeat 10 0.3] {*}$amplitudes]]
}

# Step ratio of the periods of wave_after, on a flat waveform that ends 10
# us after the last of them.
proc wave_ratio {amplitudes} {
    set cycles [wave_after $amplitudes]
    set stop   [expr {[lindex $cycles end 1] + 10e-6}]
    return [wave::step_ratio [list 0 $stop] {0.6 0.6} $cycles 390e-6 $stop 0.3 $::wave_period]
}

test wave-37 {an oscillation that goes on after the step at 0.8 of its amplitude gives 0.8} -body {
    lassign [wave_samples 1.01e-3 [expr {$wave_period / 1000.3}] \
        {0.6 + ($t < 400e-6 ? 0.3 : 0.24) * sin(2 * $pi * $t / 40e-6)}] time values
    format %.4f [wave::step_ratio $time $values [wave::cycles $time $values 0.6] 390e-6 [lindex $time end] \
        0.3 $wave_period]
} -result 0.8000

test wave-38 {amplitudes of 0.501 and 0.499 of the reference after the step give those ratios} -body {
    list [format %.4f [wave_ratio [list {*}[lrepeat 12 0.24] 0.1503 0.1503]]] \
        [format %.4f [wave_ratio [list {*}[lrepeat 12 0.24] 0.1497 0.1497]]]
} -result {0.5010 0.4990}

test wave-39 {unequal amplitudes after the step give the least, in either order} -body {
    list [format %.4f [wave_ratio {0.27 0.24 0.21}]] [format %.4f [wave_ratio {0.21 0.24 0.27}]]
} -result {0.7000 0.7000}

# A hand calculation from the envelope 0.3 exp(-(t - 400 us) / 3 ms): the
# least period is the last whole one, 1560 to 1600 us, whose peak at 1570
# us and trough at 1590 us give (exp(-0.39) + exp(-0.39667)) / 2 = 0.6748
# of the reference. The 10 us after it are less than two periods.
test wave-40 {a slow decay gives the amplitude of its least period over the reference} -body {
    lassign [wave_samples 1.61e-3 [expr {$wave_period / 1000.3}] \
        {0.6 + 0.3 * ($t < 400e-6 ? 1 : exp(-($t - 400e-6) / 3e-3)) * sin(2 * $pi * $t / 40e-6)}] time values
    format %.4f [wave::step_ratio $time $values [wave::cycles $time $values 0.6] 390e-6 [lindex $time end] \
        0.3 $wave_period]
} -result 0.6748

# The oscillation that stops at 520 us leaves 480 us of flat tail. The
# running one ends 5 us after its last crossing, a stretch that would give
# sin(45 deg) / 2 = 0.354 of the reference if it were counted.
test wave-41 {an oscillation that stops gives its flat tail, a running one's last part period is not counted} -body {
    lmap {stop envelope} {1e-3 {$t < 520e-6 ? 0.3 : 0} 1.005e-3 0.3} {
        lassign [wave_samples $stop [expr {$wave_period / 1000.3}] \
            "0.6 + ($envelope) * sin(2 * \$pi * \$t / 40e-6)"] time values
        format %.4f [wave::step_ratio $time $values [wave::cycles $time $values 0.6] 390e-6 [lindex $time end] \
            0.3 $wave_period]
    }
} -result {0.0000 1.0000}

test wave-42 {a window after the step with no whole period and less than two periods fails} -body {
    wave::step_ratio {0 460e-6} {0.6 0.6} [wave_after {}] 390e-6 460e-6 0.3 $wave_period
} -returnCodes error -result {wave: from the step at 0.00039 s to the end at 0.00046 s there is no whole period and less than two periods of 4e-05 s}

test wave-43 {a waveform that ends before the step fails} -body {
    wave::step_ratio {0 380e-6} {0.6 0.6} [wave_after {}] 390e-6 380e-6 0.3 $wave_period
} -returnCodes error -result {wave: the waveform end 380e-6 s is not after the step at 390e-6 s}

test wave-44 {a missing or garbled number fails} -body {
    lmap {after reference period} {{} 0.3 40e-6 390e-6 0.3O 40e-6 390e-6 0.3 nan} {
        catch {wave::step_ratio {0 1010e-6} {0.6 0.6} [wave_after [lrepeat 15 0.3]] $after 1010e-6 \
            $reference $period} message
        set message
    }
} -result {{wave: step time '' is not a number} {wave: reference amplitude '0.3O' is not a positive number} {wave: period 'nan' is not a positive number}}
