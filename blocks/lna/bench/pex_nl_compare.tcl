#!/usr/bin/env tclsh
# pex_nl_compare.tcl ?-tol {ROW DB ...}? ?-corners LIST? FILE_A VIEW_A FILE_B VIEW_B
# Do two views agree on the post-layout nonlinear and supply rows (issue 14, deliver 6)? Reads results
# files (lines ROW VIEW.CORNER VALUE, blocks/lna/bench/pex_nonlin.tcl) and compares, at every corner of
# -corners (default tt), each row of -tol: |B - A| <= its tolerance in dB. Default tolerances (the brief):
# iip3_dbm 0.2, ip1db_dbm 0.2, supply_transfer_db 0.5, clock_spur_dbm 0.5.
# A row missing from either file at a corner is a FAIL (a substitution that produced nothing is no answer).
# Used for the known-answer check: the parasitic-free extraction (n), run through the same substitution
# path, must give the schematic's (pre) figures; the planted case (a wrong core in its place) must fail.
# Prints one line per row and corner and PEX_NL_COMPARE: PASS|FAIL; exit 0 only on PASS.
set tol {iip3_dbm 0.2 ip1db_dbm 0.2 supply_transfer_db 0.5 clock_spur_dbm 0.5}
set corners tt
while {[string match -* [lindex $argv 0]]} {
    switch -- [lindex $argv 0] {
        -tol { set tol [lindex $argv 1] }
        -corners { set corners [lindex $argv 1] }
        default { puts stderr "pex_nl_compare: unknown option [lindex $argv 0]"; exit 2 }
    }
    set argv [lrange $argv 2 end]
}
if {[llength $argv] != 4} { puts stderr "usage: pex_nl_compare.tcl ?-tol {ROW DB ...}? ?-corners LIST? FILE_A VIEW_A FILE_B VIEW_B"; exit 2 }
lassign $argv fa va fb vb
proc rd {f} {
    set d [dict create]
    set fh [open $f]
    foreach l [split [read $fh] \n] { if {[regexp {^(\w+)\s+(\S+)\s+(\S+)} $l -> r c v]} { dict set d $r,$c $v } }
    close $fh
    return $d
}
set A [rd $fa]; set B [rd $fb]
set ok 1; set n 0
foreach c $corners {
    foreach {r t} $tol {
        set ka $r,$va.$c; set kb $r,$vb.$c
        if {![dict exists $A $ka] || ![dict exists $B $kb]} {
            puts [format "  %-20s %-28s %s" $r $c "MISSING ([expr {[dict exists $A $ka] ? {} : "$va.$c "}][expr {[dict exists $B $kb] ? {} : "$vb.$c"}])  FAIL"]
            set ok 0; continue
        }
        set a [dict get $A $ka]; set b [dict get $B $kb]
        set d [expr {$b - $a}]; set v [expr {abs($d) <= $t}]
        incr n
        puts [format "  %-20s %-28s %s %9.3f  %s %9.3f  delta %+7.3f dB (limit %.2f)  %s" $r $c $va $a $vb $b $d $t [expr {$v ? "ok" : "FAIL"}]]
        if {!$v} { set ok 0 }
    }
}
if {$n == 0} { set ok 0 }
puts "PEX_NL_COMPARE: [expr {$ok ? {PASS} : {FAIL}}] $va vs $vb ($n rows at [join $corners {, }])"
exit [expr {!$ok}]
