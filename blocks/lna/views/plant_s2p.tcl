#!/usr/bin/env tclsh
# Planted-fault copies of a Touchstone 1.0 two-port file (RI) for check_s2p.tcl (issue 32):
#   conj                       every Sij replaced by its complex conjugate (each imaginary part negated)
#   phase SIJ F DEG            SIJ rotated by DEG degrees at the one point nearest F Hz
#   gain SIJ DB F ?F ...?      |SIJ| scaled by DB at the point nearest each F Hz (phase kept)
# Comment and option lines are kept; the data are written as ngspice writes them (%e, 7 significant digits).
# usage: tclsh plant_s2p.tcl IN.s2p OUT.s2p conj | phase SIJ F DEG | gain SIJ DB F ?F ...?
lassign $argv in out kind sij a b
set col [dict create S11 1 S21 3 S12 5 S22 7]
if {$kind ni {conj phase gain} || ($kind ne "conj" && ![dict exists $col $sij])} {
    puts stderr "usage: plant_s2p.tcl IN.s2p OUT.s2p conj | phase SIJ F DEG | gain SIJ DB F ?F ...?"; exit 2
}
set fh [open $in]; set lines [split [read $fh] \n]; close $fh
set unit 1.0; set data {}
for {set i 0} {$i < [llength $lines]} {incr i} {
    set l [string trim [regsub {!.*$} [lindex $lines $i] ""]]
    if {$l eq ""} continue
    if {[string index $l 0] eq "#"} {
        set u [string toupper $l]
        if {[lsearch $u RI] < 0 || [lsearch $u S] < 0} { puts stderr "plant_s2p: $in is not an S-parameter file in RI"; exit 2 }
        foreach {k m} {HZ 1.0 KHZ 1e3 MHZ 1e6 GHZ 1e9} { if {[lsearch $u $k] >= 0} { set unit $m } }
        continue
    }
    if {[llength $l] != 9} { puts stderr "plant_s2p: $in line [expr {$i+1}]: not one two-port point per line"; exit 2 }
    lappend data $i
}
proc nearest {f} {
    global lines data unit
    set best -1; set bd Inf
    foreach i $data { set d [expr {abs([lindex [lindex $lines $i] 0]*$unit - $f)}]; if {$d < $bd} { set bd $d; set best $i } }
    return $best
}
proc fmt {row} { join [lmap x $row {format %e $x}] "  " }
set PI [expr {acos(-1)}]
set what {}
switch $kind {
    conj {
        foreach i $data {
            set r [lindex $lines $i]
            foreach k {2 4 6 8} { lset r $k [expr {-[lindex $r $k]}] }
            lset lines $i " [fmt $r]"
        }
        set what "every Sij conjugated ([llength $data] points)"
    }
    phase - gain {
        set k [dict get $col $sij]
        if {$kind eq "phase"} { set fs [list $a]; set rot $b; set g 1.0 } else { set fs [lrange $argv 5 end]; set rot 0.0; set g [expr {pow(10, $a/20.0)}] }
        if {![llength $fs]} { puts stderr "plant_s2p: no frequency given"; exit 2 }
        foreach f $fs {
            set i [nearest $f]
            set r [lindex $lines $i]
            set re [lindex $r $k]; set im [lindex $r $k+1]
            set c [expr {cos($rot*$PI/180)}]; set s [expr {sin($rot*$PI/180)}]
            lset r $k [expr {$g*($re*$c - $im*$s)}]; lset r $k+1 [expr {$g*($re*$s + $im*$c)}]
            lset lines $i " [fmt $r]"
            lappend what [format "%s %s at %.6g GHz" $sij [expr {$kind eq "phase" ? "rotated $rot deg" : "scaled $a dB"}] [expr {[lindex $r 0]*$unit/1e9}]]
        }
        set what [join $what {, }]
    }
}
set fh [open $out w]; puts -nonewline $fh [join $lines \n]; close $fh
puts "plant_s2p: $out: $what"
