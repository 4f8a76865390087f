#!/usr/bin/env tclsh
# Write a planted copy of a flow script: FROM replaced by TO, which must occur exactly once (a plant that
# changes nothing would prove nothing: exit 2 then).
# usage: tclsh tests/plant_copy.tcl FILE FROM TO OUT
lassign $argv f from to out
if {$out eq ""} { puts stderr "usage: plant_copy.tcl FILE FROM TO OUT"; exit 2 }
set fh [open $f]; set src [read $fh]; close $fh
set n 0; set i 0
while {[set i [string first $from $src $i]] >= 0} { incr n; incr i }
if {$n != 1} { puts stderr "plant_copy: '$from' found $n times in $f, want 1"; exit 2 }
file mkdir [file dirname $out]
set fh [open $out w]; puts -nonewline $fh [string map [list $from $to] $src]; close $fh
puts "plant_copy: $f -> $out ($from -> $to)"
