# ----------------------------------------------------------------------------
# bench.test   checks and runs of the amp and bias benches
# ----------------------------------------------------------------------------

set bench_spec  [spec::read spec/wien_osc.tcl]
set bench_table [limits::read signoff/wien_osc.limits.toml]
set bench_size  [size::read build/size/wien_osc.tcl]

# Text of a file.
proc bench_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Writes a text to a file under the run root and returns its path.
proc bench_copy {folder name text} {
    set path [file join build test_runs $folder $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ============================================================================
# Misses
# ============================================================================

test bench-1 {a least figure just below its target is a miss} -body {
    bench::misses {{corner tt pm_deg 44.9}} pm_deg min 45
} -result {{pm_deg = 44.9 at tt, below 45}}

test bench-2 {a least figure at its target passes} -body {
    bench::misses {{corner tt pm_deg 45}} pm_deg min 45
} -result {}

test bench-3 {a greatest figure just past its target is a miss} -body {
    bench::misses {{corner tt start_mv 5.01}} start_mv max 5
} -result {{start_mv = 5.01 at tt, past 5}}

test bench-4 {a greatest figure at its target passes} -body {
    bench::misses {{corner tt start_mv 5}} start_mv max 5
} -result {}

test bench-5 {an unknown sense fails} -body {
    bench::misses {{corner tt pm_deg 50}} pm_deg least 45
} -returnCodes error -result {bench: sense is min or max, not least}

test bench-6 {a garbled value fails} -body {
    bench::misses {{corner tt pm_deg 50} {corner ss_cold pm_deg nan?}} pm_deg min 45
} -returnCodes error -result {bench: pm_deg 'nan?' at ss_cold is not a number}

test bench-7 {a garbled target fails} -body {
    bench::misses {{corner tt pm_deg 50}} pm_deg min 4x
} -returnCodes error -result {bench: target '4x' of pm_deg is not a number}

test bench-8 {a row without the figure fails} -body {
    bench::misses {{corner tt pm_deg 50} {corner ff_hot gain_db 70}} pm_deg min 45
} -returnCodes error -result {bench: the row at ff_hot has no pm_deg}

test bench-9 {no rows fail} -body {
    bench::misses {} pm_deg min 45
} -returnCodes error -result {bench: no rows to check pm_deg on}

test bench-10 {two rows give the same misses in either order} -body {
    set good {corner tt pm_deg 66.7}
    set poor {corner ss_cold pm_deg 40.2}
    list [bench::misses [list $good $poor] pm_deg min 45] [bench::misses [list $poor $good] pm_deg min 45]
} -result {{{pm_deg = 40.2 at ss_cold, below 45}} {{pm_deg = 40.2 at ss_cold, below 45}}}

test bench-11 {two misses are both reported in either order} -body {
    set high {corner ff_hot start_mv 7}
    set low  {corner tt start_mv 6}
    list [lsort [bench::misses [list $high $low] start_mv max 5]] \
        [lsort [bench::misses [list $low $high] start_mv max 5]]
} -result {{{start_mv = 6 at tt, past 5} {start_mv = 7 at ff_hot, past 5}} {{start_mv = 6 at tt, past 5} {start_mv = 7 at ff_hot, past 5}}}

# ============================================================================
# Design targets
# ============================================================================

test bench-12 {a phase margin of 44.9 degrees misses amp.pm_min} -body {
    bench::check amp {{corner tt pm_deg 44.9 gain_db 69}} $bench_spec
} -result {{pm_deg = 44.9 at tt, below 45}}

test bench-13 {a start error just past bias.start_max_mv is a miss} -body {
    bench::check bias {{corner tt start_mv 5.01 i_core_na 30}} $bench_spec
} -result {{start_mv = 5.01 at tt, past 5}}

test bench-14 {a bench without targets fails} -body {
    bench::check osc {{corner tt pm_deg 50}} $bench_spec
} -returnCodes error -result {bench: no targets for osc}

# ============================================================================
# Load parameters
# ============================================================================

test bench-15 {the committed amp bench follows the size file} -body {
    bench::check_loads bench/ac_amp.sp $bench_size
} -result {}

test bench-16 {a changed load parameter is reported} -body {
    set text [string map {c_side=46.010 c_side=46.5} [bench_text bench/ac_amp.sp]]
    bench::check_loads [bench_copy bench_loads_changed ac_amp.sp $text] $bench_size
} -result {{c_side = 46.5 in build/test_runs/bench_loads_changed/ac_amp.sp, wien.c_side = 46.010 in the size file}}

test bench-17 {a bench without its .param line fails} -body {
    set text [regsub -line {^\.param\s.*$} [bench_text bench/ac_amp.sp] ""]
    bench::check_loads [bench_copy bench_loads_unset ac_amp.sp $text] $bench_size
} -returnCodes error -result {bench: build/test_runs/bench_loads_unset/ac_amp.sp has no .param line}

test bench-18 {a bench missing one load parameter fails} -body {
    set text [regsub { cb_side=\S+} [bench_text bench/ac_amp.sp] ""]
    bench::check_loads [bench_copy bench_loads_short ac_amp.sp $text] $bench_size
} -returnCodes error -result {bench: build/test_runs/bench_loads_short/ac_amp.sp sets no cb_side}

test bench-19 {a missing bench file fails} -body {
    bench::check_loads build/test_runs/no_such_bench.sp $bench_size
} -returnCodes error -result {bench: no bench at build/test_runs/no_such_bench.sp}

# ============================================================================
# Runs
# ============================================================================

test bench-20 {an unknown bench fails} -body {
    bench::entry osc
} -returnCodes error -result {bench: no bench osc (known: amp, bias, vx)}

set bench_amp [lindex [bench::sweep amp $bench_table {tt} netlist] 0]

# The Miller node carries the capacitance of XM2, XM4 and XM6 besides Cc,
# so the measured product sits a little below gm1 / (2 pi Cc).
test bench-21 {GBW agrees with gm1 / (2 pi Cc) at tt} -body {
    set cc [lindex [passive::cmim_run bench_cc_tt [dict get $bench_size amp.cc_side] \
        [limits::corner $bench_table tt]] 0]
    set hand [expr {[dict get $bench_amp gm1_us] * 1e-6 / (2 * acos(-1) * $cc) / 1e3}]
    expr {abs([dict get $bench_amp gbw_khz] / $hand - 1) < 0.20 ? "agrees" : "bench [dict get $bench_amp gbw_khz], hand $hand"}
} -result agrees

# The operating point of the amp bench's own top level, with gm and gds of
# the two gain devices and the two loads.
proc bench_gain_op {corner} {
    set body [corners::bench bench/ac_amp.sp \
        [lmap cell {wien_ref wien_bias wien_amp} {file join netlist $cell.spice}]]
    set lines {.control op}
    set expect {}
    foreach {device kind} {xm2 pmos xm4 nmos xm6 nmos xm7 pmos} {
        foreach figure {gm gds} {
            lappend lines "let ${figure}_$device = @n.xamp.$device.nsg13_lv_$kind\[$figure\]" \
                "echo \"${figure}_$device = \$&${figure}_$device\""
            lappend expect ${figure}_$device
        }
    }
    lappend lines .endc
    set first [string first .control $body]
    set last  [string first .endc $body]
    set body "[string range $body 0 [expr {$first - 1}]][join $lines "\n"][string range $body [expr {$last + 5}] end]"
    return [ngspice::run bench_gain_op $body $expect -corner $corner]
}

test bench-22 {the DC gain agrees with gm / gds of the two stages at tt} -body {
    set op [bench_gain_op [limits::corner $bench_table tt]]
    dict with op {
        set gain [expr {$gm_xm2 / ($gds_xm2 + $gds_xm4) * $gm_xm6 / ($gds_xm6 + $gds_xm7)}]
    }
    set hand [expr {20 * log10($gain)}]
    expr {abs([dict get $bench_amp gain_db] - $hand) < 3 ? "agrees" : "bench [dict get $bench_amp gain_db] dB, hand $hand dB"}
} -result agrees

# Two-pole hand estimate of the phase margin with the left-half-plane zero
# of Rz = 2 / gm6: PM = 90 - atan(UGF / p2) + atan(UGF / z), p2 = gm6 / CL
# with CL the series Cb and C1 plus Cvar, z = gm6 / Cc. The first stage's
# output capacitance and the Wien arm are left out, so it reads a few
# degrees high; 10 degrees still catches a factor of 2 or a wrong sense.
test bench-25 {the phase margin agrees with a two-pole hand estimate at tt} -body {
    set tt [limits::corner $bench_table tt]
    set op [bench_gain_op $tt]
    lassign [passive::cmim_run bench_pm_caps [list [dict get $bench_size amp.cc_side] \
        [dict get $bench_size load.cb_side] [dict get $bench_size load.leg_side]] $tt] cc cb leg
    set load [expr {$cb * $leg / ($cb + $leg)}]
    set gm6 [dict get $op gm_xm6]
    set ugf [expr {[dict get $bench_amp ugf_khz] * 1e3 * 2 * acos(-1)}]
    set deg [expr {180 / acos(-1)}]
    set hand [expr {90 - atan($ugf / ($gm6 / $load)) * $deg + atan($ugf / ($gm6 / $cc)) * $deg}]
    expr {abs([dict get $bench_amp pm_deg] - $hand) < 10 ? "agrees" : "bench [dict get $bench_amp pm_deg], hand $hand"}
} -result agrees

# A copy of the netlists whose bias cell has no kick device, the only device
# that can pull VBP out of the zero-current state.
proc bench_no_startup {} {
    set folder [file join build test_runs bench_no_startup]
    foreach cell {wien_ref wien_amp} {
        bench_copy bench_no_startup $cell.spice [bench_text netlist/$cell.spice]
    }
    set text [regsub -all -line {^XMNK\s.*\n} [bench_text netlist/wien_bias.spice] ""]
    bench_copy bench_no_startup wien_bias.spice $text
    return $folder
}

# At tt the copy held in the zero-current state leaves it in ngspice without
# the kick device too, so this case fails.
test bench-no-startup {the bias bench catches a cell without its start-up} -body {
    set folder [bench_no_startup]
    set devices [regexp -all -line {^XMNK\s} [bench_text [file join $folder wien_bias.spice]]]
    set row [lindex [bench::sweep bias $bench_table {tt} $folder] 0]
    list $devices [expr {[dict get $row start_mv] > [dict get $bench_spec bias.start_max_mv] ? "caught" : "start_mv [dict get $row start_mv]"}]
} -result {0 caught}

test bench-24 {the bias bench catches a cell without its start-up at ss_cold} -body {
    set folder [bench_no_startup]
    set row [lindex [bench::sweep bias $bench_table {ss_cold} $folder] 0]
    expr {[dict get $row start_mv] > [dict get $bench_spec bias.start_max_mv] ? "caught" : "start_mv [dict get $row start_mv]"}
} -result caught

# The start-up hold device is the divider's bottom device at the same gate
# voltage and four times its length, so it carries about a quarter of the
# divider current.
test bench-23 {the cell current is the two core branches and the start-up hold at tt} -body {
    set tt [limits::corner $bench_table tt]
    set row [lindex [bench::sweep bias $bench_table {tt} netlist] 0]
    set divider [dict get [ngspice::run bench_23_ref [corners::bench bench/ref.sp netlist/wien_ref.spice] \
        i_ref_na -corner $tt] i_ref_na]
    set hold [expr {$divider / [dict get $bench_spec bias.startup_leak_ratio]}]
    set hand [expr {2 * [dict get $row i_core_na] + $hold}]
    expr {abs([dict get $row i_bias_na] / $hand - 1) < 0.03 ? "agrees" : "bench [dict get $row i_bias_na] nA, hand $hand nA"}
} -result agrees
