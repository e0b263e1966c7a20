# ----------------------------------------------------------------------------
# gds_fixup_resistors.tcl   rhigh, rppd and rsil for the fix-up tests
# ----------------------------------------------------------------------------

set folder      build/test_runs/gds_fixup
set generators  {rhigh rppd rsil}

# ----------------------------------------------------------------
# Resistor cell from the kit's generator
# ----------------------------------------------------------------

proc resistor {generator} {
    load gds_fixup_$generator -silent
    box values 0 0 0 0
    set parameters [dict merge [sg13g2::${generator}_defaults] {bar 0 doports 0}]
    sg13g2::${generator}_draw $parameters
    property library sg13g2
    property gencell $generator
    property parameters $parameters
}

# ============================================================================
# Main
# ============================================================================

drc off
if {[catch {
    file mkdir $folder

    # three resistors in a row
    foreach generator $generators {
        resistor $generator
    }
    load gds_fixup_top -silent
    set x 0
    foreach generator $generators {
        box values ${x}um 0 ${x}um 0
        getcell gds_fixup_$generator child 0 0
        incr x 10
    }
    gds write $folder/resistors.gds

    # no resistor
    load gds_fixup_plain -silent
    box values 0 0 2um 1um
    paint m1
    gds write $folder/plain.gds
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
