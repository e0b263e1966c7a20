# ----------------------------------------------------------------------------
# wien_switch.tcl   layout of the wien_osc trim switch leaf
# ----------------------------------------------------------------------------

# ============================================================================
# Main
# ============================================================================

drc off
if {[catch {
    source lib/size.tcl
    source layout/draw.tcl
    source layout/switch.tcl
    set sizes [size::read build/size/wien_osc.tcl]

    set w [lindex [dict get $sizes wien.switch_w] 0]
    set l [dict get $sizes wien.switch_l]

    set ports [switch::build wien_switch $w $l [dict get $sizes bias.su_inv_w] $l]
    set index 0
    dict for {name place} $ports {
        draw::pin $name {*}$place [incr index]
    }
    draw::write wien_switch
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
