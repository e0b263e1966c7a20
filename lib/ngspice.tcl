# ----------------------------------------------------------------------------
# ngspice.tcl   ngspice runner with kit corners
# ----------------------------------------------------------------------------

package provide alosize::ngspice 1.0

namespace eval ngspice {
    variable kit     ihp-sg13g2
    variable root    build/run
    variable program ngspice

    # lines of a log that void its results
    variable errors {
        {^\s*(Error|ERROR|Fatal|FATAL)\b}
        {^\s*error:}
        {simulation\(s\) aborted}
        {interrupted due to error}
        {Timestep too small}
        {no such command}
        {is not a valid .* line, ignored}
        {^\s*Undefined parameter}
        {Unable to open input file}
        {could not find a valid modelname}
        {^\s*Too (few|many) parameters for subcircuit}
        {\.?meas(ure)?\s+\S+\s+\S+.*failed!}
        {no such vector}
        {source stepping failed}
    }
}

# ============================================================================
# Kit files
# ============================================================================

proc ngspice::models {} {
    variable kit
    if {![info exists ::env(PDK_ROOT)]} {
        error "ngspice: PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) $kit libs.tech ngspice models]
}

proc ngspice::spiceinit {} {
    variable kit
    if {![info exists ::env(PDK_ROOT)]} {
        error "ngspice: PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
}

# ============================================================================
# Corner header
# ============================================================================

# The corner is a dict with process, temp and vdd, and res and cap for the
# passive corners. A seed selects the mismatch sections and draws a sample.
proc ngspice::header {corner {seed ""}} {
    foreach key {process temp vdd} {
        if {![dict exists $corner $key]} {
            error "ngspice: the corner has no $key"
        }
    }
    set process [dict get $corner process]
    if {$process ni {tt ss ff sf fs}} {
        error "ngspice: no MOS corner $process"
    }
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]
    foreach {part value} [list res $res cap $cap] {
        if {$value ni {typ bcs wcs}} {
            error "ngspice: no $part corner $value"
        }
    }

    set end ""
    if {$seed ne ""} {
        if {![string is integer -strict $seed] || $seed < 1} {
            error "ngspice: seed $seed is not a whole number of 1 or more"
        }
        set end _mismatch
    }
    set folder [models]
    set lines [list \
        ".lib $folder/cornerMOSlv.lib mos_$process$end" \
        ".lib $folder/cornerMOShv.lib mos_$process$end" \
        ".lib $folder/cornerRES.lib res_$res$end" \
        ".lib $folder/cornerCAP.lib cap_$cap$end"]
    if {$seed ne ""} {
        lappend lines ".option seed=$seed"
    }
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    return [join $lines "\n"]
}

# ============================================================================
# Run
# ============================================================================

# Runs one deck in its own folder under the run root and returns a dict of
# the expected values. The body holds the circuit and one .control block.
proc ngspice::run {name body expect args} {
    set folder [prepare $name $body $args]
    set here [pwd]
    set saved [expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}]
    set ::env(PDK) ihp-sg13g2
    cd $folder
    set failed [catch {exec $ngspice::program -b deck.sp >& run.log} message details]
    cd $here
    set ::env(PDK) $saved
    set status ""
    if {$failed} {
        set code [dict get $details -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? "exit status [lindex $code 2]" : $message}]
    }
    return [collect $folder $expect $status]
}

# Runs a list of decks, each {name body expect options}, with at most jobs
# runs at once, and returns their value dicts in the order given. The first
# failed run fails the batch once every started run has ended.
proc ngspice::batch {runs jobs} {
    variable program
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "ngspice: '$jobs' is not a count of parallel runs"
    }
    variable status  [dict create]
    variable said
    array unset said
    set folders {}
    foreach item $runs {
        if {[llength $item] != 4} {
            error "ngspice: a batch entry needs a name, a body, the expected names and options"
        }
        lassign $item name body - options
        set folder [prepare $name $body $options]
        if {$folder in $folders} {
            error "ngspice: the batch names run $name twice"
        }
        lappend folders $folder
    }
    set saved [expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}]
    set ::env(PDK) ihp-sg13g2
    set next 0
    set running 0
    while {$next < [llength $folders] || $running > 0} {
        while {$running < $jobs && $next < [llength $folders]} {
            set folder [lindex $folders $next]
            set channel [open "|[list sh -c {cd "$1" && "$2" -b deck.sp > run.log 2>&1; echo "exit $?"} sh $folder $program]" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list ngspice::ended $channel $folder]
            incr next
            incr running
        }
        vwait ngspice::status
        set running [expr {$next - [dict size $status]}]
    }
    set ::env(PDK) $saved
    set results {}
    set first ""
    foreach item $runs folder $folders {
        if {[catch {collect $folder [lindex $item 2] [dict get $status $folder]} values]} {
            if {$first eq ""} {
                set first $values
            }
            continue
        }
        lappend results $values
    }
    if {$first ne ""} {
        error $first
    }
    return $results
}

# The shell reports the exit of ngspice on its own output, which stays open
# until ngspice ends, so the close does not wait for a running child.
proc ngspice::ended {channel folder} {
    variable status
    variable said
    append said($folder) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    set text [string trim $said($folder)]
    unset said($folder)
    if {![regexp {^exit (\d+)$} $text -> code]} {
        set result "no exit status ($text)"
    } elseif {$code != 0} {
        set result "exit status $code"
    } else {
        set result ""
    }
    dict set status $folder $result
}

# Makes the run folder with its deck and the kit's .spiceinit.
proc ngspice::prepare {name body arguments} {
    variable root
    set options [dict merge {-corner {} -seed {} -header {} -title {alosize run}} $arguments]
    if {![regexp {^[\w.-]+$} $name]} {
        error "ngspice: run name '$name' is not a plain word"
    }
    set folder [file normalize [file join $root $name]]
    file delete -force $folder
    file mkdir $folder

    set init [spiceinit]
    if {![file readable $init]} {
        error "ngspice: run $folder: the kit's .spiceinit is missing ($init)"
    }
    file copy -force $init [file join $folder .spiceinit]

    if {[dict get $options -header] ne ""} {
        if {[dict size [dict get $options -corner]] || [dict get $options -seed] ne ""} {
            error "ngspice: run $name has a header and a corner or seed"
        }
        set deck [deck $body {} {} [dict get $options -title] [dict get $options -header]]
    } else {
        set deck [deck $body [dict get $options -corner] [dict get $options -seed] [dict get $options -title]]
    }
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
    return $folder
}

# Reads the log of a finished run; status is empty for a clean exit.
proc ngspice::collect {folder expect status} {
    set log [file join $folder run.log]
    if {![file exists $log]} {
        error "ngspice: run $folder: no log ($status)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status ne ""} {
        error "ngspice: run $folder: $status"
    }
    set bad [errors $text]
    if {[llength $bad]} {
        error "ngspice: run $folder: [lindex $bad 0]"
    }
    return [values $text $expect $folder]
}

# Inserts the corner header, or a header given whole, and one thread into
# the body.
proc ngspice::deck {body corner seed title {given ""}} {
    if {[regexp -all -line {^\s*\.control\s*$} $body] != 1} {
        error "ngspice: the deck needs exactly one .control block"
    }
    if {$seed ne "" && [dict size $corner] == 0} {
        error "ngspice: a seed needs a corner"
    }
    set header $given
    if {[dict size $corner]} {
        set header [header $corner $seed]
    }
    regsub -line {^\s*\.control\s*$} $body ".control\nset num_threads=1" body
    return "* $title\n$header\n\n$body\n.end\n"
}

# ============================================================================
# Results
# ============================================================================

proc ngspice::errors {text} {
    variable errors
    set found {}
    foreach line [split $text "\n"] {
        foreach pattern $errors {
            if {[regexp -nocase -- $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}

# Each expected name must stand once as 'name = number'.
proc ngspice::values {text expect folder} {
    set result [dict create]
    foreach name $expect {
        set hits [regexp -all -inline -line "^\\s*[quote $name]\\s*=(.*)\$" $text]
        if {[llength $hits] == 0} {
            error "ngspice: run $folder: no value for $name"
        }
        if {[llength $hits] > 2} {
            error "ngspice: run $folder: $name is printed more than once"
        }
        set raw [string trim [lindex $hits 1]]
        if {![string is double -strict $raw]} {
            error "ngspice: run $folder: can't parse '$name = $raw'"
        }
        dict set result $name $raw
    }
    return $result
}

proc ngspice::quote {text} {
    return [regsub -all {[][\\.()*+?{}^$|]} $text {\\&}]
}
