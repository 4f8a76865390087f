#!/usr/bin/env tclsh
# check_s2p.tcl VIEW.s2p REF.s2p ?-band {f1 f2}? ?-tol-db DB? ?-tol-deg DEG? ?-params {S11 S21 S12 S22}? ?-plant DB?
# The committed Touchstone view against the sp bench's own file of this commit (issues 22, 32): the complex Sij,
# magnitude and phase, at every frequency point over the whole range the view states (README: 10 MHz-20 GHz).
#   - the view is the bench's own output (same deck, same grid): every REF point in the band must be a VIEW point
#     and every VIEW point a REF point in the band (frequencies equal to 1e-6), and the VIEW must reach both band
#     edges to within its own grid step; no interpolation (a different grid fails: regenerate the view with `make`);
#   - at each point and parameter the ratio VIEW/REF: |20 log10 |ratio|| <= -tol-db and |arg(ratio)| <= -tol-deg
#     (the phase of the ratio, in (-180, 180]: no unwrapping, no wrap error).
# Tolerances (default 0.001 dB, 0.01 deg): both files are printed with 7 significant digits per real and imaginary
# part (ngspice %e), a rounding of at most 5e-7 of each part, 1.4e-6 of |S| in the ratio of two prints:
# 1.2e-5 dB and 8e-5 deg. The tolerances are 100 times that, for round-off differences between two runs of the
# same deck (other host, other build); a 1 dB error is 1000 times the dB tolerance, a 90 deg phase 9000 times the
# phase tolerance, the complex conjugate (phase error 2 arg S) fails wherever arg S is beyond 0.005 deg of 0/180.
# Reads Touchstone 1.0 two-port files, RI/MA/DB (angles in degrees), Hz/kHz/MHz/GHz.
# -plant DB: VIEW's S21 scaled by DB before the comparison (the check's planted case).
# Prints per parameter the worst magnitude and phase difference and the margin to the tolerance, then
# "check_s2p: PASS|FAIL ..."; exit 0 only on PASS, 1 on FAIL, 2 on bad input.
proc die {m} { puts "check_s2p: ERROR $m"; exit 2 }
set opt [dict create -band {10e6 20e9} -tol-db 0.001 -tol-deg 0.01 -params {S11 S21 S12 S22} -plant 0]
set args {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {[dict exists $opt $a]} { dict set opt $a [lindex $argv [incr i]] } elseif {[string match -* $a]} { die "unknown option $a" } else { lappend args $a }
}
if {[llength $args] != 2} { die "usage: check_s2p.tcl VIEW.s2p REF.s2p ?-band {f1 f2}? ?-tol-db DB? ?-tol-deg DEG?" }
set PI [expr {acos(-1)}]
proc read_s2p {f} {
    global PI
    if {![file readable $f]} { die "cannot read $f" }
    set fh [open $f]; set t [read $fh]; close $fh
    set unit HZ; set fmt MA; set seen 0; set toks {}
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
                RI { lappend row $a $b }
                MA { lappend row [expr {$a*cos($b*$PI/180)}] [expr {$a*sin($b*$PI/180)}] }
                DB { set m [expr {pow(10, $a/20.0)}]; lappend row [expr {$m*cos($b*$PI/180)}] [expr {$m*sin($b*$PI/180)}] }
            }
        }
        lappend pts $row
    }
    return $pts   ;# {f reS11 imS11 reS21 imS21 reS12 imS12 reS22 imS22} in file order (Touchstone 1.0)
}
set vf [lindex $args 0]; set rf [lindex $args 1]
set view [read_s2p $vf]
set ref  [read_s2p $rf]
set pl [dict get $opt -plant]
if {$pl != 0} {
    set g [expr {pow(10, $pl/20.0)}]
    set view [lmap p $view { lset p 3 [expr {[lindex $p 3]*$g}]; lset p 4 [expr {[lindex $p 4]*$g}]; set p }]
}
lassign [dict get $opt -band] f1 f2
set tdb [dict get $opt -tol-db]; set tdeg [dict get $opt -tol-deg]
set col [dict create S11 1 S21 3 S12 5 S22 7]
foreach p [dict get $opt -params] { if {![dict exists $col $p]} { die "unknown parameter $p" } }
proc inband {f} { global f1 f2; expr {$f >= $f1*(1-1e-6) && $f <= $f2*(1+1e-6)} }
proc same {a b} { expr {abs($a - $b) <= 1e-6*max(abs($a), abs($b))} }
set ok 1; set msgs {}
# the grids: the same points over the band, the view reaching both edges
set vin [lmap p $view { if {![inband [lindex $p 0]]} { lappend msgs "VIEW point [format %.6g [lindex $p 0]] Hz is outside the checked range $f1-$f2 Hz"; continue }; set p }]
set rin [lmap p $ref  { if {![inband [lindex $p 0]]} continue; set p }]
# each edge reached as closely as the view's own grid allows: the first point within one step of f1, the last
# within one step of f2 (the bench's `sp dec 40 10Meg 20G` ends at 19.95 GHz)
set vfs [lsort -real [lmap p $vin {lindex $p 0}]]
set n [llength $vfs]
if {$n < 2 || [lindex $vfs 0] - $f1 > ([lindex $vfs 1] - [lindex $vfs 0])*(1+1e-6) || $f2 - [lindex $vfs end] > ([lindex $vfs end] - [lindex $vfs end-1])*(1+1e-6)} {
    lappend msgs "VIEW covers [expr {$n ? "[format %.6g [lindex $vfs 0]]-[format %.6g [lindex $vfs end]] Hz" : "no point"}], not the stated $f1-$f2 Hz"
}
set left $vin; set pairs {}
foreach r $rin {
    set f [lindex $r 0]; set hit -1
    for {set i 0} {$i < [llength $left]} {incr i} { if {[same [lindex $left $i 0] $f]} { set hit $i; break } }
    if {$hit < 0} { lappend msgs "bench point [format %.6g $f] Hz is not a VIEW point"; continue }
    lappend pairs [lindex $left $hit] $r
    set left [lreplace $left $hit $hit]
}
foreach p $left { lappend msgs "VIEW point [format %.6g [lindex $p 0]] Hz is not a point of the bench's output (not compared)" }
if {[llength $msgs]} { set ok 0 }
if {![llength $pairs]} { lappend msgs "no point compared"; set ok 0 }
set out {}; set wdb 0.0; set wdeg 0.0; set npts [expr {[llength $pairs]/2}]
foreach p [dict get $opt -params] {
    set k [dict get $col $p]
    set mdb 0.0; set fdb 0; set mdeg 0.0; set fdeg 0; set nbad 0
    foreach {v r} $pairs {
        set a [lindex $v $k]; set b [lindex $v $k+1]; set c [lindex $r $k]; set d [lindex $r $k+1]
        set den [expr {$c*$c + $d*$d}]
        if {$den == 0} {
            # the bench's Sij printed as exactly 0: the view must be 0 too
            if {$a != 0 || $b != 0} { incr nbad; lappend msgs "$p at [format %.6g [lindex $r 0]] Hz: bench 0, view $a $b" }
            continue
        }
        set re [expr {($a*$c + $b*$d)/$den}]; set im [expr {($b*$c - $a*$d)/$den}]
        set ddb [expr {hypot($re, $im) > 0 ? 20*log10(hypot($re, $im)) : -400.0}]
        set ddeg [expr {atan2($im, $re)*180/$PI}]
        if {abs($ddb) > abs($mdb)} { set mdb $ddb; set fdb [lindex $r 0] }
        if {abs($ddeg) > abs($mdeg)} { set mdeg $ddeg; set fdeg [lindex $r 0] }
        if {abs($ddb) > $tdb || abs($ddeg) > $tdeg} {
            if {!$nbad} { set first [format "%s at %.4g GHz: view/bench %+.4f dB, %+.3f deg" $p [expr {[lindex $r 0]/1e9}] $ddb $ddeg] }
            incr nbad
        }
    }
    if {$nbad} { set ok 0; lappend msgs "$p: $nbad of $npts points beyond the tolerance, the first $first" }
    set wdb [expr {max($wdb, abs($mdb))}]; set wdeg [expr {max($wdeg, abs($mdeg))}]
    lappend out [format "%s %s, %s" $p [expr {$mdb == 0 ? "0 dB (every point)" : [format "%+.2e dB at %.4g GHz" $mdb [expr {$fdb/1e9}]]}] \
        [expr {$mdeg == 0 ? "0 deg (every point)" : [format "%+.2e deg at %.4g GHz" $mdeg [expr {$fdeg/1e9}]]}]]
}
foreach m [lrange $msgs 0 19] { puts "check_s2p: FAIL $m" }
if {[llength $msgs] > 20} { puts "check_s2p: FAIL ... and [expr {[llength $msgs] - 20}] more" }
puts [format "check_s2p: %s %d points x %d parameters, %g-%g GHz, complex Sij (tolerance %g dB, %g deg): largest view/bench %s; margins %.4g dB, %.4g deg (%s against %s)" \
    [expr {$ok ? {PASS} : {FAIL}}] $npts [llength [dict get $opt -params]] [expr {$f1/1e9}] [expr {$f2/1e9}] $tdb $tdeg [join $out {; }] \
    [expr {$tdb - $wdb}] [expr {$tdeg - $wdeg}] $vf $rf]
exit [expr {!$ok}]
