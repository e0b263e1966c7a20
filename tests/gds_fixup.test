# ----------------------------------------------------------------------------
# gds_fixup.test   resistor layers added to Magic's GDS
# ----------------------------------------------------------------------------

set fixup_runs build/test_runs/gds_fixup
set fixup_python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]

# Exit code and output of a program.
proc fixup_exec {args} {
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

# Magic's GDS of the three resistors, drawn once per run.
proc fixup_resistors {} {
    global fixup_runs
    if {![info exists ::fixup_drawn]} {
        file delete -force $fixup_runs
        set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
        lassign [fixup_exec magic -dnull -noconsole -rcfile $rc \
            tests/cases/gds_fixup_resistors.tcl </dev/null] code output
        if {$code != 0 || ![file exists $fixup_runs/resistors.gds]} {
            error "magic failed: $output"
        }
        set ::fixup_drawn 1
    }
    return $fixup_runs/resistors.gds
}

# Runs gds_fixup.py.
proc fixup {source target} {
    fixup_exec $::fixup_python layout/gds_fixup.py $source $target
}

# Resistor layers by cell, and the layers changed from a first GDS.
proc fixup_check {args} {
    lassign [fixup_exec $::fixup_python tests/cases/gds_fixup_check.py {*}$args] code output
    if {$code != 0} {
        error "gds_fixup_check.py failed: $output"
    }
    return $output
}

# Resistor layers after the fix-up.
proc fixup_fixed {} {
    set raw [fixup_resistors]
    lassign [fixup $raw $::fixup_runs/fixed.gds] code output
    if {$code != 0} {
        error "gds_fixup.py failed: $output"
    }
    return [fixup_check $::fixup_runs/fixed.gds $raw]
}

# Bytes of a file.
proc fixup_bytes {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

# ============================================================================
# Resistors
# ============================================================================

test gds_fixup-1 {Magic writes rhigh and rppd without EXTBlock or nSD} -body {
    fixup_check [fixup_resistors]
} -result {gds_fixup_rhigh {extblock 0 nsd 0} gds_fixup_rppd {extblock 0 nsd 0} gds_fixup_rsil {extblock 1 nsd 0}}

test gds_fixup-2 {the fix-up covers the rhigh and the rppd} -body {
    fixup [fixup_resistors] $fixup_runs/fixed_2.gds
} -result "0 {gds_fixup: 2 rppd or rhigh bodies covered, $fixup_runs/fixed_2.gds written}"

test gds_fixup-3 {EXTBlock covers the rhigh and rppd bodies} -body {
    set report [fixup_fixed]
    list [dict get $report gds_fixup_rhigh extblock] [dict get $report gds_fixup_rppd extblock]
} -result {1 1}

test gds_fixup-4 {nSD covers the rhigh body} -body {
    set report [fixup_fixed]
    list [dict get $report gds_fixup_rhigh nsd] [dict get $report gds_fixup_rhigh changed]
} -result {1 {7/0 111/0}}

test gds_fixup-5 {the rppd takes EXTBlock and no nSD} -body {
    set report [fixup_fixed]
    list [dict get $report gds_fixup_rppd nsd] [dict get $report gds_fixup_rppd changed]
} -result {0 111/0}

test gds_fixup-6 {the rsil is left as Magic drew it} -body {
    dict get [fixup_fixed] gds_fixup_rsil
} -result {extblock 1 nsd 0 changed {}}

# ============================================================================
# Inputs
# ============================================================================

test gds_fixup-7 {a missing input fails} -body {
    fixup_resistors
    list {*}[fixup $fixup_runs/missing.gds $fixup_runs/fixed_7.gds] [file exists $fixup_runs/fixed_7.gds]
} -result "1 {gds_fixup: $fixup_runs/missing.gds does not exist} 0"

test gds_fixup-8 {a garbled input fails} -body {
    fixup_resistors
    set channel [open $fixup_runs/garbled.gds w]
    puts $channel "not a layout"
    close $channel
    list {*}[fixup $fixup_runs/garbled.gds $fixup_runs/fixed_8.gds] [file exists $fixup_runs/fixed_8.gds]
} -match glob -result "1 {gds_fixup: $fixup_runs/garbled.gds is not a readable layout: *} 0"

test gds_fixup-9 {a layout with no resistor is copied unchanged} -body {
    fixup_resistors
    lassign [fixup $fixup_runs/plain.gds $fixup_runs/fixed_9.gds] code output
    list $code $output [expr {[fixup_bytes $fixup_runs/plain.gds] eq [fixup_bytes $fixup_runs/fixed_9.gds]}]
} -result "0 {gds_fixup: 0 rppd or rhigh bodies covered, $fixup_runs/fixed_9.gds written} 1"
