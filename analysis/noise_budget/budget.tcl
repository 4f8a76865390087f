#!/usr/bin/env tclsh
# budget.tcl -- NF budget of the LNA from the .noise vectors of noise_budget.spice (ASCII raw file).
# usage: tclsh analysis/noise_budget/budget.tcl RAWFILE ?TITLE? ?-plant?
#   -plant: counts every per-source vector as well as its total (the mistake this check exists for): must FAIL
# Each element's output noise power N_e is referred to a 290 K source: (F - 1)_e = N_e / (4 k 290 50 |G|^2)
# with G = onoise/inoise (ngspice's inoise is the output noise divided by the gain from the source's EMF; the
# ports' z0 add no noise in .noise). A MOS device (OSDI PSP) reports a total vector and one per noise source:
# the total is taken (its sources are listed for M1 only); so for resistors (_thermal, _1overf). Elements
# inside a spiral's pi model are summed into the spiral. Held: the element powers add up to the total output noise within 1 % (no correlated
# generators are lost or counted twice); the figure is printed with the NF it gives.
set f [lindex $argv 0]; set title [lindex $argv 1]; set plant [expr {[lindex $argv 2] eq "-plant"}]
set fh [open $f]; set lines [split [read $fh] \n]; close $fh
set names {}; set vals {}; set mode hdr
foreach l $lines {
    if {$mode eq "hdr"} {
        if {[regexp {^No\. Points:\s+(\d+)} $l -> np]} continue
        if {[string match Variables:* $l]} { set mode var; continue }
    } elseif {$mode eq "var"} {
        if {[string match Values:* $l]} { set mode val; continue }
        lappend names [lindex $l 1]
    } else {
        foreach tok [regexp -all -inline {\S+} $l] { lappend vals $tok }
    }
}
set nv [llength $names]
# values: per point, an index then nv numbers
set pts {}
set i 0
while {$i < [llength $vals]} {
    set row [lrange $vals [expr {$i+1}] [expr {$i+$nv}]]
    lappend pts $row
    incr i [expr {$nv+1}]
}
set k 1.380649e-23
set out {}
set grand_ok 1
foreach row $pts {
    array unset v
    foreach n $names x $row { if {![info exists v($n)]} { set v($n) $x } }   ;# a name listed twice (flicker) once
    set G [expr {$v(onoise_spectrum)/$v(inoise_spectrum)}]
    set ns [expr {4*$k*290*50*$G*$G}]
    set tot [expr {$v(onoise_spectrum)**2}]
    array unset e; array unset m1
    # every generator has a total vector NAME and one vector per noise source NAME_<source> (OSDI devices,
    # resistors: _thermal, _1overf; some source names listed twice): the totals are taken, the sources
    # skipped (M1's are listed). Element = the instance below the bench's X1 (a spiral's pi-model parts summed)
    set nn [lmap n [array names v onoise_*] { string range $n 7 end }]
    set nn [lsearch -all -inline -not -exact $nn spectrum]
    foreach s $nn {
        set sub [lsearch -all -inline -glob $nn "${s}_*"]
        set issub 0
        foreach t $nn { if {$t ne $s && [string match "${t}_*" $s]} { set issub 1; break } }
        if {$issub && !$plant} continue
        set inst [join [lrange [split $s .] 1 2] .]
        if {![info exists e($inst)]} { set e($inst) 0.0 }
        set e($inst) [expr {$e($inst) + $v(onoise_$s)**2}]
        if {$inst eq "x1.xm1"} { foreach t $sub { set m1([string range $t [string length $s] end]) [expr {$v(onoise_$t)**2}] } }
    }
    set sum 0.0; foreach n [array names e] { set sum [expr {$sum + $e($n)}] }
    set ok [expr {abs($sum/$tot - 1) < 0.01}]
    if {!$ok} { set grand_ok 0 }
    set nf [expr {10*log10(1+$tot/$ns)}]
    lappend out [format "### %s %.2f GHz: NF %.2f dB (F - 1 = %.3f; elements add to %.4f of the total output noise)" $title [expr {$v(frequency)/1e9}] $nf [expr {$tot/$ns}] [expr {$sum/$tot}]]
    lappend out "" "| element | F - 1 share | % of the added noise | NF if only it were noisy (dB) |" "|---|---|---|---|"
    set lst {}; foreach n [array names e] { lappend lst [list $n $e($n)] }
    set acc 0.0
    foreach x [lsort -real -decreasing -index 1 $lst] {
        lassign $x n p
        if {$acc > 0.98*$tot && $p < 0.01*$tot} break
        set acc [expr {$acc+$p}]
        lappend out [format "| %s | %.4f | %.1f | %.2f |" [string range $n 3 end] [expr {$p/$ns}] [expr {100*$p/$tot}] [expr {10*log10(1+$p/$ns)}]]
    }
    set ml {}; foreach n [array names m1] { if {$m1($n) > 0.02*$e(x1.xm1)} { lappend ml [format "%s %.0f %%" [string trimleft $n _] [expr {100*$m1($n)/$e(x1.xm1)}]] } }
    lappend out "" "M1's own sources (share of M1's noise): [join $ml {, }]" ""
}
puts [join $out \n]
puts "noise budget: [expr {$grand_ok ? {PASS} : {FAIL}}] (element powers add up to the total within 1 %)"
exit [expr {!$grand_ok}]
