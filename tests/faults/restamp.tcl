# ----------------------------------------------------------------------------
# restamp.tcl   calibration table stamped for a faulted netlist
# ----------------------------------------------------------------------------

# The build step of a fault that changes the netlist. It writes the hash
# of the faulted netlist/wien_osc.spice into the copy's calibration table
# and changes nothing else, so that the benches simulate the faulted
# circuit at the committed codes and VCTRL instead of refusing the table.
# The calibration is not redone in the copy.

set top [pwd]
source [file join $top lib load.tcl]

set path [file join $top $calib::table]
set table [calib::read $path]
set hash [calib::netlist_hash [loop::text [file join $top netlist wien_osc.spice]]]
set channel [open $path r]
set text [read $channel]
close $channel
if {[regsub -line {^#\s*netlist sha256 \S+\s*$} $text "# netlist sha256 $hash" text] != 1} {
    puts stderr "restamp: $path has no single netlist sha256 line"
    exit 1
}
netlist::write $path $text
puts "restamp: $path now names the netlist of sha256 $hash (it named [dict get $table hash])"
