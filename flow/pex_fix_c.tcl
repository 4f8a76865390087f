#!/usr/bin/env tclsh
# pex_fix_c.tcl IN.spice OUT.spice ?-gnd vss?
# Undo Magic's extresist capacitance double count (RTimothyEdwards/magic issue 550, seen in magic 8.3.629
# on SG13G2): for every net that extresist split into subnodes (NET, NET.tK, NET.nK), Magic writes the
# net's node capacitance -- which already includes all its coupling capacitance -- as capacitors to
# substrate spread over the subnodes, AND keeps each coupling capacitor. So each coupling cap is counted
# three times (once as itself, once in each end's ground cap). Correction, per resistive net N:
#     Cc(N) = sum of coupling capacitors with one end on N (any subnode)
#     Cg(N) = sum of N's capacitors to ground
#     every ground capacitor of N is scaled by (Cg - Cc)/Cg
# (keeps Magic's spread of C over the subnodes; the coupling capacitors stay as written). Nets without
# resistors (not touched by extresist) are left alone. Stops when Cc > Cg on a net.
# Derived from the RC netlist alone; flow/check_pex_c.tcl checks the result against the lumped-C view.
# Prints `pex_fix_c: nets=N removed=X fF of Y fF ground C` and one `pex_fix_c: NET Cg Cc` line per net.
array set o {-gnd vss}
if {[llength $argv] < 2} { puts stderr "usage: pex_fix_c.tcl IN.spice OUT.spice ?-gnd vss?"; exit 2 }
lassign $argv fin fout
foreach {k v} [lrange $argv 2 end] { set o($k) $v }
set gnd $o(-gnd)
source [file join [file dirname [file normalize [info script]]] pex_lib.tcl]
set fh [open $fin]; set t [read $fh]; close $fh
regsub -all {\n\+} $t { } t
set lines [split $t \n]
set cg [dict create]; set cc [dict create]; set res [dict create]
foreach line $lines {
    set tk [regexp -all -inline {\S+} $line]
    if {[regexp {^[Rr]} [lindex $tk 0]] && [llength $tk] >= 4} {
        dict set res [base [lindex $tk 1]] 1; dict set res [base [lindex $tk 2]] 1; continue
    }
    if {![regexp {^[Cc]} [lindex $tk 0]] || [llength $tk] < 4} continue
    set a [base [lindex $tk 1]]; set b [base [lindex $tk 2]]; set c [num [lindex $tk 3]]
    if {$a eq $b} continue
    if {$b eq $gnd} { add cg $a $c } elseif {$a eq $gnd} { add cg $b $c } else { add cc $a $c; add cc $b $c }
}
set scale [dict create]; set rem 0.0; set tot 0.0; set n 0; set err 0
foreach net [lsort [dict keys $cg]] {
    set g [dict get $cg $net]; set tot [expr {$tot+$g}]
    if {![dict exists $res $net] || $net eq $gnd || ![dict exists $cc $net]} continue
    set x [dict get $cc $net]
    if {$x > $g} { puts "pex_fix_c: ERROR net $net coupling [format %.3f [expr {$x*1e15}]] fF > ground [format %.3f [expr {$g*1e15}]] fF"; set err 1; continue }
    dict set scale $net [expr {($g-$x)/$g}]
    set rem [expr {$rem+$x}]; incr n
    puts [format "pex_fix_c: %-16s Cg %9.3f fF  Cc %9.3f fF  -> %9.3f fF" $net [expr {$g*1e15}] [expr {$x*1e15}] [expr {($g-$x)*1e15}]]
}
if {$err} { exit 1 }
set out {}
foreach line $lines {
    set tk [regexp -all -inline {\S+} $line]
    if {[regexp {^[Cc]} [lindex $tk 0]] && [llength $tk] >= 4} {
        lassign $tk nm a b v
        set na [base $a]; set nb [base $b]
        set s ""
        if {$nb eq $gnd && [dict exists $scale $na]} { set s [dict get $scale $na] }
        if {$na eq $gnd && [dict exists $scale $nb]} { set s [dict get $scale $nb] }
        if {$s ne ""} { set line "$nm $a $b [format %.6g [expr {[num $v]*$s}]]" }
    }
    lappend out $line
}
set fh [open $fout w]
puts $fh "* ground capacitance corrected by flow/pex_fix_c.tcl (extresist double count, magic issue 550): $n nets, [format %.1f [expr {$rem*1e15}]] fF removed"
puts -nonewline $fh [join $out \n]
close $fh
puts [format "pex_fix_c: nets=%d removed=%.1f fF of %.1f fF ground C -> %s" $n [expr {$rem*1e15}] [expr {$tot*1e15}] $fout]
