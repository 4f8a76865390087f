#!/usr/bin/env tclsh
# Planted-fault copies of a LEF for check_lef.py (issue 15): the pin PIN removed, or its rectangles moved by DX um;
# or (issue 32) pin statements set to other values, e.g. `set vdd USE GROUND vss USE POWER` (power and ground
# exchanged), `set rfin DIRECTION OUTPUT rfout DIRECTION INPUT`. Each triple must change one existing line.
# usage: tclsh plant_lef.tcl IN.lef OUT.lef missing PIN | moved PIN DX | set PIN KEYWORD VALUE ?PIN KEYWORD VALUE ...?
lassign $argv in out kind pin dx
set fh [open $in]; set lines [split [read $fh] \n]; close $fh
if {$kind eq "set"} {
    set sets [lrange $argv 3 end]
    if {![llength $sets] || [llength $sets] % 3} { puts stderr "plant_lef: set needs PIN KEYWORD VALUE triples"; exit 2 }
    foreach {p k v} $sets {
        set inpin 0; set n 0
        for {set i 0} {$i < [llength $lines]} {incr i} {
            set l [lindex $lines $i]
            if {[regexp "^\\s*PIN $p\\s*$" $l]} { set inpin 1 }
            if {$inpin && [regexp "^\\s*END $p\\s*$" $l]} { set inpin 0 }
            if {$inpin && [regexp "^(\\s*$k)\\s+(\\S+)\\s*;" $l -> kw old]} {
                if {$old eq $v} { puts stderr "plant_lef: pin $p $k is already $v in $in"; exit 2 }
                lset lines $i "$kw $v ;"; incr n
            }
        }
        if {$n != 1} { puts stderr "plant_lef: pin $p has $n $k lines in $in (not 1)"; exit 2 }
    }
    set fh [open $out w]; puts -nonewline $fh [join $lines \n]; close $fh
    puts "plant_lef: $out: [join [lmap {p k v} $sets {string cat "$p $k $v"}] {, }]"
    exit 0
}
set o {}; set inpin 0; set n 0
foreach l $lines {
    if {[regexp "^\\s*PIN $pin\\s*$" $l]} { set inpin 1 }
    if {$inpin && $kind eq "missing"} { incr n; if {[regexp "^\\s*END $pin\\s*$" $l]} { set inpin 0 }; continue }
    if {$inpin && $kind eq "moved" && [regexp {^(\s*RECT)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $l -> k x0 y0 x1 y1]} {
        set l [format "%s %.3f %s %.3f %s ;" $k [expr {$x0+$dx}] $y0 [expr {$x1+$dx}] $y1]; incr n
    }
    if {$inpin && [regexp "^\\s*END $pin\\s*$" $l]} { set inpin 0 }
    lappend o $l
}
if {!$n} { puts stderr "plant_lef: pin $pin not found in $in"; exit 2 }
set fh [open $out w]; puts -nonewline $fh [join $o \n]; close $fh
puts "plant_lef: $out: pin $pin $kind[expr {$kind eq {moved} ? " by $dx um" : ""}]"
