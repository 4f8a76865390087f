#!/usr/bin/env tclsh
# check_s2p.tcl VIEW.s2p REF.s2p ?-band {f1 f2}? ?-tol DB? ?-params {S11 S21 S12 S22}? ?-plant DB?
# The committed Touchstone view against the sp bench's own file of this commit (issue 22): |Sij| in dB at every
# frequency of REF inside the band, VIEW interpolated linearly in frequency (magnitude in dB) between its points.
# Reads Touchstone 1.0 two-port files, RI/MA/DB, Hz/kHz/MHz/GHz. A REF point outside VIEW's range fails.
# -plant DB: VIEW's |S21| raised by DB before the comparison (the check's planted case).
# Prints "check_s2p: PASS|FAIL max |d|S21|| = x dB at f GHz ..."; exit 0 only on PASS, 2 on bad input.
proc die {m} { puts "check_s2p: ERROR $m"; exit 2 }
set opt [dict create -band {2.4e9 5.9e9} -tol 0.1 -params {S11 S21 S12 S22} -plant 0]
set args {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {[dict exists $opt $a]} { dict set opt $a [lindex $argv [incr i]] } elseif {[string match -* $a]} { die "unknown option $a" } else { lappend args $a }
}
if {[llength $args] != 2} { die "usage: check_s2p.tcl VIEW.s2p REF.s2p ?-band {f1 f2}? ?-tol DB?" }
proc read_s2p {f} {
    if {![file readable $f]} { die "cannot read $f" }
    set fh [open $f]; set t [read $fh]; close $fh
    set unit Hz; set fmt MA; set seen 0; set toks {}
    foreach l [split $t \n] {
        set l [string trim [regsub {!.*$} $l ""]]
        if {$l eq ""} continue
        if {[string index $l 0] eq "#"} {
            foreach w [lrange [string toupper $l] 1 end] {
                if {$w in {HZ KHZ MHZ GHZ}} { set unit $w }
                if {$w in {RI MA DB}} { set fmt $w }
                if {$w in {Y Z G H}} { die "$f: parameter type $w is not S" }
            }
            set seen 1; continue
        }
        foreach w $l { if {![string is double -strict $w]} { die "$f: not a number '$w'" }; lappend toks $w }
    }
    if {!$seen} { die "$f: no option line" }
    if {[llength $toks] % 9 || ![llength $toks]} { die "$f: [llength $toks] numbers, not a whole number of 2-port points" }
    set mul [dict get {HZ 1.0 KHZ 1e3 MHZ 1e6 GHZ 1e9} $unit]
    set pts {}
    foreach {f a1 b1 a2 b2 a3 b3 a4 b4} $toks {
        set row [list [expr {$f*$mul}]]
        foreach {a b} [list $a1 $b1 $a2 $b2 $a3 $b3 $a4 $b4] {
            switch $fmt {
                RI { set m [expr {hypot($a,$b)}]; lappend row [expr {$m > 0 ? 20.0*log10($m) : -400.0}] }
                MA { lappend row [expr {$a > 0 ? 20.0*log10($a) : -400.0}] }
                DB { lappend row $a }
            }
        }
        lappend pts $row
    }
    return $pts   ;# {f S11dB S21dB S12dB S22dB} in file order (Touchstone 1.0: S11 S21 S12 S22)
}
set view [read_s2p [lindex $args 0]]
set ref  [read_s2p [lindex $args 1]]
if {[dict get $opt -plant] != 0} { set view [lmap p $view {lset p 2 [expr {[lindex $p 2] + [dict get $opt -plant]}]}] }
lassign [dict get $opt -band] f1 f2
set col [dict create S11 1 S21 2 S12 3 S22 4]
foreach p [dict get $opt -params] { if {![dict exists $col $p]} { die "unknown parameter $p" } }
proc at {pts f k} {
    set prev ""
    foreach p $pts {
        if {abs([lindex $p 0] - $f) <= 1e-6*$f} { return [lindex $p $k] }
        if {$prev ne "" && [lindex $prev 0] < $f && [lindex $p 0] > $f} {
            set x [expr {($f - [lindex $prev 0])/([lindex $p 0] - [lindex $prev 0])}]
            return [expr {[lindex $prev $k] + $x*([lindex $p $k] - [lindex $prev $k])}]
        }
        set prev $p
    }
    return ""
}
set ok 1; set n 0; set out {}
foreach p [dict get $opt -params] {
    set k [dict get $col $p]; set worst 0.0; set wf 0
    foreach r $ref {
        set f [lindex $r 0]
        if {$f < $f1*(1-1e-9) || $f > $f2*(1+1e-9)} continue
        set v [at $view $f $k]
        if {$v eq ""} { puts "check_s2p: FAIL $p: [format %.4g [expr {$f/1e9}]] GHz is outside [lindex $args 0]"; set ok 0; continue }
        incr n
        set d [expr {$v - [lindex $r $k]}]
        if {abs($d) > abs($worst)} { set worst $d; set wf $f }
    }
    if {abs($worst) > [dict get $opt -tol]} { set ok 0 }
    lappend out [format "%s %+.3f dB at %.3f GHz" $p $worst [expr {$wf/1e9}]]
}
if {!$n} { puts "check_s2p: FAIL no reference point in the band"; exit 1 }
puts "check_s2p: [expr {$ok ? {PASS} : {FAIL}}] largest |view - bench| in [expr {$f1/1e9}]-[expr {$f2/1e9}] GHz (tolerance [dict get $opt -tol] dB): [join $out {; }] ([lindex $args 0] against [lindex $args 1])"
exit [expr {!$ok}]
