# ----------------------------------------------------------------------------
# all.tcl   runs every test file and counts the results
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top  [file dirname $here]
source [file join $top lib load.tcl]
source [file join $here helpers.tcl]
cd $top
set ngspice::root [file join $top build test_runs]
file mkdir $ngspice::root

# listed misses
set misses {}
if {[file readable signoff/pending]} {
    set channel [open signoff/pending r]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^alosize:misses:(\S+)} $line -> name] && $name ne "*"} {
            lappend misses $name
        }
    }
    close $channel
}

# run
set outfile [file join $ngspice::root tests.out]
file delete $outfile
configure -verbose {start body error} -outfile $outfile
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]
foreach file [lsort [glob -directory $here $pattern]] {
    puts $tcltest::outputChannel "== [file tail $file]"
    source $file
}
set passed $tcltest::numTests(Passed)
set total  $tcltest::numTests(Total)
close $tcltest::outputChannel

# failures, less the listed misses
set channel [open $outfile r]
set output [read $channel]
close $channel
puts -nonewline [regsub -all -line {^---- \S+ start\n} $output ""]
set failed {}
foreach {- name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
    lappend failed $name
}
set failed [lsort -unique $failed]
set missed [lmap name $failed {expr {$name in $misses ? $name : [continue]}}]
set unlisted [lmap name $failed {expr {$name in $misses ? [continue] : $name}}]
set mended [lmap name $misses {expr {$name in $failed || ![regexp "(?n)^---- $name start" $output] ? [continue] : $name}}]

if {$total == 0} {
    puts "no test was run"
    exit 1
}
foreach name $missed {
    puts "listed miss: $name (alosize:misses:$name in signoff/pending)"
}
foreach name $mended {
    puts "listed miss now passes, so its row must go: $name"
}
puts "$passed passed, [llength $unlisted] failed"
exit [expr {[llength $unlisted] > 0 || [llength $mended] > 0}]
