# ----------------------------------------------------------------------------
# wave.tcl   waveform measurements of the osc bench
# ----------------------------------------------------------------------------

package provide alosize::wave 1.0
package require math::fourier
package require math::statistics

namespace eval wave {
    variable reach 0.9
    variable grid  1024
    variable slack 1e-9
}

# ============================================================================
# Values
# ============================================================================

# finite decimal number, as written
proc wave::number {value what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || abs(double($value)) == Inf} {
        error "wave: $what '$value' is not a number"
    }
    return $value
}

proc wave::positive {value what} {
    if {[catch {number $value $what}] || $value <= 0} {
        error "wave: $what '$value' is not a positive number"
    }
    return $value
}

# A whole number no smaller than least, returned without leading zeros so
# that expr never reads it as octal.
proc wave::whole {value what least} {
    if {![regexp {^[0-9]+$} $value] || [scan $value %d] < $least} {
        error "wave: $what '$value' is not a whole number of $least or more"
    }
    return [scan $value %d]
}

# equal lengths, rising time
proc wave::series {time values} {
    if {[llength $time] != [llength $values]} {
        error "wave: [llength $time] times against [llength $values] values"
    }
    if {[llength $time] < 2} {
        error "wave: [llength $time] time point(s), not two or more"
    }
    set previous [lindex $time 0]
    foreach t [lrange $time 1 end] {
        if {$t <= $previous} {
            error "wave: time $t does not follow $previous"
        }
        set previous $t
    }
}

# ============================================================================
# Waveform file
# ============================================================================

# Columns of a wrdata file of count vectors: the time, then each vector in
# the order written. Each line holds a time and value pair per vector, with
# the same time in every pair and no header. A time written twice, as
# ngspice can do at a breakpoint once it rounds the time to nine digits,
# keeps its first line. A time that goes back fails.
proc wave::read {path count} {
    set count [whole $count "vector count" 1]
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "wave: waveform file $path is missing or unreadable"
    }
    set text [::read $channel]
    close $channel

    # rows
    if {[string trim $text] eq ""} {
        error "wave: waveform file $path is empty"
    }
    set width   [expr {2 * $count}]
    set time    {}
    set vectors [lrepeat $count {}]
    set number  0
    foreach line [split [string trimright $text "\n"] "\n"] {
        incr number
        set where  "waveform file $path line $number"
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "wave: $where has [llength $fields] fields, not $width"
        }
        foreach field $fields {
            number $field "$where: field"
        }

        # one time a line, rising
        set now [lindex $fields 0]
        foreach {at -} $fields {
            if {$at != $now} {
                error "wave: $where pairs a value with time $at, not $now"
            }
        }
        if {[llength $time]} {
            set previous [lindex $time end]
            if {$now == $previous} {
                continue
            }
            if {$now < $previous} {
                error "wave: $where: time $now goes back from $previous"
            }
        }
        lappend time $now
        set index 0
        foreach {- value} $fields {
            lset vectors $index end+1 $value
            incr index
        }
    }
    if {[llength $time] < 2} {
        error "wave: waveform file $path holds [llength $time] time point, not two or more"
    }
    return [list $time {*}$vectors]
}

# ============================================================================
# Interpolation
# ============================================================================

# linear between samples
proc wave::at {time values t} {
    set index [lsearch -sorted -bisect -real $time $t]
    if {$index < 0 || $t > [lindex $time end]} {
        error "wave: time $t lies outside the waveform, [lindex $time 0] to [lindex $time end] s"
    }
    if {$index == [llength $time] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $time $index]
    set t1 [lindex $time $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / double($t1 - $t0)}]
}

# trapezoid rule, interpolated ends
proc wave::integral {time values from to} {
    set was    $from
    set before [at $time $values $from]
    set after  [at $time $values $to]
    set first  [expr {[lsearch -sorted -bisect -real $time $from] + 1}]
    set last   [lsearch -sorted -bisect -real $time $to]
    set area   0.0
    foreach t [lrange $time $first $last] v [lrange $values $first $last] {
        set area   [expr {$area + ($t - $was) * ($v + $before) / 2.0}]
        set was    $t
        set before $v
    }
    return [expr {$area + ($to - $was) * ($after + $before) / 2.0}]
}

# ============================================================================
# Crossings and periods
# ============================================================================

# Times at which the waveform rises from below level to level or above,
# interpolated linearly between the two samples.
proc wave::crossings {time values level} {
    series $time $values
    number $level level
    set found  {}
    set was    [lindex $time 0]
    set before [lindex $values 0]
    foreach t [lrange $time 1 end] v [lrange $values 1 end] {
        if {$before < $level && $v >= $level} {
            lappend found [expr {$was + ($level - $before) / double($v - $before) * ($t - $was)}]
        }
        set was    $t
        set before $v
    }
    if {[llength $found] == 0} {
        error "wave: the waveform never rises through $level"
    }
    return $found
}

# Whole periods between successive rising crossings of level, each as
# {start end peak_to_peak mean}. The peak-to-peak and the time average
# take the interpolated crossings as the ends of the period.
proc wave::cycles {time values level} {
    set crossings [crossings $time $values $level]
    if {[llength $crossings] < 2} {
        error "wave: the waveform rises through $level once, at [lindex $crossings 0] s, and holds no whole period"
    }
    set cycles {}
    foreach start [lrange $crossings 0 end-1] end [lrange $crossings 1 end] {
        set first  [expr {[lsearch -sorted -bisect -real $time $start] + 1}]
        set last   [lsearch -sorted -bisect -real $time $end]
        set inside [list $level {*}[lrange $values $first $last]]
        set spread [expr {[math::statistics::max $inside] - [math::statistics::min $inside]}]
        set mean   [expr {[integral $time $values $start $end] / ($end - $start)}]
        lappend cycles [list $start $end $spread $mean]
    }
    return $cycles
}

proc wave::amplitude {cycle} {
    if {[llength $cycle] != 4} {
        error "wave: '$cycle' is not a period {start end peak_to_peak mean}"
    }
    return [expr {[lindex $cycle 2] / 2.0}]
}

# ============================================================================
# Amplitude
# ============================================================================

# Mean amplitude of the last count periods and their greatest relative
# departure from it.
proc wave::spread {cycles count} {
    set count [whole $count "period count" 1]
    if {[llength $cycles] < $count} {
        error "wave: [llength $cycles] whole period(s), fewer than the $count to settle over"
    }
    set amplitudes [lmap cycle [lrange $cycles end-[expr {$count - 1}] end] {amplitude $cycle}]
    set mean       [math::statistics::mean $amplitudes]
    set least      [math::statistics::min $amplitudes]
    set greatest   [math::statistics::max $amplitudes]
    return [list $mean [expr {max($greatest - $mean, $mean - $least) / $mean}] $least $greatest]
}

# Mean amplitude of the last count periods, each of which must lie within
# the relative tolerance of that mean.
proc wave::settled {cycles count tolerance} {
    positive $tolerance tolerance
    lassign [spread $cycles $count] mean spread least greatest
    if {$spread > $tolerance} {
        error [format "wave: the amplitude never settles: the last %d periods spread from %.6g to %.6g,\
            %.4g%% about their mean %.6g, more than %.4g%%" \
            $count $least $greatest [expr {100 * $spread}] $mean [expr {100 * $tolerance}]]
    }
    return $mean
}

# Mean frequency of the last count periods, from the first rising crossing
# of the first to the last of the last.
proc wave::frequency {cycles count} {
    set count [whole $count "period count" 1]
    if {[llength $cycles] < $count} {
        error "wave: [llength $cycles] whole period(s), fewer than the $count to time"
    }
    set first [lindex $cycles end-[expr {$count - 1}] 0]
    set last  [lindex $cycles end 1]
    return [expr {$count / ($last - $first)}]
}

# Time from start to the end of the first period of the unbroken run, up
# to the last period, whose amplitudes are all at least 0.9 of settled. The
# end of that period is taken because its amplitude is known only once the
# period is over.
proc wave::t90 {cycles settled start} {
    variable reach
    positive $settled "settled amplitude"
    number $start "start time"
    if {[llength $cycles] == 0} {
        error "wave: no whole period to time the start-up over"
    }

    # last run above 90%
    set amplitudes [lmap cycle $cycles {amplitude $cycle}]
    set bound      [expr {$reach * $settled}]
    if {[lindex $amplitudes end] < $bound} {
        error [format "wave: the amplitude %.6g of the last period is below %g%% of the settled %.6g" \
            [lindex $amplitudes end] [expr {100 * $reach}] $settled]
    }
    set first [llength $amplitudes]
    while {$first > 0 && [lindex $amplitudes $first-1] >= $bound} {
        incr first -1
    }
    set end [lindex $cycles $first 1]
    if {$end <= $start} {
        error "wave: the period that reaches [expr {100 * $reach}]% of the settled amplitude ends at $end s,\
            not after the start at $start s"
    }
    return [expr {$end - $start}]
}

# ============================================================================
# Settling time
# ============================================================================

# Time from start to the end of the first period of the unbroken run, up
# to the last period, whose amplitudes all lie within the relative
# tolerance of settled, the edges of the band included. An amplitude on an
# edge can round to either side of it in binary, so the band is widened by
# slack, one part in 1e9.
proc wave::settle {cycles settled tolerance start} {
    variable slack
    positive $settled "settled amplitude"
    positive $tolerance tolerance
    number $start "start time"
    if {[llength $cycles] == 0} {
        error "wave: no whole period to time the settling over"
    }

    # last run inside the band
    set amplitudes [lmap cycle $cycles {amplitude $cycle}]
    set allowed    [expr {$tolerance * $settled * (1 + $slack)}]
    if {abs([lindex $amplitudes end] - $settled) > $allowed} {
        error [format "wave: the amplitude %.6g of the last period lies outside %g%% of the settled %.6g" \
            [lindex $amplitudes end] [expr {100 * $tolerance}] $settled]
    }
    set first [llength $amplitudes]
    while {$first > 0 && abs([lindex $amplitudes $first-1] - $settled) <= $allowed} {
        incr first -1
    }
    set end [lindex $cycles $first 1]
    if {$end <= $start} {
        error [format "wave: the period that settles within %g%% of the settled amplitude ends at %s s,\
            not after the start at %s s" [expr {100 * $tolerance}] $end $start]
    }
    return [expr {$end - $start}]
}

# ============================================================================
# Supply current
# ============================================================================

# Time average of the waveform over the whole periods between the first
# and the last crossing inside the window from to to. The crossings come
# from another waveform of the same run, the output voltage.
proc wave::average {time values crossings from to} {
    series $time $values
    number $from "window start"
    number $to "window end"
    set inside [lsort -real [lmap crossing $crossings {
        expr {$crossing >= $from && $crossing <= $to ? $crossing : [continue]}
    }]]
    if {[llength $inside] < 2} {
        error "wave: [llength $inside] crossing(s) from $from to $to s, fewer than one whole period"
    }
    set first [lindex $inside 0]
    set last  [lindex $inside end]
    return [expr {[integral $time $values $first $last] / ($last - $first)}]
}

# ============================================================================
# Distortion
# ============================================================================

# Distortion of a window of a whole number of periods, as a dict of thd in
# percent over harmonics 2 to harmonics and the fundamental's amplitude.
# The window is resampled linearly onto a uniform grid of a power of two
# points, at least 1024 and no fewer than the samples it holds, starting
# at start and ending one step before end. Harmonic k then falls on bin k
# times periods.
proc wave::thd {time values start end periods harmonics} {
    variable grid
    series $time $values
    number $start "window start"
    number $end "window end"
    set periods   [whole $periods "period count" 1]
    set harmonics [whole $harmonics "harmonic count" 2]
    if {$end <= $start} {
        error "wave: window end $end s is not after its start $start s"
    }

    # grid
    set held [expr {[lsearch -sorted -bisect -real $time $end] - [lsearch -sorted -bisect -real $time $start]}]
    set points $grid
    while {$points < $held} {
        set points [expr {2 * $points}]
    }
    if {2 * $harmonics * $periods >= $points} {
        error "wave: harmonic $harmonics of $periods periods lies at or above half the $points points of the grid"
    }
    set step [expr {($end - $start) / double($points)}]
    set samples {}
    for {set index 0} {$index < $points} {incr index} {
        lappend samples [at $time $values [expr {$start + $index * $step}]]
    }

    # spectrum
    set spectrum [math::fourier::dft $samples]
    set bins {}
    for {set k 1} {$k <= $harmonics} {incr k} {
        lassign [lindex $spectrum [expr {$k * $periods}]] real imaginary
        lappend bins [expr {hypot($real, $imaginary)}]
    }
    set fundamental [lindex $bins 0]
    if {$fundamental == 0} {
        error "wave: the window from $start to $end s holds no fundamental at $periods periods"
    }

    # harmonics 2 and up
    set power 0.0
    foreach bin [lrange $bins 1 end] {
        set power [expr {$power + $bin ** 2}]
    }
    return [dict create \
        thd       [expr {100 * sqrt($power) / $fundamental}] \
        amplitude [expr {2 * $fundamental / $points}]]
}

# ============================================================================
# Stop detection
# ============================================================================

# Least amplitude after a supply step, over the reference amplitude settled
# before it. It counts every whole period that starts at after or later,
# and the stretch from the end of the last of them, or from after, to
# stop, the end of the waveform, where that stretch lasts two periods or
# more, so that an oscillation that stops gives the amplitude of what is
# left. The period is the one before the step.
proc wave::step_ratio {time values cycles after stop reference period} {
    series $time $values
    number $after "step time"
    number $stop "waveform end"
    positive $reference "reference amplitude"
    positive $period period
    if {$stop <= $after} {
        error "wave: the waveform end $stop s is not after the step at $after s"
    }
    set amplitudes [lmap cycle $cycles {
        expr {[lindex $cycle 0] >= $after ? [amplitude $cycle] : [continue]}
    }]
    set from $after
    foreach cycle $cycles {
        if {[lindex $cycle 0] >= $after} {
            set from [lindex $cycle 1]
        }
    }
    if {$stop - $from >= 2 * $period} {
        set first [expr {[lsearch -sorted -bisect -real $time $from] + 1}]
        set last  [lsearch -sorted -bisect -real $time $stop]
        set inside [list [at $time $values $from] {*}[lrange $values $first $last]]
        lappend amplitudes [expr {([math::statistics::max $inside] - [math::statistics::min $inside]) / 2.0}]
    }
    if {[llength $amplitudes] == 0} {
        error [format "wave: from the step at %.6g s to the end at %.6g s there is no whole period and less than two periods of %.6g s" \
            $after $stop $period]
    }
    return [expr {[tcl::mathfunc::min {*}$amplitudes] / $reference}]
}
