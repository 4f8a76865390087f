#!/usr/bin/env tclsh
# check_pex_c.tcl RC.spice LUMPED.spice ?-gnd vss? ?-tol 0.05? ?-abs 5? ?-min 1?
# Capacitance bookkeeping check of an RC extraction against the lumped-C extraction of the same layout
# (flow/run_pex.tcl views rc and c). Per net (extresist subnodes NET.tK / NET.nK merged into NET):
#   cg  = sum of capacitors from the net to the ground net (-gnd)
#   cc  = sum of coupling capacitors from the net to any other net
#   tot = cg + cc  (the R-free total capacitance the net sees)
# A net fails when |tot_rc - tot_c| > max(tol*tot_c, abs fF) or |cg_rc - cg_c| > max(tol*cg_c, abs fF).
# Nets whose lumped total is below -min fF are only listed. Prints one line per net with at least -min fF
# and `check_pex_c: PASS|FAIL nets=N bad=M total_rc=.. total_c=.. fF`; exit 1 on FAIL.
# -abs 5 fF: Magic's `extract do resistance` itself gives rfin 4.7 fF more substrate C than the plain
# extraction (.ext node record 53.7 vs 48.9 fF, layout of 2026-12-16), unrelated to extresist.
# A double-counted netlist (Magic extresist adding each coupling cap to both nodes' substrate cap too,
# RTimothyEdwards/magic issue 550) fails: its cg exceeds the lumped cg by the coupling sum.
array set o {-gnd vss -tol 0.05 -abs 5 -min 1}
if {[llength $argv] < 2} { puts stderr "usage: check_pex_c.tcl RC.spice LUMPED.spice ?-gnd vss? ?-tol 0.05? ?-abs 5? ?-min 1?"; exit 2 }
lassign $argv frc fc
foreach {k v} [lrange $argv 2 end] { if {![info exists o($k)]} { puts stderr "check_pex_c: unknown option $k"; exit 2 }; set o($k) $v }
source [file join [file dirname [file normalize [info script]]] pex_lib.tcl]
proc load {f gnd} {
    set fh [open $f]; set t [read $fh]; close $fh
    regsub -all {\n\+} $t { } t
    set cg [dict create]; set cc [dict create]
    foreach line [split $t \n] {
        set tk [regexp -all -inline {\S+} $line]
        if {![regexp {^[Cc]} [lindex $tk 0]] || [llength $tk] < 4} continue
        set a [base [lindex $tk 1]]; set b [base [lindex $tk 2]]; set c [expr {[num [lindex $tk 3]]*1e15}]
        if {$a eq $b} continue
        if {$b eq $gnd} { add cg $a $c; continue }
        if {$a eq $gnd} { add cg $b $c; continue }
        foreach n [list $a $b] { add cc $n $c }
    }
    return [list $cg $cc]
}
lassign [load $frc $o(-gnd)] cgr ccr
lassign [load $fc $o(-gnd)] cgc ccc
set nets [lsort -unique [concat [dict keys $cgr] [dict keys $ccr] [dict keys $cgc] [dict keys $ccc]]]
proc g {d k} { expr {[dict exists $d $k] ? [dict get $d $k] : 0.0} }
set bad 0; set n 0; set sr 0.0; set sc 0.0
puts [format "%-22s %9s %9s %9s %9s %9s %9s  %s" net cg_rc cg_c cc_rc cc_c tot_rc tot_c verdict]
foreach net $nets {
    set a [g $cgr $net]; set b [g $cgc $net]; set x [g $ccr $net]; set y [g $ccc $net]
    set tr [expr {$a+$x}]; set tc [expr {$b+$y}]
    set sr [expr {$sr+$tr}]; set sc [expr {$sc+$tc}]
    if {$tc < $o(-min) && $tr < $o(-min)} continue
    incr n
    set v ok
    if {abs($tr-$tc) > max($o(-tol)*$tc, $o(-abs))} { set v BAD-total }
    if {abs($a-$b) > max($o(-tol)*$b, $o(-abs))} { append v " BAD-ground" }
    if {$v ne "ok"} { incr bad }
    puts [format "%-22s %9.2f %9.2f %9.2f %9.2f %9.2f %9.2f  %s" $net $a $b $x $y $tr $tc $v]
}
set r [expr {$bad ? "FAIL" : "PASS"}]
puts [format "check_pex_c: %s nets=%d bad=%d total_rc=%.1f total_c=%.1f fF" $r $n $bad $sr $sc]
exit [expr {$bad ? 1 : 0}]
