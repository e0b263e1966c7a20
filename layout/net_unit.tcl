# ----------------------------------------------------------------------------
# net_unit.tcl   unit MIM capacitor of the Wien array
# ----------------------------------------------------------------------------

namespace eval net_unit {}

# ----------------------------------------------------------------
# Unit cell and its plates
# ----------------------------------------------------------------

# Draws wien_net_unit, one square cap_cmim of the array. Returns the half
# sides of its Metal5 bottom plate, its MIM and its top plate contact.
proc net_unit::draw {sizes} {
    set side [dict get $sizes wien.unit_side]
    if {$side > [dict get $sizes layout.cmim_side_max]} {
        error "net_unit: a unit of $side um is larger than the kit's largest cap_cmim"
    }
    draw::device wien_net_unit cap_cmim [dict create w $side l $side nx 1 ny 1]
    return [dict create \
        plate [wien_net::half wien_net_unit m5] \
        mim   [wien_net::half wien_net_unit mimcap] \
        top   [wien_net::half wien_net_unit mimcc]]
}
