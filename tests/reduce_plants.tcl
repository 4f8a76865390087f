#!/usr/bin/env tclsh
# Planted faults for tests/reduce_check.tcl (issue 30): each reduction of the benches' own code swapped for the
# other extreme (or its comparison turned round) in a copy of a reduction test deck made by flow/corners.tcl -sub;
# the deck must still run, and tests/reduce_check.tcl must FAIL naming the row.
# usage: tclsh tests/reduce_plants.tcl OUTDIR DECK PLANTS
#   PLANTS: a file of plants, one a line, each a Tcl list {NAME FROM TO REGEX}: FROM -> TO in the deck as run
#           (after inlining; a FROM not found stops the run, so the plant cannot miss silently), REGEX the
#           failure reduce_check must print; lines starting with # are comments
lassign $argv out deck pf
if {$out eq "" || $deck eq "" || $pf eq ""} { puts stderr "usage: reduce_plants.tcl OUTDIR DECK PLANTS"; exit 2 }
set fh [open $pf]; set plants {}
foreach l [split [read $fh] \n] { if {[string trim $l] ne "" && ![string match #* [string trim $l]]} { lappend plants [lindex $l 0] } }
close $fh
if {![llength $plants]} { puts stderr "reduce_plants: no plant in $pf"; exit 2 }
set b [file rootname [file tail $deck]]; set bad 0
# the planted decks run two at a time (one ngspice each); then each is checked
proc finish {} {
    global running runout
    lassign [lindex $running 0] name fh
    set running [lrange $running 1 end]
    set o [read $fh]
    set runout($name) [expr {[catch {close $fh} e] ? "FAILED\n$o$e" : ""}]
}
set running {}
foreach p $plants {
    lassign $p name from to re
    if {[llength $running] >= 2} { finish }
    lappend running [list $name [open |[list tclsh flow/corners.tcl -j 1 -set tt -out $out/$name -sub [list $from $to] $deck 2>@1] r]]
}
while {[llength $running]} { finish }
foreach p $plants {
    lassign $p name from to re
    set dir $out/$name
    if {$runout($name) ne ""} { puts "FAIL plant $name: the planted deck did not run\n$runout($name)"; set bad 1; continue }
    set rc [catch {exec tclsh tests/reduce_check.tcl $dir/tt/$b/results.txt 2>@1} o]
    set hit [regexp -line -- $re $o m]
    if {$rc && $hit} { puts "ok   plant $name ($from -> $to) fails as it should: $m" } else {
        puts "FAIL plant $name ($from -> $to): reduce_check [expr {$rc ? "failed without /$re/" : "passed"}]\n$o"; set bad 1
    }
}
exit $bad
