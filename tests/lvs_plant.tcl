#!/usr/bin/env tclsh
# lvs_plant.tcl IN OUT swap TOP P1 P2      -- copy of a schematic LVS netlist with ports P1 and P2 exchanged in
#                                             the `.subckt TOP` line only (the body unchanged)
# lvs_plant.tcl IN OUT scale DEV PAR FACTOR -- copy with instance DEV's parameter PAR multiplied by FACTOR
# lvs_plant.tcl IN OUT add DEV PAR DELTA    -- copy with DELTA (SPICE number, e.g. 5n) added to DEV's PAR
# Planted schematic errors for the LVS step (issue 33, test-case-lvs-ports-sizes). Stops (exit 1) when the
# line, the port or the parameter is not found or when the copy would equal IN: a plant that plants nothing
# cannot pass as caught. Prints what it changed.
lassign $argv in out what
set fh [open $in]; set lines [split [read $fh] \n]; close $fh
proc num {v} {
    array set sfx {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?$} $v -> a s]} { error "not a number: $v" }
    expr {$s eq "" ? double($a) : $a*$sfx([string tolower $s])}
}
set n 0
switch -- $what {
    swap {
        lassign [lrange $argv 3 end] top p1 p2
        set i [lsearch -regexp $lines "(?i)^\\.subckt\\s+$top\\s"]
        if {$i < 0} { puts "lvs_plant: no .subckt $top in $in"; exit 1 }
        set toks [regexp -all -inline {\S+} [lindex $lines $i]]
        set a [lsearch -exact -nocase $toks $p1]; set b [lsearch -exact -nocase $toks $p2]
        if {$a < 2 || $b < 2 || $a == $b} { puts "lvs_plant: ports $p1 and $p2 not both on the .subckt $top line"; exit 1 }
        lset toks $a $p2; lset toks $b $p1
        lset lines $i [join $toks { }]
        puts "lvs_plant: .subckt $top: $p1 and $p2 exchanged: [lindex $lines $i]"
        incr n
    }
    scale - add {
        lassign [lrange $argv 3 end] dev par f
        set i [lsearch -regexp $lines "(?i)^$dev\\s"]
        if {$i < 0} { puts "lvs_plant: no instance $dev in $in"; exit 1 }
        set line [lindex $lines $i]
        if {![regexp -nocase "\\s$par=(\\S+)" $line -> v]} { puts "lvs_plant: $dev has no $par="; exit 1 }
        set nv [format %.8g [expr {$what eq "scale" ? [num $v]*$f : [num $v]+[num $f]}]]
        if {[num $nv] == [num $v]} { puts "lvs_plant: $dev $par=$v $what $f changes nothing"; exit 1 }
        regsub -nocase "(\\s)$par=\\S+" $line "\\1$par=$nv" line
        lset lines $i $line
        puts "lvs_plant: $dev $par $v -> $nv ($what $f): $line"
        incr n
    }
    default { puts stderr "usage: lvs_plant.tcl IN OUT swap TOP P1 P2 | scale DEV PAR FACTOR | add DEV PAR DELTA"; exit 2 }
}
set fh [open $out w]; puts -nonewline $fh [join $lines \n]; close $fh
