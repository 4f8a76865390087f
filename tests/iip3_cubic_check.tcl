#!/usr/bin/env tclsh
# Hold the cubic test circuit's two-tone IIP3 (tests/cases/iip3_cubic*.spice through flow/corners.tcl) to
# its paper value from a1, a3 in tests/cases/cubic_ideal.inc: A_IIP3^2 = (4/3)|a1/a3|, IIP3 = A^2/100 W
# (matched 50 ohm input, power available per tone). Limit 0.5 dB.
# usage: tclsh tests/iip3_cubic_check.tcl RESULTS INC
lassign $argv res inc
set fh [open $inc]; set t [read $fh]; close $fh
if {![regexp -line {^\.param\s+a1=(\S+)\s+a3=(\S+)} $t -> a1 a3]} { puts stderr "iip3_cubic_check: no '.param a1= a3=' in $inc"; exit 2 }
set paper [expr {10*log10((4.0/3.0)*abs($a1/$a3)/100.0/1e-3)}]
set got ""; set sl ""
set fh [open $res]
while {[gets $fh l] >= 0} {
    if {[regexp {^x_iip3_cubic\s+\S+\s+(\S+)} $l -> v]} { set got $v }
    if {[regexp {^x_iip3_cubic_slope\s+\S+\s+(\S+)} $l -> v]} { set sl $v }
}
close $fh
if {![string is double -strict $got]} { puts "FAIL: no IIP3 figure in $res (the run failed: see its log)"; exit 1 }
set d [expr {$got - $paper}]
set ok [expr {abs($d) <= 0.5}]
puts [format "%s cubic IIP3 %.3f dBm, paper %.3f dBm (a1 %s, a3 %s), diff %+.3f dB (limit 0.5, margin %+.3f), IM3 slope %s" \
    [expr {$ok ? "PASS" : "FAIL"}] $got $paper $a1 $a3 $d [expr {0.5-abs($d)}] $sl]
exit [expr {!$ok}]
