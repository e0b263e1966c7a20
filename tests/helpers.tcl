# ----------------------------------------------------------------------------
# helpers.tcl   shared fixtures of the test files
# ----------------------------------------------------------------------------

# Text of a file under tests/cases.
proc case_text {name} {
    set channel [open [file join $::top tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs a script with PDK_ROOT set to a value, and restores it.
proc with_pdk_root {value script} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $value
    set failed [catch {uplevel 1 $script} result options]
    set ::env(PDK_ROOT) $saved
    return -options $options $result
}

# Text of the committed specification with one key's line replaced, or
# taken out when the value is empty.
proc spec_with {key value} {
    set channel [open [file join $::top spec wien_osc.tcl] r]
    set text [read $channel]
    close $channel
    set line [expr {$value eq "" ? "" : [format "%-24s %s" $key $value]}]
    set count [regsub -line "^[string map {. \\.} $key]\\s.*\$" $text $line edited]
    if {$count != 1} {
        error "spec_with: the specification has no line for $key"
    }
    return $edited
}

# The kit's Python with the klayout module.
set test_python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]

# Exit code and output of a program.
proc program_exec {args} {
    if {![catch {exec {*}$args 2>@1} output details]} {
        return [list 0 $output]
    }
    set code [dict get $details -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        return -options $details $output
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list [lindex $code 2] $output]
}
