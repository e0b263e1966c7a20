#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# envelope.tcl   slow envelope mode of the INN bias elements
# ----------------------------------------------------------------------------

package require sha256

namespace eval envelope {
    variable study  [file dirname [file normalize [info script]]]
    variable top    [file dirname $study]
    variable root   [file join $study envelope_runs]
    variable report [file join $top doc reports envelope_study.rst]
    variable step   0.5e-6
    variable count  25
    variable reach  0.9
    variable band   0.02
    variable slack  1e-9
    variable margin 4
    variable least  0.5e-3
    variable jobs   2

    # label     checkout  corner   seed  {wien gain vctrl}  stop   stand-in
    variable runs {
        old_tt          old  tt       {}  {51 10 0.81}   40e-3  {}
        old_ss_cold     old  ss_cold  {}  {4 5 0.72}     40e-3  {}
        old_ss_cold_2   old  ss_cold  2   {0 6 0.72}     40e-3  {}
        old_ss_cold_5   old  ss_cold  5   {5 5 0.72}     40e-3  {}
        stand_tt        old  tt       {}  {51 10 0.81}   40e-3  796e6
        stand_ss_cold   old  ss_cold  {}  {4 5 0.72}     40e-3  849e6
        new_tt          new  tt       {}  {50 10 0.81}   16e-3  {}
        new_ss_cold     new  ss_cold  {}  {6 5 0.72}     16e-3  {}
        new_ff_hot      new  ff_hot   {}  {115 28 1.08}  16e-3  {}
    }

    # node and its vector, in the order written
    variable nodes {
        out    {v(out) - v(xdut.vcm)}
        inn    {v(xdut.inn) - v(xdut.vcm)}
        inp    {v(inp_amp) - v(xdut.vcm)}
        vx     {v(xdut.xgain.vx)}
        vcm    {v(xdut.vcm)}
        tap1   {v(tap1)}
        vbp    {v(xdut.vbp)}
        pr_fb  {v(xdut.pr_fb)}
    }
}

# ============================================================================
# Options
# ============================================================================

proc envelope::options {words defaults} {
    set options $defaults
    foreach {key value} $words {
        if {![dict exists $defaults $key]} {
            error "envelope: unknown option $key (known: [join [dict keys $defaults] {, }])"
        }
        dict set options $key $value
    }
    return $options
}

proc envelope::text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc envelope::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# CPU seconds of this process and of its waited children, from the kernel.
proc envelope::cpu {} {
    set text [text /proc/self/stat]
    set fields [split [string trim [string range $text [expr {[string last ")" $text] + 1}] end]]]
    set tick [exec getconf CLK_TCK]
    lassign [lrange $fields 11 14] user system child_user child_system
    return [list [expr {double($user + $system) / $tick}] [expr {double($child_user + $child_system) / $tick}]]
}

# ============================================================================
# Deck
# ============================================================================

proc envelope::names {} {
    variable nodes
    return [dict keys $nodes]
}

# The header that signoff sim gives a command bench, so that a sample draws
# the same devices as the calibrator's run of it: every section of the kit,
# the mismatch sections where there is a seed, and seed 1 otherwise.
proc envelope::header {corner seed} {
    set folder  [ngspice::models]
    set end     [expr {$seed eq "" ? "" : "_mismatch"}]
    set process [dict get $corner process]
    set diode   [expr {$process in {ss ff} ? $process : "tt"}]
    set lines {}
    foreach {file section} [list \
            MOSlv mos_$process$end \
            MOShv mos_$process$end \
            RES   res_[dict get $corner res]$end \
            CAP   cap_[dict get $corner cap]$end \
            HBT   hbt_typ$end \
            DIO   dio_$diode] {
        lappend lines ".lib $folder/corner$file.lib $section"
    }
    lappend lines ".include $folder/sg13g2_bondpad.lib" \
        ".option seed=[expr {$seed eq "" ? 1 : $seed}]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]"
    return [join $lines "\n"]
}

# The netlist with the pseudo-resistor pair from OUT to INN (XR1A, XR1B)
# replaced by an ideal resistor. This element is a study aid and never a
# device of the product.
proc envelope::stand_in {text ohms} {
    set lines [split $text "\n"]
    set found [lsearch -all -regexp -nocase $lines {^\s*XR1[AB]\s}]
    if {[llength $found] != 2} {
        error "envelope: the netlist holds [llength $found] devices named XR1A or XR1B, not two"
    }
    lassign $found first second
    set lines [lreplace $lines $second $second]
    lset lines $first "RSTAND OUT INN $ohms"
    return [join $lines "\n"]
}

# The osc bench's circuit at a point without the supply step, and a
# transient that writes every node of the study.
proc envelope::body {setup point stop} {
    variable step
    variable nodes
    lassign $point wien gain vctrl
    set size [dict get $setup size]
    set vdd  [dict get $setup vdd]
    set circuit [loop::circuit $size [dict get $setup netlist] $vdd [loop::levels $size $wien $gain] \
        [osc::supply $vdd $vdd $stop] $vctrl]
    set lines [list $circuit ".control" "tran $step $stop 0 $step"]
    foreach name [names] vector [dict values $nodes] {
        lappend lines "let e_$name = $vector"
    }
    lappend lines "wrdata envelope.txt [lmap name [names] {string cat e_ $name}]" "echo \"stop_s = $stop\"" ".endc"
    return [join $lines "\n"]
}

# ============================================================================
# Figures
# ============================================================================

# The settling rule of wave::settle, from the checkout's lib where it has
# one; the old checkout has none, so the rule is written here as well.
proc envelope::settle {cycles settled} {
    variable band
    variable slack
    if {[llength [info commands ::wave::settle]]} {
        return [wave::settle $cycles $settled $band 0]
    }
    set amplitudes [lmap cycle $cycles {wave::amplitude $cycle}]
    set allowed [expr {$band * $settled * (1 + $slack)}]
    if {abs([lindex $amplitudes end] - $settled) > $allowed} {
        error [format "envelope: the amplitude %.6g of the last period lies outside %g%% of the settled %.6g" \
            [lindex $amplitudes end] [expr {100 * $band}] $settled]
    }
    set first [llength $amplitudes]
    while {$first > 0 && abs([lindex $amplitudes $first-1] - $settled) <= $allowed} {
        incr first -1
    }
    return [lindex $cycles $first 1]
}

# Extremes {time deviation} of a series of deviations: the largest of each
# run of one sign, above the floor, with neighbours of one sign merged. An
# extreme on the first or last sample is cut off by the window and left out.
proc envelope::extremes {times values floor} {
    if {[llength $values] == 0} {
        return {}
    }
    set found {}
    set last [expr {[llength $values] - 1}]
    set best ""
    set index 0
    foreach t $times v $values {
        if {$best ne "" && ($v >= 0) != ([lindex $best 1] >= 0)} {
            lappend found $best
            set best ""
        }
        if {$best eq "" || abs($v) > abs([lindex $best 1])} {
            set best [list $t $v $index]
        }
        incr index
    }
    lappend found $best
    set kept {}
    foreach item $found {
        lassign $item t v index
        if {abs($v) <= $floor || $index == 0 || $index == $last} {
            continue
        }
        if {[llength $kept] && ($v >= 0) == ([lindex $kept end 1] >= 0)} {
            if {abs($v) > abs([lindex $kept end 1])} {
                lset kept end [list $t $v]
            }
            continue
        }
        lappend kept [list $t $v]
    }
    return $kept
}

# The extremes of a decaying mode: from the largest on, for as long as
# each is smaller than the one before. A start-up overshoot followed by a
# slow drift gives extremes that do not decay, and no mode.
proc envelope::decaying {extremes} {
    set largest 0
    set index 0
    foreach item $extremes {
        if {abs([lindex $item 1]) > abs([lindex $extremes $largest 1])} {
            set largest $index
        }
        incr index
    }
    set kept [lrange $extremes $largest $largest]
    foreach item [lrange $extremes $largest+1 end] {
        if {abs([lindex $item 1]) >= abs([lindex $kept end 1])} {
            break
        }
        lappend kept $item
    }
    return $kept
}

# Period and damping ratio of a mode from its successive extremes, by the
# logarithmic decrement; three extremes at least, one whole period.
proc envelope::mode {extremes} {
    set count [llength $extremes]
    if {$count < 3} {
        return {}
    }
    set first [lindex $extremes 0]
    set last  [lindex $extremes end]
    set period [expr {2 * ([lindex $last 0] - [lindex $first 0]) / ($count - 1)}]
    set decrement [expr {2 * log(abs([lindex $first 1] / [lindex $last 1])) / ($count - 1)}]
    set ratio [expr {$decrement / sqrt(4 * acos(-1) ** 2 + $decrement ** 2)}]
    return [list $period $ratio]
}

# Per-period rows and the figures of one waveform file.
proc envelope::measure {path} {
    variable count
    variable reach
    variable margin
    variable least
    set names [names]
    set columns [wave::read $path [llength $names]]
    set time [lindex $columns 0]
    set cycles [wave::cycles $time [lindex $columns 1] 0]

    # per period
    set periods {}
    foreach cycle $cycles {
        lassign $cycle start end
        set row [list $end [wave::amplitude $cycle]]
        foreach values [lrange $columns 1 end] {
            lappend row [expr {[wave::integral $time $values $start $end] / ($end - $start)}]
        }
        lappend periods $row
    }

    # final state over the last periods
    set figures [dict create periods [llength $cycles]]
    lassign [wave::spread $cycles $count] amplitude spread
    dict set figures amplitude $amplitude
    dict set figures spread $spread
    set tail  [lrange $periods end-[expr {$count - 1}] end]
    set start [lindex $cycles end-[expr {$count - 1}] 0]
    set end   [lindex $cycles end 1]
    foreach name $names values [lrange $columns 1 end] {
        dict set figures final_$name [expr {[wave::integral $time $values $start $end] / ($end - $start)}]
    }

    # start-up and settling
    foreach {key script} {t90 {wave::t90 $cycles $amplitude 0} settle {settle $cycles $amplitude}} {
        if {[catch $script value]} {
            dict set figures $key ""
            dict lappend figures failures $value
        } else {
            dict set figures $key $value
        }
    }
    set from [expr {[dict get $figures t90] eq "" ? 0 : [dict get $figures t90]}]
    set after [lmap row $periods {expr {[lindex $row 0] >= $from ? $row : [continue]}}]

    # swing of each level once the amplitude has grown, and after t90
    set first 0
    while {[lindex $periods $first 1] < $reach * $amplitude} {
        incr first
    }
    set index 2
    foreach name $names {
        foreach key {swing ringing} rows [list [lrange $periods $first end] $after] {
            set means [lmap row $rows {lindex $row $index}]
            dict set figures ${key}_$name [expr {[tcl::mathfunc::max {*}$means] - [tcl::mathfunc::min {*}$means]}]
        }
        incr index
    }

    # mode of the DC level and of the amplitude after t90
    set times [lmap row $after {lindex $row 0}]
    foreach {key index final} [list dc 2 [dict get $figures final_out] amp 1 $amplitude] {
        set deviations [lmap row $after {expr {[lindex $row $index] - $final}}]
        set residue [tcl::mathfunc::max {*}[lmap row $tail {expr {abs([lindex $row $index] - $final)}}]]
        set found [decaying [extremes $times $deviations [expr {max($margin * $residue, $least)}]]]
        dict set figures ${key}_extremes $found
        lassign [mode $found] period ratio
        dict set figures ${key}_period $period
        dict set figures ${key}_ratio $ratio
    }
    return [list $periods $figures]
}

# ============================================================================
# Run
# ============================================================================

# The row of a corner or sample in the calibration table of a checkout,
# by the names of its header, and the commit that wrote the table.
proc envelope::calibration {folder corner seed} {
    set path [file join $folder calib wien_osc.csv]
    set row [dict create written "" fields {}]
    if {![file readable $path]} {
        return $row
    }
    set names {}
    foreach line [split [text $path] "\n"] {
        if {[regexp {^# written by .* at commit (\w+)} $line -> commit]} {
            dict set row written $commit
        } elseif {[string match corner,seed,* $line]} {
            set names [split $line ,]
        } elseif {[llength $names] && [lrange [split $line ,] 0 1] eq [list $corner $seed]} {
            dict set row fields [dict create {*}[concat {*}[lmap name $names value [split $line ,] {list $name $value}]]]
        }
    }
    return $row
}

# Commit, changed tracked files of the inputs, and the hashes of the
# netlist and of the size file of a checkout.
proc envelope::checkout {folder netlist} {
    set commit [exec git -C $folder rev-parse --short HEAD]
    set changed [exec git -C $folder status --porcelain -- lib netlist spec signoff/wien_osc.limits.toml]
    set hash [string range [sha2::sha256 -hex $netlist] 0 11]
    set sized [string range [sha2::sha256 -hex [text [file join $folder build size wien_osc.tcl]]] 0 11]
    return [dict create commit $commit changed [string trim $changed] hash $hash sized $sized]
}

# One transient of a checkout at a corner or sample and a point, with its
# per-period table printed and its summary written beside the waveforms.
proc envelope::run {words} {
    variable root
    set options [options $words {--checkout "" --corner tt --seed "" --point "" --stop 40e-3 --stand-in "" --label ""}]
    set folder [file normalize [dict get $options --checkout]]
    set label [dict get $options --label]
    set point [dict get $options --point]
    set seed [dict get $options --seed]
    set ohms [dict get $options --stand-in]
    if {[llength $point] != 3} {
        error "envelope: --point '$point' is not {wien gain vctrl}"
    }
    if {![regexp {^\w+$} $label]} {
        error "envelope: --label '$label' is not a plain word"
    }

    # checkout's own lib and inputs
    uplevel #0 [list source [file join $folder lib load.tcl]]
    set spec  [spec::read [file join $folder spec wien_osc.tcl]]
    set table [limits::read [file join $folder signoff wien_osc.limits.toml]]
    set size  [size::read [file join $folder build size wien_osc.tcl]]
    set corner [limits::corner $table [dict get $options --corner]]
    set netlist [text [file join $folder netlist wien_osc.spice]]
    set source [checkout $folder $netlist]
    dict set source calibration [calibration $folder [dict get $options --corner] $seed]
    if {$ohms ne ""} {
        set netlist [stand_in $netlist $ohms]
    }
    set setup [loop::setup $spec $table $size [header $corner $seed] $netlist [dict get $corner vdd]]

    # transient
    set ngspice::root $root
    set stop [dict get $options --stop]
    lassign [cpu] - before
    ngspice::run $label [body $setup $point $stop] {stop_s} -header [dict get $setup header] -title "envelope study"
    lassign [cpu] - after
    lassign [measure [file join $root $label envelope.txt]] periods figures
    lassign [cpu] own

    # summary
    set summary [dict merge $source [dict create label $label \
        command [shell [concat tclsh study/envelope.tcl run $words]] folder $folder \
        corner [dict get $options --corner] seed $seed point $point stop $stop stand_in $ohms \
        cpu_ngspice [expr {$after - $before}] cpu_script $own figures $figures periods $periods]]
    write [file join $root $label summary.tcl] $summary
    puts [join [table $periods 1] "\n"]
    puts ""
    puts [join [figures $summary] "\n"]
}

# The per-period table, every nth period, as lines.
proc envelope::table {periods every} {
    set lines [list [format "%6s  %8s  %7s  %8s  %8s  %8s  %7s  %7s  %7s  %7s  %7s" \
        period "end ms" "amp V" "OUT mV" "INN mV" "INP mV" "VX V" "VCM V" "TAP1 V" "VBP V" "PR_FB V"]]
    set number 0
    foreach row $periods {
        incr number
        if {$number % $every} {
            continue
        }
        lassign $row end amplitude out inn inp vx vcm tap1 vbp pr_fb
        lappend lines [format "%6d  %8.4f  %7.4f  %8.2f  %8.3f  %8.3f  %7.4f  %7.4f  %7.4f  %7.4f  %7.4f" $number \
            [expr {$end * 1e3}] $amplitude [expr {$out * 1e3}] [expr {$inn * 1e3}] [expr {$inp * 1e3}] \
            $vx $vcm $tap1 $vbp $pr_fb]
    }
    return $lines
}

# A time in ms, or a dash where it was not measured.
proc envelope::ms {value} {
    if {$value eq ""} {
        return -
    }
    return [format %.3f [expr {$value * 1e3}]]
}

proc envelope::ratio {value} {
    if {$value eq ""} {
        return -
    }
    return [format %.3f $value]
}

# The time from t90 to settle in ms, or a dash.
proc envelope::lag {figures} {
    set t90 [dict get $figures t90]
    set settle [dict get $figures settle]
    if {$t90 eq "" || $settle eq ""} {
        return -
    }
    return [ms [expr {$settle - $t90}]]
}

# A command line as a shell reads it.
proc envelope::shell {words} {
    set quoted {}
    foreach word $words {
        if {![regexp {^[\w./=+-]+$} $word]} {
            set word "\"$word\""
        }
        lappend quoted $word
    }
    return [join $quoted " "]
}

# Figures of one run as name = value lines.
proc envelope::figures {summary} {
    set figures [dict get $summary figures]
    set lines [list \
        "t90_ms = [ms [dict get $figures t90]]" \
        "settle_ms = [ms [dict get $figures settle]]" \
        "settle_minus_t90_ms = [lag $figures]" \
        [format "amp_v = %.5f" [dict get $figures amplitude]] \
        [format "out_dc_mv = %.2f" [expr {1e3 * [dict get $figures final_out]}]] \
        "dc_period_ms = [ms [dict get $figures dc_period]]" \
        "dc_ratio = [ratio [dict get $figures dc_ratio]]" \
        "amp_period_ms = [ms [dict get $figures amp_period]]" \
        "amp_ratio = [ratio [dict get $figures amp_ratio]]" \
        [format "cpu_ngspice_s = %.1f" [dict get $summary cpu_ngspice]] \
        [format "cpu_script_s = %.1f" [dict get $summary cpu_script]]]
    if {[dict exists $figures failures]} {
        lappend lines {*}[lmap failure [dict get $figures failures] {string cat "failure: " $failure}]
    }
    return $lines
}

# ============================================================================
# Every run
# ============================================================================

# Runs of the table as their own processes, because each sources the lib
# of its checkout, at most jobs at once; then the report.
proc envelope::all {words} {
    variable study
    variable root
    variable runs
    variable jobs
    variable report
    variable done
    variable said
    set options [options $words [dict create --old "" --new "" --only "" --jobs $jobs --report $report]]
    foreach key {--old --new} {
        if {![file isdirectory [dict get $options $key]]} {
            error "envelope: $key '[dict get $options $key]' is not a checkout folder"
        }
    }
    set folders [dict create old [file normalize [dict get $options --old]] new [file normalize [dict get $options --new]]]

    # command of each run
    set commands {}
    foreach {label checkout corner seed point stop ohms} $runs {
        if {[dict get $options --only] ne "" && $label ni [dict get $options --only]} {
            continue
        }
        set arguments [list run --checkout [dict get $folders $checkout] --corner $corner --point $point --stop $stop]
        if {$seed ne ""} {
            lappend arguments --seed $seed
        }
        if {$ohms ne ""} {
            lappend arguments --stand-in $ohms
        }
        lappend commands $label [concat $arguments --label $label]
    }

    # at most jobs at once
    set done [dict create]
    array unset said
    set labels [dict keys $commands]
    set next 0
    while {$next < [llength $labels] || [dict size $done] < $next} {
        while {$next - [dict size $done] < [dict get $options --jobs] && $next < [llength $labels]} {
            set label [lindex $labels $next]
            set channel [open "|[list [info nameofexecutable] [file join $study envelope.tcl] {*}[dict get $commands $label]] 2>@1" r]
            fconfigure $channel -blocking 0
            set said($label) ""
            fileevent $channel readable [list envelope::ended $channel $label]
            incr next
        }
        vwait envelope::done
    }
    set failed {}
    foreach label $labels {
        write [file join $root $label output.txt] $said($label)
        if {[dict get $done $label] ne ""} {
            lappend failed "$label: [lindex [split [string trim $said($label)] "\n"] end]"
        }
    }
    report [list --report [dict get $options --report] --command [shell [concat tclsh study/envelope.tcl all $words]]]
    if {[llength $failed]} {
        error "envelope: [llength $failed] run(s) failed: [join $failed {; }]"
    }
}

proc envelope::ended {channel label} {
    variable done
    variable said
    append said($label) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    dict set done $label [expr {[catch {close $channel}] ? "failed" : ""}]
}

# ============================================================================
# Report
# ============================================================================

# An RST simple table of a header and rows, as lines.
proc envelope::grid {header rows} {
    set widths [lmap column $header {string length $column}]
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set format [join [lmap width $widths {format "%%-%ds" $width}] "  "]
    set lines [list $rule [string trimright [format $format {*}$header]] $rule]
    foreach row $rows {
        lappend lines [string trimright [format $format {*}$row]]
    }
    return [concat $lines [list $rule ""]]
}

# Words joined as a list in a sentence.
proc envelope::series {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

proc envelope::section {number title} {
    set heading "$number $title"
    return [list $heading [string repeat - [string length $heading]] ""]
}

# Where a run stands: its corner, and the sample where there is a seed.
proc envelope::where {summary} {
    set seed [dict get $summary seed]
    return [expr {$seed eq "" ? [dict get $summary corner] : "[dict get $summary corner] sample $seed"}]
}

# The element of a run's INN bias.
proc envelope::element {summary kind} {
    if {[dict get $summary stand_in] ne ""} {
        return [format "old, R1 pair as %g MOhm" [expr {[dict get $summary stand_in] / 1e6}]]
    }
    return $kind
}

# The report of every run that left a summary, in the order of the runs.
proc envelope::report {words} {
    variable runs
    variable root
    variable report
    variable count
    variable reach
    variable band
    variable margin
    variable least
    set options [options $words [dict create --report $report --command [shell [concat tclsh study/envelope.tcl report $words]]]]
    set summaries {}
    set kinds {}
    foreach {label checkout - - - - -} $runs {
        set path [file join $root $label summary.tcl]
        if {[file exists $path]} {
            lappend summaries [text $path]
            lappend kinds $checkout
        }
    }
    if {[llength $summaries] == 0} {
        error "envelope: no run has left a summary under $root"
    }

    # checkouts
    set sources [dict create]
    foreach summary $summaries kind $kinds {
        dict set sources $kind [dict filter $summary key commit changed hash sized folder]
    }
    set said {}
    dict for {kind source} $sources {
        set state [expr {[dict get $source changed] eq "" ? "with no change to its lib, netlist, spec or limits files" : \
            "with changes to [join [lmap line [split [dict get $source changed] "\n"] {lindex $line end}] {, }]"}]
        lappend said "The $kind checkout is commit [dict get $source commit] at [dict get $source folder], $state." \
            "Its netlist/wien_osc.spice has the sha256 prefix [dict get $source hash] and its build/size/wien_osc.tcl\
            the prefix [dict get $source sized]."
    }

    set title "Slow envelope mode of the INN bias elements"
    set lines [list [string repeat = [string length $title]] $title [string repeat = [string length $title]] "" \
        "Generated by study/envelope.tcl as \`[dict get $options --command]\`; do not edit." \
        {*}$said ""]

    # design
    lappend lines {*}[section 1 Design] \
        "At commit d0086d8 the DC level of INN is set by two pairs of saturating PMOS pseudo-resistors in" \
        "wien_gain. XR1A and XR1B run from OUT to INN with their gates on the replicas PR_FB and PR_INP, and" \
        "XR2A and XR2B run from INN to VCM. OUT clips from rail to rail, and PR_FB does not follow OUT below" \
        "about 0.28 V, so the R1 pair saturates over part of each period. The pair then rectifies the swing" \
        "and its DC restoring current is limited, which couples the DC loop of OUT to the amplitude loop." \
        "" \
        "At commit 48b52a8 the element is an rhigh low-pass from OUT to OUTF (20 MOhm and 2 pF) and two" \
        "anti-parallel PMOS from OUTF to INN (XDX and XDY) whose gates follow replicas." \
        ""

    # method
    lappend lines {*}[section 2 Method] \
        "The old checkout is a git worktree of commit d0086d8 whose build/size/wien_osc.tcl was made by" \
        "make size in it. The new checkout is the working tree of the project, with its own size file." \
        "" \
        "Each run is the circuit of the osc bench, built by the lib of its own checkout (loop::circuit and" \
        "osc::supply) at its corner or sample and its point {wien gain vctrl}. The supply ramps to the corner's" \
        "value in 100 us and then holds, so there is no supply step. The transient has a largest step of" \
        "0.5 us and runs on one ngspice thread. The header is the one that signoff sim gives a command bench," \
        "with the kit's mismatch sections and the sample's seed for a sample, so that a sample draws the" \
        "same devices as the calibrator's run of it." \
        "" \
        "The stand-in runs replace XR1A and XR1B of the old netlist by one ideal resistor from OUT to INN of" \
        "the pair's small-signal value. This resistor is a study aid in the deck only and never a device of" \
        "the product." \
        "" \
        "A period runs between two rising zero crossings of OUT - VCM. Its amplitude is half its peak-to-peak" \
        "value, and the level of each node is its time average over the period. The figures are defined as" \
        "follows:" \
        "" \
        "- The final amplitude and levels are those of the last $count periods." \
        [format "- t90 is the end of the first period from which every period holds %g%% of the final amplitude." [expr {100 * $reach}]] \
        [format "- settle is the end of the first period from which every period lies within %g%% of it (wave::settle)." [expr {100 * $band}]] \
        "- The mode is read from the extremes of the level of OUT - VCM (DC) and of the amplitude (amp) about" \
        "  their final values after t90. An extreme is the largest deviation of a run of one sign, and it" \
        [format "  counts where it exceeds %g times the greatest deviation of the last %d periods and %g mV." $margin $count [expr {$least * 1e3}]] \
        "  The extremes are taken from the largest on, for as long as each is smaller than the one before." \
        "  The period of the mode is twice their mean spacing, and the damping ratio comes from the" \
        "  logarithmic decrement between the first and the last. Fewer than three extremes give no mode." \
        ""

    # runs
    set rows {}
    set commands {}
    foreach summary $summaries kind $kinds {
        lassign [dict get $summary point] wien gain vctrl
        lappend rows [list [dict get $summary label] [element $summary $kind] [where $summary] $wien $gain $vctrl \
            [format %g [expr {[dict get $summary stop] * 1e3}]] [format %.0f [dict get $summary cpu_ngspice]] \
            [format %.0f [dict get $summary cpu_script]]]
        lappend commands "    [dict get $summary command]"
    }
    lappend lines {*}[section 3 Runs] "The runs are listed below with the CPU time of ngspice and of the script's own measurement." "" \
        {*}[grid {run element where Wien gain "VCTRL V" "stop ms" "ngspice s" "script s"} $rows] \
        "The command of each run is listed below. Each was given from the top of the new checkout." "" "::" "" {*}$commands ""

    # points against the calibration tables
    set rows {}
    set codes {}
    set vctrl {}
    foreach summary $summaries {
        set calibration [dict get $summary calibration]
        set fields [dict get $calibration fields]
        lassign [dict get $summary point] wien gain control
        if {[dict size $fields] == 0} {
            lappend rows [list [dict get $summary label] [dict get $calibration written] - - - - $wien $gain $control]
            continue
        }
        lappend rows [list [dict get $summary label] [dict get $calibration written] [dict get $fields wien_code] \
            [dict get $fields gain_code] [dict get $fields vctrl_v] [dict get $fields status] $wien $gain $control]
        if {[dict get $fields wien_code] != $wien || [dict get $fields gain_code] != $gain} {
            lappend codes [dict get $summary label]
        } elseif {abs([dict get $fields vctrl_v] - $control) > 1e-6} {
            lappend vctrl [dict get $summary label]
        }
    }
    lappend lines "The point of each run is listed below against the row of its corner or sample in the calibration" \
        "table of its checkout (calib/wien_osc.csv), with the commit that wrote that table." "" \
        {*}[grid {run "table of" "table Wien" "table gain" "table VCTRL" status Wien gain "VCTRL V"} $rows]
    if {[llength $vctrl]} {
        lappend lines "Runs [series $vctrl] take the codes of their row with the VCTRL of least loop gain that" \
            "keeps the loop gain at 1.01 or more at every supply, as set for this study." ""
    }
    if {[llength $codes]} {
        lappend lines "Runs [series $codes] take codes that their row does not hold, as set for this study." ""
    }

    # figures
    set rows {}
    set failures {}
    foreach summary $summaries {
        set figures [dict get $summary figures]
        lappend rows [list [dict get $summary label] [ms [dict get $figures t90]] [ms [dict get $figures settle]] [lag $figures] \
            [format %.4f [dict get $figures amplitude]] [format %.1f [expr {1e3 * [dict get $figures final_out]}]] \
            [ms [dict get $figures dc_period]] [ratio [dict get $figures dc_ratio]] [llength [dict get $figures dc_extremes]] \
            [ms [dict get $figures amp_period]] [ratio [dict get $figures amp_ratio]] [llength [dict get $figures amp_extremes]]]
        if {[dict exists $figures failures]} {
            lappend failures {*}[lmap failure [dict get $figures failures] {string cat "- [dict get $summary label]: " $failure}]
        }
    }
    lappend lines {*}[section 4 "Start-up, settling and the mode"] \
        "The figures of each run are listed below. Times are in ms from the start of the supply ramp, the" \
        "final amplitude is in V and the final level of OUT - VCM in mV. The columns n give the count of" \
        "extremes that the mode was read from." "" \
        {*}[grid {run "t90" "settle" "settle - t90" "amp V" "OUT mV" "DC period" "DC damping" "n" "amp period" "amp damping" "n"} $rows]
    if {[llength $failures]} {
        lappend lines "The figures below could not be measured." "" {*}$failures ""
    }
    set ringing [lmap summary $summaries {expr {[dict get $summary figures dc_period] ne "" ? $summary : [continue]}}]
    set quiet [lmap summary $summaries {expr {[dict get $summary figures dc_period] eq "" ? [dict get $summary label] : [continue]}}]
    if {[llength $ringing]} {
        set periods [lmap summary $ringing {dict get $summary figures dc_period}]
        set ratios [lmap summary $ringing {dict get $summary figures dc_ratio}]
        lappend lines [format "The level of OUT - VCM rings in runs %s, with a mode of %.2f to %.2f ms and a damping ratio of\
            %.2f to %.2f." [series [lmap summary $ringing {dict get $summary label}]] \
            [expr {1e3 * [tcl::mathfunc::min {*}$periods]}] [expr {1e3 * [tcl::mathfunc::max {*}$periods]}] \
            [tcl::mathfunc::min {*}$ratios] [tcl::mathfunc::max {*}$ratios]]
    }
    if {[llength $quiet]} {
        lappend lines "No mode is found in runs [series $quiet]."
    }
    lappend lines ""

    # swing
    set header [concat run [lmap name [names] {string toupper $name}]]
    set swings [dict create]
    foreach key {swing ringing} {
        foreach summary $summaries {
            set figures [dict get $summary figures]
            dict lappend swings $key [list [dict get $summary label] {*}[lmap name [names] {format %.1f [expr {1e3 * [dict get $figures ${key}_$name]}]}]]
        }
    }
    lappend lines {*}[section 5 "Swing of the DC levels"] \
        "The swing of a node's level is the greatest less the least of its period averages, in mV, with OUT," \
        "INN and INP taken against VCM. It is listed below over the run, from the first period that reaches" \
        [format "%g%% of the final amplitude to the end." [expr {100 * $reach}]] "" \
        {*}[grid $header [dict get $swings swing]] \
        "The swing over the ringing alone, from t90 to the end, is listed below." "" \
        {*}[grid $header [dict get $swings ringing]]

    # old tt per period
    set first [lsearch -exact [lmap summary $summaries {dict get $summary label}] old_tt]
    if {$first >= 0} {
        set table [table [dict get [lindex $summaries $first] periods] 4]
        lappend lines {*}[section 6 "Periods of the old circuit at tt"] \
            "Every fourth period of run old_tt is listed below, with its end, its amplitude and the level of each" \
            "node over it. OUT, INN and INP are taken against VCM." "" "::" "" {*}[lmap line $table {string cat "    " $line}] ""
    }
    write [dict get $options --report] [join $lines "\n"]
    puts "wrote [dict get $options --report]"
}

# ============================================================================
# Entry
# ============================================================================

if {[info script] eq $::argv0 && [catch {
    set words [lassign $argv step]
    switch -- $step {
        run     {envelope::run $words}
        all     {envelope::all $words}
        report  {envelope::report $words}
        default {error "usage: tclsh study/envelope.tcl run|all|report OPTIONS"}
    }
} message]} {
    puts stderr $message
    exit 1
}
