# ----------------------------------------------------------------------------
# ngspice.test   ngspice runner
# ----------------------------------------------------------------------------

proc deck_body {name} {
    return [join [lrange [split [case_text $name] "\n"] 1 end] "\n"]
}

set tt     {process tt temp 27 vdd 1.2}
set ff_hot {process ff temp 85 vdd 1.2 res bcs cap bcs}

test ngspice-1 {a value is read from its line} -body {
    set values [ngspice::run runner_1 [deck_body deck_nmos.sp] i_d -corner $tt]
    expr {[dict get $values i_d] < 0}
} -result 1

test ngspice-2 {the corner reaches the deck} -body {
    set typical [dict get [ngspice::run runner_2a [deck_body deck_nmos.sp] i_d -corner $tt] i_d]
    set fast    [dict get [ngspice::run runner_2b [deck_body deck_nmos.sp] i_d -corner $ff_hot] i_d]
    expr {abs($fast / $typical - 1) > 0.05}
} -result 1

test ngspice-3 {the run folder holds the kit's .spiceinit and one thread} -body {
    ngspice::run runner_3 [deck_body deck_nmos.sp] i_d -corner $tt
    set channel [open build/test_runs/runner_3/deck.sp r]
    set deck [read $channel]
    close $channel
    list [file exists build/test_runs/runner_3/.spiceinit] \
        [regexp {\.control\nset num_threads=1\n} $deck] [regexp {cornerMOSlv.lib mos_tt\n} $deck]
} -result {1 1 1}

test ngspice-4 {an ngspice error fails, naming the run folder} -body {
    ngspice::run runner_4 [deck_body deck_error.sp] v_a -corner $tt
} -returnCodes error -match glob -result {ngspice: run */build/test_runs/runner_4: *}

test ngspice-5 {a missing value fails} -body {
    ngspice::run runner_5 [deck_body deck_nmos.sp] {i_d v_missing} -corner $tt
} -returnCodes error -match glob -result {ngspice: run */runner_5: no value for v_missing}

test ngspice-6 {a garbled value fails} -body {
    ngspice::run runner_6 [deck_body deck_garbled.sp] v_a
} -returnCodes error -match glob -result {ngspice: run */runner_6: can't parse 'v_a = one'}

test ngspice-7 {a missing .spiceinit fails} -body {
    with_pdk_root [file join $::top tests cases] {
        ngspice::run runner_7 [deck_body deck_nmos.sp] i_d -corner $tt
    }
} -returnCodes error -match glob -result {ngspice: run */runner_7: the kit's .spiceinit is missing *}

test ngspice-8 {a non-zero exit fails} -body {
    set saved $ngspice::program
    set ngspice::program false
    set failed [catch {ngspice::run runner_8 [deck_body deck_nmos.sp] i_d -corner $tt} message]
    set ngspice::program $saved
    list $failed [regexp {exit status 1$} $message]
} -result {1 1}

test ngspice-9 {a seed takes the mismatch sections} -body {
    set header [ngspice::header $tt 7]
    list [regexp {cornerMOSlv.lib mos_tt_mismatch} $header] [regexp {cornerCAP.lib cap_typ_mismatch} $header] \
        [regexp {\.option seed=7} $header]
} -result {1 1 1}

test ngspice-10 {an unknown MOS corner fails} -body {
    ngspice::header {process xx temp 27 vdd 1.2}
} -returnCodes error -result {ngspice: no MOS corner xx}

test ngspice-11 {a deck without a .control block fails} -body {
    ngspice::run runner_11 "v1 a 0 1\n" v_a
} -returnCodes error -result {ngspice: the deck needs exactly one .control block}

test ngspice-12 {a value printed twice fails} -body {
    ngspice::values "x = 1\nx = 2\n" x here
} -returnCodes error -result {ngspice: run here: x is printed more than once}

test ngspice-13 {a seed without a corner fails} -body {
    ngspice::run runner_13 [deck_body deck_nmos.sp] i_d -seed 3
} -returnCodes error -result {ngspice: a seed needs a corner}

test ngspice-14 {a batch returns its values in the order given} -body {
    set fast [list runner_14b [deck_body deck_nmos.sp] i_d [list -corner $ff_hot]]
    set typical [list runner_14a [deck_body deck_nmos.sp] i_d [list -corner $tt]]
    lassign [ngspice::batch [list $typical $fast] 2] first second
    set single [dict get [ngspice::run runner_14c [deck_body deck_nmos.sp] i_d -corner $tt] i_d]
    list [expr {[dict get $first i_d] == $single}] [expr {[dict get $second i_d] != $single}]
} -result {1 1}

test ngspice-15 {one failed run fails the batch, naming its folder} -body {
    set good [list runner_15a [deck_body deck_nmos.sp] i_d [list -corner $tt]]
    set bad  [list runner_15b [deck_body deck_error.sp] v_a [list -corner $tt]]
    ngspice::batch [list $good $bad [lreplace $good 0 0 runner_15c]] 1
} -returnCodes error -match glob -result {ngspice: run */runner_15b: *}

test ngspice-16 {a non-zero exit in a batch fails} -body {
    set saved $ngspice::program
    set ngspice::program false
    set failed [catch {ngspice::batch [list [list runner_16 [deck_body deck_nmos.sp] i_d [list -corner $tt]]] 2} message]
    set ngspice::program $saved
    list $failed [regexp {exit status 1$} $message]
} -result {1 1}

test ngspice-17 {a batch needs a count of parallel runs} -body {
    ngspice::batch {} 0
} -returnCodes error -result {ngspice: '0' is not a count of parallel runs}

test ngspice-18 {a batch that names a run twice fails} -body {
    set good [list runner_18 [deck_body deck_nmos.sp] i_d [list -corner $tt]]
    ngspice::batch [list $good $good] 2
} -returnCodes error -result {ngspice: the batch names run runner_18 twice}

test ngspice-19 {an operating point that source stepping could not find voids the run} -body {
    ngspice::errors "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started"
} -result {{Warning: source stepping failed}}
