#!/usr/bin/env tclsh
# Hold a P1dB deck's figures on the ideal cubic (tests/cases/cubic_ideal.inc; run through flow/corners.tcl, e.g.
# the LNA's own p1db_bench_short.spice with the cubic swapped in for its circuit) to the answers on paper.
# usage: tclsh tests/p1db_cubic_check.tcl RUNDIR INC ?-tol DB?
#   RUNDIR  one run's folder (DIR/tt/BENCH): the deck as run (BENCH.spice: its `set p1_levels = (...)`) and
#           results.txt (lines `# f F ip1db X g0 G` per tone, and the row `ip1db_dbm CORNER X`)
#   INC     the cubic's `.param a1=.. a3=..` line
# On paper (matched 50 ohm source, P = A^2/100 W available): one tone's gain is G(P) = 20 log10(a1) +
# 20 log10(1 + (3/4)(a3/a1) 100 P); the true input 1 dB compression point P1 solves G(P1) = G(0) - 1 dB,
# i.e. P1 = (1 - 10^(-1/20)) / ((3/4)|a3/a1| 100) W, 9.64 dB below the IIP3 (4/3)|a1/a3|/100 W.
# The method (flow/ngspice/p1db_sweep.inc) interpolates G linearly in dB between the two levels that straddle
# G0 - 1 dB. Each tone's figure must be
#   (1) the method's own answer on paper for these levels, within -tol (default 0.02 dB: the numerical error of
#       the transient and DFT, 0.002 dB on this circuit at the benches' 4 ps step; a wrong pair of levels or a
#       wrong interpolation is off by far more);
#   (2) within the method's error band around the true P1: G(P) in dB is concave in P in dBm (compression grows
#       with level), so the chord always crosses G0 - 1 dB early; for a bracket of width H (the levels about P1
#       on paper) the worst reading over every placement of the bracket about P1, derived here by a scan, is
#       the lower edge (4 dB: 0.51 dB low on this cubic; 2 dB: 0.13; 0.5 dB: 0.008); the upper edge is P1.
#       Both edges are widened by -tol.
#   (3) G0 (the first level's gain) = 20 log10(a1) within 0.05 dB (the 4 ps step's amplitude error is 0.017 dB
#       at 5.5 GHz: it scales every level alike, so it leaves the compression untouched).
# The row ip1db_dbm must be the least of the tones' figures. Exit 1 on any FAIL.
set tol 0.02
lassign $argv rd inc
if {[lindex $argv 2] eq "-tol"} { set tol [lindex $argv 3] }
if {$rd eq "" || $inc eq ""} { puts stderr "usage: p1db_cubic_check.tcl RUNDIR INC ?-tol DB?"; exit 2 }
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
if {![regexp -line {^\.param\s+a1=(\S+)\s+a3=(\S+)} [slurp $inc] -> a1 a3]} { puts stderr "p1db_cubic_check: no '.param a1= a3=' in $inc"; exit 2 }
set decks [glob -nocomplain $rd/*.spice]
if {[llength $decks] != 1} { puts stderr "p1db_cubic_check: want one deck in $rd, found [llength $decks]"; exit 2 }
set deck [lindex $decks 0]; set bench [file rootname [file tail $deck]]
if {![regexp -line {^\s*set\s+p1_levels\s*=\s*\(([^)]*)\)} [slurp $deck] -> levels]} { puts stderr "p1db_cubic_check: no p1_levels in $deck"; exit 2 }
set levels [string trim $levels]

# ---- on paper
set k [expr {0.75*($a3/$a1)*100.0}]       ;# gain ratio r(P) = 1 + k*P (P in W)
if {$k >= 0} { puts stderr "p1db_cubic_check: a3/a1 >= 0: the cubic does not compress"; exit 2 }
proc G {p} { global a1 k; set r [expr {1 + $k*1e-3*pow(10, $p/10.0)}]
    if {$r <= 0} { return -1e9 }; return [expr {20*log10($a1) + 20*log10($r)}] }
set iip3 [expr {10*log10((4.0/3.0)*abs($a1/$a3)/100.0/1e-3)}]
set p1 [expr {10*log10((1 - pow(10, -1/20.0))/(-$k)/1e-3)}]
# the method on paper: G0 at the first level, the first level below G0 - 1 dB and the one before it
set g0 [G [lindex $levels 0]]; set pp ""; set pred ""
foreach p [lrange $levels 1 end] {
    if {[G $p] < $g0 - 1} {
        set pred [expr {$pp + ($p - $pp)*([G $pp] - $g0 + 1)/([G $pp] - [G $p])}]
        set lo $pp; set hi $p; break
    }
    set pp $p
}
if {$pred eq ""} { puts "FAIL $bench: on paper the levels ($levels) never reach 1 dB of compression"; exit 1 }
# the bracket width about P1 on paper, and the method's worst error over every placement of such a bracket
set sl [lsort -real $levels]; set h ""
for {set i 1} {$i < [llength $sl]} {incr i} {
    if {[lindex $sl [expr {$i-1}]] <= $p1 && $p1 < [lindex $sl $i]} { set h [expr {[lindex $sl $i] - [lindex $sl [expr {$i-1}]]}] }
}
if {$h eq ""} { puts "FAIL $bench: the levels ($levels) do not straddle P1 $p1 dBm"; exit 1 }
set emin 0.0; set emax 0.0; set n 2000
for {set i 0} {$i <= $n} {incr i} {
    set a [expr {$p1 - $h + $h*$i/double($n)}]; set b [expr {$a + $h}]
    set ga [expr {[G $a] - [G -100]}]; set gb [expr {[G $b] - [G -100]}]
    if {$ga < -1 || $gb >= -1} continue
    set e [expr {$a + $h*($ga + 1)/($ga - $gb) - $p1}]
    if {$e < $emin} { set emin $e }; if {$e > $emax} { set emax $e }
}
set wlo [expr {$p1 + $emin - $tol}]; set whi [expr {$p1 + $emax + $tol}]
puts [format "p1db_cubic_check %s: a1 %s a3 %s: IIP3 %.3f dBm, P1 %.3f dBm (IIP3 %+.2f dB) on paper; levels %s; bracket %g dB about P1: linear interpolation reads %.4f to %+.4f dB off (scan)" \
    $bench $a1 $a3 $iip3 $p1 [expr {$p1 - $iip3}] $levels $h $emin $emax]

# ---- the run's figures
set fs {}; set row ""
foreach l [split [slurp $rd/results.txt] \n] {
    if {[regexp {^#\s*f\s+(\S+)\s+ip1db\s+(\S+)\s+g0\s+(\S+)} $l -> f v g]} { lappend fs $f $v $g }
    if {[regexp {^ip1db_dbm\s+\S+\s+(\S+)} $l -> v]} { set row $v }
}
set bad 0
if {![llength $fs]} { puts "FAIL $bench: no '# f F ip1db X g0 G' line in $rd/results.txt (the run failed: see its log)"; exit 1 }
set least ""
foreach {f v g} $fs {
    if {![string is double -strict $v] || ![string is double -strict $g]} { puts "FAIL $bench f $f: no figure ($v, G0 $g)"; set bad 1; continue }
    if {$least eq "" || $v < $least} { set least $v }
    set d1 [expr {$v - $pred}]
    set ok1 [expr {abs($d1) <= $tol}]
    set ok2 [expr {$v >= $wlo && $v <= $whi}]
    set dg [expr {$g - 20*log10($a1)}]
    set ok3 [expr {abs($dg) <= 0.05}]
    puts [format "%s %s f %s: IP1dB %.4f dBm; method on paper (levels %g/%g) %.4f, diff %+.4f dB (limit %g, margin %+.4f); true P1 %.4f, band \[%.4f, %.4f\] (margin %+.4f low, %+.4f high); G0 %.4f dB, paper %.4f (diff %+.4f, limit 0.05)" \
        [expr {$ok1 && $ok2 && $ok3 ? "PASS" : "FAIL"}] $bench $f $v $lo $hi $pred $d1 $tol [expr {$tol - abs($d1)}] \
        $p1 $wlo $whi [expr {$v - $wlo}] [expr {$whi - $v}] $g [expr {20*log10($a1)}] $dg]
    if {!($ok1 && $ok2 && $ok3)} { set bad 1 }
}
if {![string is double -strict $row]} { puts "FAIL $bench: no ip1db_dbm row"; set bad 1 } elseif {$least ne "" && $row != $least} {
    puts "FAIL $bench: row ip1db_dbm $row is not the least of the tones' figures ($least)"; set bad 1
} else { puts "PASS $bench: row ip1db_dbm $row = the least of the tones' figures" }
exit $bad
