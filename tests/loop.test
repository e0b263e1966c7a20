# ----------------------------------------------------------------------------
# loop.test   checks of the loop bench probe, picks and supply step
# ----------------------------------------------------------------------------

# Amplifier cell with an XAMP of its own, then wien_osc.
set loop_lines {
    {.subckt wien_amp VDD VSS INP INN OUT VBP}
    {XAMP VDD VSS INP INN OUT VBP wien_core}
    {.ends wien_amp}
    {.subckt wien_osc VDD VSS OUT TAP1}
    {XNET  VDD VSS OUT INP VCM wien_net}
    {XAMP  VDD VSS INP INN OUT VBP wien_amp}
    {.ends wien_osc}
}

# Rows {code f0} of five Wien codes in rising capacitance.
set loop_rows {{0 30000} {8 27000} {16 25500} {24 24000} {32 22000}}

# Rows {vctrl gain_here gain_low gain_high} about an aim of 1.05.
set loop_vctrl {{0.3 1.04 1.05 1.02} {0.6 1.07 1.08 1.03}}

proc loop_text {lines} {
    return [join $lines "\n"]
}

# ============================================================================
# Probe
# ============================================================================

test loop-1 {only wien_osc's XAMP takes INP_AMP, and its header gains INP_AMP and INP} -body {
    split [loop::probed [loop_text $loop_lines]] "\n"
} -result {{.subckt wien_amp VDD VSS INP INN OUT VBP} {XAMP VDD VSS INP INN OUT VBP wien_core} {.ends wien_amp} {.subckt wien_osc VDD VSS OUT TAP1 INP_AMP INP} {XNET  VDD VSS OUT INP VCM wien_net} {XAMP VDD VSS INP_AMP INN OUT VBP wien_amp} {.ends wien_osc}}

test loop-2 {the project netlist changes in the wien_osc header and its XAMP line only} -body {
    set before [split [loop::text netlist/wien_osc.spice] "\n"]
    set after  [split [loop::probed [loop::text netlist/wien_osc.spice]] "\n"]
    set changed {}
    foreach old $before new $after {
        if {$old ne $new} {
            lappend changed [lrange $new 0 1] [lrange $new end-1 end]
        }
    }
    list [expr {[llength $before] == [llength $after]}] $changed
} -result {1 {{.subckt wien_osc} {INP_AMP INP} {XAMP VDD} {VBP wien_amp}}}

test loop-3 {a netlist without wien_osc fails} -body {
    loop::probed [loop_text [lrange $loop_lines 0 2]]
} -returnCodes error -result {loop: the netlist has no subcircuit wien_osc}

test loop-4 {two XAMP lines in wien_osc fail} -body {
    loop::probed [loop_text [linsert $loop_lines 5 {XAMP VDD VSS INP INN OUT VBP wien_amp}]]
} -returnCodes error -result {loop: wien_osc has 2 amplifier instances XAMP, not one}

test loop-5 {an XAMP whose third node is not INP fails} -body {
    loop::probed [loop_text [lreplace $loop_lines 5 5 {XAMP VDD VSS INN INP OUT VBP wien_amp}]]
} -returnCodes error -result {loop: the third node of XAMP is INN, not INP}

test loop-6 {an upper-case .SUBCKT and a lower-case xamp are found} -body {
    split [loop::probed [loop_text {{.SUBCKT WIEN_OSC VDD VSS OUT TAP1} {xamp vdd vss inp inn out vbp wien_amp} {.ENDS}}]] "\n"
} -result {{.SUBCKT WIEN_OSC VDD VSS OUT TAP1 INP_AMP INP} {xamp vdd vss INP_AMP inn out vbp wien_amp} .ENDS}

# ============================================================================
# Wien code
# ============================================================================

test loop-7 {the code nearest the aim is returned with its frequency} -body {
    loop::nearest $loop_rows 25000
} -result {16 25500}

test loop-8 {the nearer code wins whether it comes before or after the farther one} -body {
    list [loop::nearest $loop_rows 25200] [loop::nearest $loop_rows 24300]
} -result {{16 25500} {24 24000}}

# 24.75 kHz is 750 Hz from both 25.5 and 24 kHz.
test loop-9 {of two codes equally near, the first, with the lower capacitance, is taken} -body {
    loop::nearest $loop_rows 24750
} -result {16 25500}

test loop-10 {an aim at either end code lies inside the range} -body {
    list [loop::nearest $loop_rows 30000] [loop::nearest $loop_rows 22000]
} -result {{0 30000} {32 22000}}

test loop-11 {an aim just outside either end fails} -body {
    lmap aim {30001 21999} {
        catch {loop::nearest $loop_rows $aim} message
        set message
    }
} -result {{loop: 30.001 kHz lies outside the Wien range, 22.000 to 30.000 kHz} {loop: 21.999 kHz lies outside the Wien range, 22.000 to 30.000 kHz}}

test loop-12 {a frequency that is not a number or not positive fails} -body {
    lmap value {n/a 0 -25000} {
        catch {loop::nearest [lreplace $loop_rows 1 1 [list 8 $value]] 25000} message
        set message
    }
} -result {{loop: Wien code 8 has no zero-phase frequency (n/a)} {loop: Wien code 8 has no zero-phase frequency (0)} {loop: Wien code 8 has no zero-phase frequency (-25000)}}

test loop-13 {fewer than two rows fail} -body {
    loop::nearest {{16 25500}} 25500
} -returnCodes error -result {loop: the Wien search needs two codes or more}

# ============================================================================
# VCTRL
# ============================================================================

test loop-14 {a row with a gain of 1.0099 is left out, though it lies on the aim} -body {
    loop::pick_vctrl [linsert $loop_vctrl 0 {0.0 1.05 1.06 1.0099}] 1.05 1.01
} -result 0.3

test loop-15 {a row with a gain of exactly the floor is kept} -body {
    loop::pick_vctrl [linsert $loop_vctrl 0 {0.0 1.05 1.06 1.01}] 1.05 1.01
} -result 0.0

test loop-16 {the gain nearer the aim wins whether it comes before or after the farther one} -body {
    list [loop::pick_vctrl {{0.3 1.06 1.1 1.02} {0.6 1.08 1.1 1.02}} 1.05 1.01] \
        [loop::pick_vctrl {{0.3 1.02 1.1 1.02} {0.6 1.04 1.1 1.02}} 1.05 1.01]
} -result {0.3 0.6}

test loop-17 {rows that all fall under the floor at some supply fail} -body {
    loop::pick_vctrl {{0.3 1.04 1.05 1.0099} {0.6 1.07 1.005 1.03}} 1.05 1.01
} -returnCodes error -result {loop: no VCTRL gives a loop gain of 1.01 or more at every supply}

test loop-18 {a garbled gain fails} -body {
    loop::pick_vctrl [linsert $loop_vctrl 1 {0.45 1.05 1.O6 1.03}] 1.05 1.01
} -returnCodes error -result {loop: VCTRL row '0.45 1.05 1.O6 1.03' has a gain that is not a number}

test loop-19 {a row with a single gain fails} -body {
    loop::pick_vctrl [linsert $loop_vctrl 1 {0.45 1.05}] 1.05 1.01
} -returnCodes error -result {loop: VCTRL row '0.45 1.05' has no gains at the supply ends}

# ============================================================================
# Balance
# ============================================================================

# (0.95 - 0.90) - (1.12 - 1.15) = 0.05 + 0.03 = 0.08
test loop-20 {the balance of one code agrees with the hand calculation} -body {
    format %.4f [loop::balance {{0 0.90} {0.6 1.05} {1.2 1.12}} 0.95 1.15]
} -result 0.0800

# (0.95 - 0.99) - (1.23 - 1.15) = -0.04 - 0.08 = -0.12
test loop-21 {the balance changes sign from a code too low to one too high} -body {
    list [format %.4f [loop::balance {{0 0.90} {0.6 1.05} {1.2 1.12}} 0.95 1.15]] \
        [format %.4f [loop::balance {{0 0.99} {0.6 1.14} {1.2 1.23}} 0.95 1.15]]
} -result {0.0800 -0.1200}

# ============================================================================
# Supply step
# ============================================================================

test loop-22 {the step goes to the upper end from the middle or below, to the lower end from above} -body {
    lmap vdd {1.2 1.08 1.32 1.2001} {osc::other $vdd {1.08 1.32}}
} -result {1.32 1.32 1.08 1.08}

test loop-23 {an empty supply range fails} -body {
    lmap supplies {{1.32 1.08} {1.2 1.2}} {
        catch {osc::other 1.2 $supplies} message
        set message
    }
} -result {{osc: the supply range 1.32 to 1.08 V is empty} {osc: the supply range 1.2 to 1.2 V is empty}}

# 0 V at 0, 1.2 V from the end of the 100 us ramp to the step at 12 ms,
# then 1.32 V 100 us later, at 12.1 ms.
test loop-24 {the supply PWL agrees with the hand-written text} -body {
    osc::supply 1.2 1.32 12e-3
} -result {dc 1.2 pwl(0 0 0.0001 1.2 0.012 1.2 0.0121 1.32)}

# ============================================================================
# Runs on the schematic
# ============================================================================

# Setup of the committed schematic at tt, or at one of its samples.
proc loop_setup {{seed ""}} {
    set spec  [spec::read spec/wien_osc.tcl]
    set table [limits::read signoff/wien_osc.limits.toml]
    set size  [size::read build/size/wien_osc.tcl]
    set corner [limits::corner $table tt]
    return [loop::setup $spec $table $size [ngspice::header $corner $seed] [loop::text netlist/wien_osc.spice] 1.2]
}

# The Tian probe leaves the loop closed at DC; the second computation
# breaks it by hand, drives INP at its closed-loop level and loads the
# Wien network with a copy of the amplifier. The copy is exact at tt, so
# the two must agree closely; a swapped sense or a missing load would not.
test loop-25 {the Tian probe and the loop broken by hand with the matched load agree at tt} -body {
    lassign [loop::compare [loop_setup] loop_25 49 11 0.6] l_tian f_tian l_hand f_hand
    list [expr {abs($l_tian / $l_hand - 1) < 0.003}] [expr {abs($f_tian / $f_hand - 1) < 0.002}] \
        [expr {$l_tian > 0.9 && $l_tian < 1.3}]
} -result {1 1 1}

# One op of a sample under two control blocks that differ, and of another
# seed: the runs of one sample must draw the same mismatch.
proc loop_offset {setup name vctrl} {
    set body [join [list [dict get $setup circuit] ".control" \
        "alter vctrl dc = 0.3" "op" "alter vctrl dc = $vctrl" "op" \
        {let d = v(out) - v(xdut.vcm)} {echo "d = $&d"} ".endc"] "\n"]
    return [dict get [loop::run $setup $name $body d] d]
}

test loop-26 {two runs of one sample draw the same mismatch, and another seed does not} -body {
    set first  [loop_offset [loop_setup 4] loop_26_a 0.6]
    set again  [loop_offset [loop_setup 4] loop_26_b 0.6]
    set other  [loop_offset [loop_setup 5] loop_26_c 0.6]
    list [expr {$first == $again}] [expr {abs($first - $other) > 1e-6}]
} -result {1 1}

# ============================================================================
# Untrimmed frequency
# ============================================================================

# 1/f at 10 units: 1/20k + (1/10k - 1/20k) x 10/20 = 75 us, so 13.333 kHz.
test loop-27 {the frequency between two measured codes is linear in 1/f} -body {
    set structure [wien::structure 0.035 3.4 4 3]
    format %.1f [loop::at_units $structure {{0 20000} {36 10000}} 10]
} -result 13333.3

test loop-28 {units outside the measured codes fail} -body {
    loop::at_units [wien::structure 0.035 3.4 4 3] {{0 20000} {36 10000}} 30
} -returnCodes error -result {loop: 30 units lie outside the measured codes}

test loop-29 {a sample's figures read back, and a garbled or missing one fails} -body {
    set result [dict create]
    foreach name $mc::figures {
        dict set result $name 1.5
    }
    set text [mc::text $result]
    list [dict get [mc::parse $text 3] idd_ua] \
        [catch {mc::parse [string map {"idd_ua = 1.5" "idd_ua = 1.5x"} $text] 3} message] $message \
        [catch {mc::parse [string map {"t90_ms = 1.5" ""} $text] 3} message] $message
} -result {1.5 1 {mc: sample 3 gives no number for idd_ua} 1 {mc: sample 3 gives no number for t90_ms}}

# ============================================================================
# Osc bench figures
# ============================================================================

# A wrdata file of the osc bench: OUT - VCM with an envelope 0.5 (1 -
# exp(-t / 1 ms)), after the step at 12 ms either held or decaying with
# 0.2 ms; INN - VCM a third of it; the supply current 0.5 uA plus a ripple
# at twice the frequency; VCM 0.6 V.
proc loop_osc_file {name dies} {
    set pi [expr {acos(-1)}]
    set text ""
    for {set k 0} {$k <= 16000} {incr k} {
        set t [expr {$k * 1e-6}]
        set a [expr {0.5 * (1 - exp(-$t / 1e-3))}]
        if {$dies && $t > 12e-3} {
            set a [expr {$a * exp(-($t - 12e-3) / 0.2e-3)}]
        }
        set out [expr {$a * sin(2 * $pi * 25e3 * $t)}]
        set idd [expr {0.5e-6 + 0.1e-6 * sin(4 * $pi * 25e3 * $t)}]
        foreach value [list $out [expr {$out / 3}] $idd 0.6] {
            append text [format "% .8e % .8e " $t $value]
        }
        append text "\n"
    }
    set path [file join build test_runs loop $name.txt]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The envelope reaches 90% at 1 ms ln(10) = 2.303 ms; t90 takes the end of
# the first whole period at 90% or more, from half a period to one and a
# half periods (20 to 60 us) later.
test loop-30 {the osc figures of a waveform that keeps running after the step} -body {
    set result [osc::measure [loop_osc_file loop_30 0] 12e-3 16e-3]
    set lag [expr {[dict get $result t90] - 1e-3 * log(10)}]
    list [expr {$lag > 0 && $lag < 60e-6}] [format %.4f [expr {[dict get $result idd] * 1e6}]] \
        [format %.3f [dict get $result amplitude]] [expr {[dict get $result thd] < 0.1}] \
        [expr {abs([dict get $result out_dc]) < 1e-5}] [expr {abs([dict get $result step_ratio] - 1) < 1e-3}] \
        [osc::judge $result]
} -result {1 0.5000 0.500 1 1 1 {}}

# From 13 ms, 1 ms after the step, the envelope falls from e^-5 = 0.0067 of
# the settled amplitude to e^-20 at 16 ms, and every period still crosses
# zero. The least period is the last whole one, ending at 15.96 or 16 ms as
# the sample at 16 ms rounds to either side of zero, and holds (e^-19.65 +
# e^-19.75) / 2 = 2.8e-9 or (e^-19.85 + e^-19.95) / 2 = 2.3e-9 of it. The
# tail after it is shorter than a period and not counted.
test loop-31 {a waveform that dies after the step gives a step ratio far below 0.5 and no reason to void the run} -body {
    set result [osc::measure [loop_osc_file loop_31 1] 12e-3 16e-3]
    set ratio  [dict get $result step_ratio]
    list [expr {$ratio < 0.05}] [expr {$ratio > 2e-9 && $ratio < 3e-9}] [format %.3f [dict get $result amplitude]] \
        [osc::judge $result]
} -result {1 1 0.500 {}}

# With the step at 2.02 ms the last 25 periods before it run from 1 to 2
# ms. A hand calculation from the envelope at each period's peak and
# trough gives amplitudes from 0.3197 to 0.4310 about a mean of 0.38373, a
# spread of 16.69%. A period from t holds 0.5 - 0.4901 exp(-t / 1 ms),
# which reaches 0.9 of the mean, 0.34536, from t = 1.154 ms; the first
# period from then on runs from 1.16 to 1.2 ms.
test loop-32 {an amplitude that never settles before the step still gives its figures, and the reasons of the settling band and the spread} -body {
    set result [osc::measure [loop_osc_file loop_32 0] 2.02e-3 16e-3]
    list [format %.4f [expr {[dict get $result t90] * 1e3}]] [format %.4f [expr {[dict get $result idd] * 1e6}]] \
        [lmap key {freq thd out_dc inn_dc step_ratio} {dict exists $result $key}] [osc::judge $result]
} -result {1.2000 0.5000 {1 1 1 1 1} {{wave: the amplitude 0.430962 of the last period lies outside 2% of the settled 0.38373} {osc: the amplitude never settles: the last 25 periods before the step spread by 16.69% about their mean 0.38373 V, more than 5%}}}

test loop-33 {a missing or garbled waveform file fails the osc bench} -body {
    set path [file join build test_runs loop loop_33.txt]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel " 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00  5.00000000e-07  0.00000000e+00  6.00000000e-01 "
    puts $channel " 1.00000000e-06  1.56O43449e-05  1.00000000e-06  5.21478163e-06  1.00000000e-06  5.06279052e-07  1.00000000e-06  6.00000000e-01 "
    close $channel
    list [catch {osc::measure build/test_runs/loop/no_such.txt 12e-3 16e-3} message] $message \
        [catch {osc::measure $path 12e-3 16e-3} message] $message
} -result {1 {wave: waveform file build/test_runs/loop/no_such.txt is missing or unreadable} 1 {wave: waveform file build/test_runs/loop/loop_33.txt line 2: field '1.56O43449e-05' is not a number}}

# ============================================================================
# TRIM_GAIN search
# ============================================================================

# A stand-in for the loop runs: at code c the loop gain runs from
# a + 0.01 c to 0.3 above that, so with limits 0.95 and 1.15 the balance
# (0.95 - least) - (greatest - 1.15) is 1.8 - 2 a - 0.02 c. For a = 0.702 it
# changes sign at c = 19.8, and code 20 has the larger margin (0.048
# against 0.042 at code 19). Each code run is recorded.
proc loop_search {base start} {
    set ::loop_search_runs {}
    rename ::loop::gain_run ::loop::gain_run_real
    proc ::loop::gain_run {setup name wien codes points} [string map [list BASE $base] {
        set code [lindex $codes 0]
        lappend ::loop_search_runs $code
        set least [expr {BASE + 0.01 * $code}]
        return [dict create $code [list [list 0.0 $least] [list 1.2 [expr {$least + 0.3}]]]]
    }]
    set setup [dict create spec [dict create gain.vctrl_steps 2] size [dict create gain.bit_sides {1 2 3 4 5}] \
        vdd 1.2 limit_low 0.95 limit_high 1.15]
    set status [catch {loop::gain_search $setup loop_search 10 {*}$start} result]
    rename ::loop::gain_run {}
    rename ::loop::gain_run_real ::loop::gain_run
    if {$status} {
        error $result
    }
    return [list [dict get $result code] [lsort -integer $::loop_search_runs]]
}

test loop-34 {the bisection from the ends finds the code of the larger margin beside the change of sign} -body {
    loop_search 0.702 {}
} -result {20 {0 15 19 20 21 23 31}}

# From 19 the first step up changes the sign. From 21 the step down to 20
# keeps it, the next step of two reaches 18, and the bisection runs 19.
test loop-35 {from a start beside the change the search runs two codes below it and four above it} -body {
    list [loop_search 0.702 19] [loop_search 0.702 20] [loop_search 0.702 21]
} -result {{20 {19 20}} {20 {19 20}} {20 {18 19 20 21}}}

# From 3: steps to 4, 6, 10, 18 and 31, then the bisection of 18 to 31.
# From 31: steps to 30, 28, 24 and 16, then the bisection of 16 to 24.
test loop-36 {from a start far below or far above the change the steps double and the bisection ends at the same code} -body {
    list [loop_search 0.702 3] [loop_search 0.702 31]
} -result {{20 {3 4 6 10 18 19 20 21 24 31}} {20 {16 18 19 20 24 28 30 31}}}

test loop-37 {where the sign never changes the search ends at the last code} -body {
    loop_search 0.5 29
} -result {31 {29 30 31}}

test loop-38 {a start that is not a code fails} -body {
    list [catch {loop_search 0.702 x} message] $message [catch {loop_search 0.702 32} message] $message
} -result {1 {loop: TRIM_GAIN start code 'x' is not a code from 0 to 31} 1 {loop: TRIM_GAIN start code '32' is not a code from 0 to 31}}

# ============================================================================
# Operating point seed
# ============================================================================

test loop-39 {the node voltages of print all become .nodeset lines, branch currents and other lines left out} -body {
    loop::nodesets "Circuit: loop bench\nout = 6.012345e-01\nxdut.xgain.outf = 5.98e-01\nvdd#branch = -5.1e-07\nstop_s = 1.2e-02 ms\nNote: done"
} -result {{.nodeset v(out)=6.012345e-01} {.nodeset v(xdut.xgain.outf)=5.98e-01}}

test loop-40 {a deck of one analysis is run as it is} -body {
    loop::seeded {} loop_40 "* deck\nr1 a 0 1k\n.nodeset v(a)=0.5\n.control\nop\n.endc"
} -result "* deck\nr1 a 0 1k\n.nodeset v(a)=0.5\n.control\nop\n.endc"

# Two .op runs of a divider: the seed's run gives v(a) = 0.5, which replaces
# the deck's own .nodeset of 0.1 V.
test loop-41 {a deck of two analyses gets the nodes of its first operating point, and its own .nodeset goes} -body {
    set body [loop::seeded [dict create header "* loop-41"] loop_41 \
        "vs s 0 1\nr1 s a 1k\nr2 a 0 1k\n.nodeset v(a)=0.1\n.control\nop\nalter vs dc = 2\nop\n.endc"]
    list [regexp -line {^\.nodeset v\(a\)=5\.0+e-01$} $body] [regexp -line {^\.nodeset v\(s\)=1\.0+e\+00$} $body] \
        [regexp {v\(a\)=0\.1} $body] [string match "*\n.control\nop\nalter vs dc = 2\nop\n.endc" $body]
} -result {1 1 0 1}

test loop-42 {a garbled voltage gives no .nodeset, and a seed run that prints none fails} -body {
    set deck "vs s 0 1\nr1 s a 1k\nr2 a 0 1k\n.control\nop\nop\n.endc"
    rename ::loop::nodesets ::loop::nodesets_real
    proc ::loop::nodesets {text} {
        return [::loop::nodesets_real [string map {e-01 O-01 e+00 O+00} $text]]
    }
    set status [catch {loop::seeded [dict create header "* loop-42"] loop_42 $deck} message]
    rename ::loop::nodesets {}
    rename ::loop::nodesets_real ::loop::nodesets
    list [loop::nodesets "a = 5.0O0e-01"] $status $message
} -result {{} 1 {loop: run loop_42_op printed no node voltages}}

# ============================================================================
# Collapsed time step
# ============================================================================

# A stand-in run that fails, with the given log, at each capacitance in
# fails, and gives {stop_s 1} at any other.
proc loop_cshunt {label fails log} {
    set folder [file join $ngspice::root $label]
    file mkdir $folder
    netlist::write [file join $folder run.log] $log
    set run [list {label cshunt} [string map [list FAILS [list $fails]] {
        lappend ::loop_cshunt_tried $cshunt
        if {$cshunt in FAILS} {
            error "ngspice: run $label: exit status 1"
        }
        return {stop_s 1}
    }]]
    set ::loop_cshunt_tried {}
    set status [catch {osc::cshunted $label {1e-18 1e-17 1e-16} [list apply $run $label]} result]
    return [list $status $result $::loop_cshunt_tried]
}

test loop-43 {a run that ngspice finishes is made once} -body {
    loop_cshunt loop_43 {} "Note: done"
} -result {0 {stop_s 1} 1e-18}

test loop-44 {a collapsed time step moves the run to the next capacitance, and to the one after} -body {
    list [loop_cshunt loop_44a {1e-18} "Timestep too small; time = 8.9e-05"] \
        [loop_cshunt loop_44b {1e-18 1e-17} "Timestep too small; time = 8.9e-05"]
} -result {{0 {stop_s 1} {1e-18 1e-17}} {0 {stop_s 1} {1e-18 1e-17 1e-16}}}

test loop-45 {another failure, a missing log and a collapse at every capacitance fail} -body {
    set other [loop_cshunt loop_45a {1e-18} "Error: unknown subckt"]
    file delete -force [file join $ngspice::root loop_45b]
    set run {{label cshunt} {error "ngspice: run $label: no log"}}
    set missing [list [catch {osc::cshunted loop_45b {1e-18 1e-17} [list apply $run loop_45b]} message] $message]
    list $other $missing [loop_cshunt loop_45c {1e-18 1e-17 1e-16} "Timestep too small"]
} -result {{1 {ngspice: run loop_45a: exit status 1} 1e-18} {1 {ngspice: run loop_45b: no log}} {1 {osc: loop_45c: the time step collapsed at every cshunt of 1e-18, 1e-17, 1e-16: ngspice: run loop_45c: exit status 1} {1e-18 1e-17 1e-16}}}
