# ----------------------------------------------------------------------------
# vctrl_rule.tcl   loop gain over the VCTRL grid at every supply
# ----------------------------------------------------------------------------

# Prints the rows {vctrl gain_here gain_low gain_high} of the calibrator's
# VCTRL rule at a corner or sample and its Wien and TRIM_GAIN codes, with
# the lib, netlist and size file of a checkout (a seed of - is the corner
# itself). Run as:
#   tclsh study/vctrl_rule.tcl CHECKOUT CORNER SEED WIEN GAIN

lassign $argv checkout name seed wien gain
if {[llength $argv] != 5} {
    error "usage: tclsh study/vctrl_rule.tcl CHECKOUT CORNER SEED WIEN GAIN"
}
set checkout [file normalize $checkout]
source [file join $checkout lib load.tcl]
set runs [file join [pwd] build study vctrl_rule]
cd $checkout
set ngspice::root $runs

set spec   [spec::read spec/wien_osc.tcl]
set table  [limits::read signoff/wien_osc.limits.toml]
set size   [size::read build/size/wien_osc.tcl]
set text   [loop::text netlist/wien_osc.spice]
set corner [limits::corner $table $name]
set header [expr {$seed eq "-" ? [ngspice::header $corner] : [ngspice::header $corner $seed]}]
set setup  [loop::setup $spec $table $size $header $text [dict get $corner vdd]]
foreach row [lindex [loop::supply_rows $setup rule_${name}_$seed $wien $gain [loop::grid $setup]] 0] {
    puts $row
}
