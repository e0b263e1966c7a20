# ----------------------------------------------------------------------------
# size.test   size file and cell netlists
# ----------------------------------------------------------------------------

set sample {
    ref.unit_w 0.15 ref.l 45 ref.mult {1 2 4 8} ref.widths {0.15 0.3 0.6 1.2}
    ref.bypass.mos_w 30 ref.bypass.mos_l 30 ref.bypass.cap_w 30 ref.bypass.cap_l 30
    ref.bypass.tiles 3
    wien.r_w 0.5 wien.r_l 600 wien.c_side 46 load.leg_side 26 load.cb_side 72
    load.cb_units 6 load.cb_unit_side 29.5
    bias.n_w 0.4 bias.n_l 4 bias.k 4 bias.p_w 0.8 bias.p_l 4 bias.rb_w 0.5 bias.rb_l 550
    bias.pr_w 0.15 bias.pr_l 800 bias.su_w 0.15 bias.su_l 2 bias.su_leak_l 180
    bias.su_inv_w 0.15 bias.su_inv_l 1
    amp.tail_m 6 amp.source_m 9 amp.second_m 3 amp.in_w 1.7 amp.in_l 1 amp.load_w 0.5
    amp.load_l 4 amp.cc_side 16 amp.rz_w 0.5 amp.rz_l 114 amp.in_finger_w 0.85 amp.load_finger_w 0.25
    layout.segment_l 200 layout.cmim_side_max 30
    gain.varactor hvp gain.var_units 2 gain.var_w 10 gain.var_l 10 gain.var_nx 10
    gain.c2_side 20 gain.bit_sides {3.5 4.9 6.9 9.8 13.9} gain.tt_code 12 gain.switch_w 0.3
    gain.switch_l 0.13 gain.pr_w 0.15 gain.pr_replica_w 0.15 gain.pr_replica_l 2 gain.pr_l 35
    gain.lpf_w 0.5 gain.lpf_l 7300 gain.lpf_units 2 gain.lpf_side 26 gain.vx_w 0.5 gain.vx_l 17000
    wien.unit_side 5.39 wien.fixed_units 29 wien.coarse_units 10 wien.fine_bits 4 wien.coarse_bits 3
    wien.switch_w {0.15 0.18 0.35 0.70 0.87 1.73 3.46} wien.switch_l 0.13
}

test size-1 {a size file reads back as written} -body {
    size::write build/test_runs/size_1/wien_osc.tcl $sample {{a note}} spec
    dict create {*}[size::read build/test_runs/size_1/wien_osc.tcl]
} -result [dict create {*}$sample]

test size-2 {a size file without a key fails, naming it} -body {
    size::write build/test_runs/size_2/wien_osc.tcl [dict remove $sample ref.l] {} spec
    size::read build/test_runs/size_2/wien_osc.tcl
} -returnCodes error -result {size: build/test_runs/size_2/wien_osc.tcl has no ref.l}

test size-3 {a missing size file fails} -body {
    size::read build/test_runs/no_such_size.tcl
} -returnCodes error -result {size: no size file at build/test_runs/no_such_size.tcl (run alosize size)}

test size-4 {a garbled size file fails} -body {
    file mkdir build/test_runs/size_4
    set channel [open build/test_runs/size_4/wien_osc.tcl w]
    puts $channel "set size \{ref.l"
    close $channel
    size::read build/test_runs/size_4/wien_osc.tcl
} -returnCodes error -match glob -result {size: build/test_runs/size_4/wien_osc.tcl can't be read: *}

test size-5 {the netlist holds the stack in order and the tiles on each side} -body {
    set text [netlist::wien_ref [dict create {*}$sample] spec]
    list [regexp {XM1 TAP1 TAP1 VSS  VSS sg13_lv_nmos w=0.15u l=45u} $text] \
        [regexp {XM4 VDD  VDD  TAP3 VSS sg13_lv_nmos w=1.2u l=45u} $text] \
        [regexp -all {sg13_hv_pmos} $text] [regexp -all {XCBL\d+ TAP2 VSS cap_cmim} $text] \
        [regexp -all {XCBH\d+ TAP2 VDD cap_cmim} $text]
} -result {1 1 6 3 3}

test size-6 {the committed netlists equal the ones written from the size file} -body {
    set size [size::read build/size/wien_osc.tcl]
    lmap cell {wien_ref wien_bias wien_amp wien_gain} {
        set channel [open netlist/$cell.spice r]
        set committed [read $channel]
        close $channel
        expr {$committed eq [netlist::$cell $size build/size/wien_osc.tcl]}
    }
} -result {1 1 1 1}

test size-7 {a size file with a value that is not a positive number fails} -body {
    size::write build/test_runs/size_7/wien_osc.tcl [dict replace $sample ref.l -45] {} spec
    size::read build/test_runs/size_7/wien_osc.tcl
} -returnCodes error -result {size: build/test_runs/size_7/wien_osc.tcl gives ref.l the value '-45', not a positive number}

test size-8 {a size file with three multipliers fails} -body {
    size::write build/test_runs/size_8/wien_osc.tcl [dict replace $sample ref.mult {1 2 4}] {} spec
    size::read build/test_runs/size_8/wien_osc.tcl
} -returnCodes error -result {size: build/test_runs/size_8/wien_osc.tcl gives ref.mult 3 multipliers, not 4}

test size-9 {a size file that sets no size fails} -body {
    file mkdir build/test_runs/size_9
    set channel [open build/test_runs/size_9/wien_osc.tcl w]
    puts $channel "set sizes {}"
    close $channel
    size::read build/test_runs/size_9/wien_osc.tcl
} -returnCodes error -match glob -result {size: build/test_runs/size_9/wien_osc.tcl can't be read: can't read "size"*}

test size-10 {a size file with a varactor that is not a word fails} -body {
    size::write build/test_runs/size_10/wien_osc.tcl [dict replace $sample gain.varactor 2] {} spec
    size::read build/test_runs/size_10/wien_osc.tcl
} -returnCodes error -result {size: build/test_runs/size_10/wien_osc.tcl gives gain.varactor the value '2', not a word}

test size-11 {a size file with a negative tt code fails} -body {
    size::write build/test_runs/size_11/wien_osc.tcl [dict replace $sample gain.tt_code -1] {} spec
    size::read build/test_runs/size_11/wien_osc.tcl
} -returnCodes error -result {size: build/test_runs/size_11/wien_osc.tcl gives gain.tt_code the value '-1', not a count}

test size-12 {the gain cell has a capacitor a bit, one switch pair and inverter a bit, and the leg} -body {
    set text [netlist::wien_gain [dict create {*}$sample] spec]
    list [regexp -all {XCG0 INN BG0 cap_cmim w=3.5u} $text] [regexp -all {XCG4 INN BG4 cap_cmim w=13.9u} $text] \
        [regexp -all {XSN\d BG\d TRIM_GAIN\[\d\] VCM VSS sg13_lv_nmos} $text] \
        [regexp -all {XIP\d TGB\d TRIM_GAIN\[\d\] VDD VDD} $text] \
        [regexp -all {XV\d  INN VX INN INN sg13_hv_pmos} $text] [regexp {XC2  INN VCM cap_cmim} $text] \
        [regexp -all -line {^XCB\d+ OUT VX cap_cmim w=29.5u l=29.5u$} $text] \
        [regexp -all -line {^XRV\d+ } $text] [regexp -line {^XRV85 NRV84\s+VX\s+VSS rhigh w=0.5u l=200.000u$} $text] \
        [regexp -line {^XRV1\s+VCTRL\s+NRV1\s+VSS rhigh} $text]
} -result {1 1 5 5 2 1 6 85 1 1}

# 29 fixed units, fine bits of 1, 2, 4, 8 units and coarse bits of 10, 20,
# 40 units make 114 units in each arm.
test size-13 {the Wien network has 114 units an arm, switches of Cs at INP and of Cp at VCM, an inverter an input} -body {
    set text [netlist::wien_net [dict create {*}$sample] spec]
    list [regexp -all -line {^XCS\S* WS \S+ cap_cmim w=5.39u l=5.39u$} $text] \
        [regexp -all -line {^XCP\S* INP \S+ cap_cmim w=5.39u l=5.39u$} $text] \
        [regexp -all -line {^XSNS\S+ BS\S+ TRIM_\S+ INP VSS sg13_lv_nmos} $text] \
        [regexp -all -line {^XSNP\S+ BP\S+ TRIM_\S+ VCM VSS sg13_lv_nmos} $text] \
        [regexp -all -line {^XIP\S+\s+TB\S+ TRIM_\S+ VDD VDD sg13_lv_pmos} $text] \
        [regexp -line {^XSNSC2 BSC2 TRIM_COARSE\[2\] INP VSS sg13_lv_nmos w=3.46u} $text] \
        [regexp -all -line {^XRS\d+ } $text] [regexp -all -line {^XRP\d+ } $text] \
        [regexp -line {^XRS1\s+OUT\s+NRS1\s+VSS rhigh w=0.5u l=200.000u$} $text] \
        [regexp -line {^XRS3\s+NRS2\s+WS\s+VSS rhigh w=0.5u l=200.000u$} $text] \
        [regexp -line {^XRP3\s+NRP2\s+VCM\s+VSS rhigh w=0.5u l=200.000u$} $text]
} -result {114 114 7 7 7 1 3 3 1 1 1}

test size-14 {the top level instantiates the five cells once each, with TRIM_GAIN on the gain cell} -body {
    set text [netlist::wien_osc [dict create {*}$sample] spec]
    list [regexp -all -line {^\.subckt wien_(ref|bias|amp|gain|net|osc) } $text] \
        [regexp -line {^XNET  VDD VSS OUT INP VCM TRIM_FINE\[0\] .* TRIM_COARSE\[2\] wien_net$} $text] \
        [regexp -line {^XGAIN VDD VSS OUT INN INP VCM VCTRL TRIM_GAIN\[0\] .* PR_INP wien_gain$} $text] \
        [regexp -line {^XAMP  VDD VSS INP INN OUT VBP wien_amp$} $text]
} -result {6 1 1 1}

# ============================================================================
# Segments of long devices
# ============================================================================

test size-cb-units-1 {a Cb side at the largest cap_cmim side is two units, just past it still two, past twice its area four} -body {
    list [gain::cb_units 30 30] [gain::cb_units 30.01 30] [gain::cb_units 42.43 30] [gain::cb_units 42.42 30]
} -result {2 2 4 2}

test size-cb-units-2 {the sized Cb of 104.58 um square is fourteen units of at most 30 um} -body {
    gain::cb_units 104.58 30
} -result 14

test size-cb-units-3 {a Cb side or a largest side that is not a positive number fails} -body {
    list [catch {gain::cb_units 0 30} a] $a [catch {gain::cb_units 104.58 {}} b] $b
} -result {1 {gain: the Cb side must be a positive number, not '0'} 1 {gain: the largest cap_cmim side must be a positive number, not ''}}

test size-segments-1 {a length at the limit is one segment, just past it two} -body {
    list [netlist::segments 200 200] [netlist::segments 200.005 200]
} -result {{1 200.000} {2 100.005}}

test size-segments-2 {equal segments land on the 5 nm grid} -body {
    netlist::segments 549.475 200
} -result {3 183.160}

test size-segments-3 {a garbled length fails} -body {
    netlist::segments 55x 200
} -returnCodes error -result {netlist: a segmented length must be a positive number, not '55x'}

test size-segments-4 {a zero limit fails} -body {
    netlist::segments 100 0
} -returnCodes error -result {netlist: a segment limit must be a positive number, not '0'}

test size-segments-5 {a MOS chain runs from the first node to the last through named inner nodes} -body {
    netlist::chain XMOF PR_FB VSS VBN VSS sg13_lv_nmos 0.15 800 200
} -result {{XMOF1 PR_FB  VBN  NMOF1  VSS sg13_lv_nmos w=0.15u l=200.000u ng=1} {XMOF2 NMOF1  VBN  NMOF2  VSS sg13_lv_nmos w=0.15u l=200.000u ng=1} {XMOF3 NMOF2  VBN  NMOF3  VSS sg13_lv_nmos w=0.15u l=200.000u ng=1} {XMOF4 NMOF3  VBN  VSS    VSS sg13_lv_nmos w=0.15u l=200.000u ng=1}}

test size-segments-6 {a resistor chain of one segment keeps its two nodes} -body {
    netlist::chain XRZ NZ OUT "" VSS rhigh 0.5 114.28 200
} -result {{XRZ1  NZ     OUT    VSS rhigh w=0.5u l=114.280u}}

test size-segments-7 {the bias netlist holds the sinks and Rb in segments that add up to the sized lengths} -body {
    set text [netlist::wien_bias [dict create {*}$sample] spec]
    list [llength [regexp -all -inline -line {^XMO[FP]\d .* l=200.000u} $text]] \
         [llength [regexp -all -inline -line {^XRB\d .* l=183.335u$} $text]] \
         [llength [regexp -all -inline -line {^XMSL1 SU .* l=180.000u ng=1$} $text]]
} -result {8 3 1}

test size-bias-1 {the bias cell has the two pseudo-resistor outputs PR_FB and PR_INP} -body {
    set text [netlist::wien_bias [dict create {*}$sample] spec]
    list [regexp -line {^\.subckt wien_bias VDD VSS TAP1 VBP PR_FB PR_INP$} $text] \
         [regexp -all -line {^XMO[FP]1 PR_(FB|INP) } $text]
} -result {1 2}

test size-switch-1 {the trim switch leaf has its gate and inverter at the least Wien bit's width} -body {
    set text [netlist::wien_switch [dict create {*}$sample] spec]
    list [regexp -line {^\.subckt wien_switch VDD VSS A B EN ENB$} $text] \
         [llength [regexp -all -inline -line {^XS[NP] B .* w=0.15u l=0.13u ng=1$} $text]] \
         [llength [regexp -all -inline -line {^XI[NP] ENB EN .* w=0.15u l=0.13u ng=1$} $text]]
} -result {1 2 2}
