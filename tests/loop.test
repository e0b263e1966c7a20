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

# 0 V at 0, 1.2 V from the end of the 10 us ramp to the step at 12 ms,
# then 1.32 V 10 us later, at 12.01 ms.
test loop-24 {the supply PWL agrees with the hand-written text} -body {
    osc::supply 1.2 1.32 12e-3
} -result {dc 1.2 pwl(0 0 1e-05 1.2 0.012 1.2 0.01201 1.32)}
