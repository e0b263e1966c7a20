# ----------------------------------------------------------------------------
# load.tcl   every package of alosize, sourced in order
# ----------------------------------------------------------------------------

apply {{folder} {
    global auto_path
    lappend auto_path $folder
    foreach file {limits spec ngspice divider gmid passive netlist wien bias amp trim wave gain size corners probe bench loop osc freq calib mc placement} {
        uplevel #0 [list source [file join $folder $file.tcl]]
    }
}} [file dirname [file normalize [info script]]]
