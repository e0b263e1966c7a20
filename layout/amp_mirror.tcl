# ----------------------------------------------------------------------------
# amp_mirror.tcl   NMOS mirror load and second stage of wien_amp
# ----------------------------------------------------------------------------

namespace eval amp_mirror {}

# ----------------------------------------------------------------
# Mirror cell
# ----------------------------------------------------------------

# Draws wien_amp_mirror, the load row dummy A B B A dummy (A the diode XM3,
# B the output side XM4) followed by the XM6 fingers of the second stage,
# all of one unit, with a substrate tap on VSS. Returns the row's tracks and
# extent.
proc amp_mirror::draw {sizes} {
    set finger_w [dict get $sizes amp.load_finger_w]
    set side [expr {round([dict get $sizes amp.load_w] / $finger_w)}]
    if {$side != 2} {
        error "amp_mirror: the ABBA row holds two fingers a side, not $side"
    }
    set unit [wien_amp::unit wien_amp_mirror_unit sg13_lv_nmos \
        [dict create w $finger_w l [dict get $sizes amp.load_l]] ndiff]

    # fingers as {left right gate}
    set fingers {
        {VSS  VSS  {}}
        {VSS  D1   D1}
        {D2   VSS  D1}
        {VSS  D2   D1}
        {D1   VSS  D1}
        {VSS  VSS  {}}
    }
    for {set i 0} {$i < 2 * [dict get $sizes amp.second_m]} {incr i} {
        lappend fingers [expr {$i % 2 ? {OUT VSS D2} : {VSS OUT D2}}]
    }

    load wien_amp_mirror -silent
    box values 0 0 0 0
    return [wien_amp::row $unit $fingers {D1 D2 OUT VSS} {D1 D2} {VSS psd psc}]
}
