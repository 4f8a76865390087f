#!/usr/bin/env tclsh
# pex_supply_r.tcl -- DC resistance of the supply path in an extracted core (issue 14, deliver 6; a report,
# not a gate): what the post-layout supply transfer sees that the schematic does not.
# usage: tclsh blocks/lna/bench/pex_supply_r.tcl ?-devs LIST? CORE.spice
#   CORE   a drop-in core of pex_bench.tcl -cores, R or RC view, full network (build/lna/pexnl/cores/r/lna_core_full.spice)
#   -devs  grouped devices whose terminals are measured (default {Cd1 Cd2}: the supply decaps)
# Prints, from the extracted resistors alone (devices, capacitors and spiral models left out; ngspice op with
# 1 A into one node and the other held at 0 V):
#   - the vdd pin to every rppd terminal on the vdd net (the feed resistors' heads),
#   - for each device of -devs: its gate net's pin (or spiral stub) to the grouped gate node, and the vss
#     pin to its source/body node,
#   - the single resistor that carries the most of each of those currents (value, and its share of the
#     voltage), to name the bottleneck.
set devs {Cd1 Cd2}
while {[string match -* [lindex $argv 0]]} {
    switch -- [lindex $argv 0] { -devs { set devs [lindex $argv 1] } default { puts stderr "unknown option"; exit 2 } }
    set argv [lrange $argv 2 end]
}
if {[llength $argv] != 1} { puts stderr "usage: pex_supply_r.tcl ?-devs LIST? CORE.spice"; exit 2 }
set env(PDK) ihp-sg13g2
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
set t [slurp [lindex $argv 0]]
regsub -all {\n\+} $t { } t
set in 0; set rl {}; set xl {}; set sub ""; set ports {}
foreach l [split $t \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $l -> nm pp]} { if {$nm ne "lna_core"} { set in 1; set sub $nm; set ports [regexp -all -inline {\S+} $pp] }; continue }
    if {[regexp -nocase {^\.ends} $l]} { set in 0; continue }
    if {!$in} continue
    if {[regexp {^[Rr]\S*\s+\S+\s+\S+\s+\S+\s*$} $l]} { lappend rl $l } elseif {[regexp {^[Xx]} $l]} { lappend xl $l }
}
if {$sub eq ""} { puts "pex_supply_r: no extracted subckt in [lindex $argv 0]"; exit 1 }
set dir [file normalize [file join [file dirname [lindex $argv 0]] supply_r]]
file mkdir $dir
set fh [open $dir/net.sp w]; puts $fh ".subckt rnet $ports\n[join $rl \n]\n.ends"; close $fh
proc base {n} { return [lindex [split $n .] 0] }
proc node {n} { global ports; return [expr {$n in $ports ? $n : "xr.$n"}] }
# R between a and b: 1 A into b, a at 0 V; print every node for the bottleneck
proc rmeas {a b} {
    global dir ports rl
    set fh [open $dir/d.sp w]
    puts $fh "* pex_supply_r\n.include net.sp\nXr [join $ports { }] rnet\n.option rshunt=1e9\nVa [node $a] 0 0\nIb 0 [node $b] 1\n.control\nop\nprint all > op.txt\n.endc\n.end"
    close $fh
    exec sh -c "cd $dir && ngspice -b d.sp > d.log 2>&1"
    set V [dict create]
    foreach l [split [slurp $dir/op.txt] \n] { if {[regexp {^(\S+)\s+=\s+(\S+)} $l -> n v]} { regsub {^v\((.*)\)$} $n {\1} n; dict set V [string tolower $n] $v } }
    set r [dict get $V [string tolower [node $b]]]
    set best {0 {}}
    foreach l $rl {
        lassign [regexp -all -inline {\S+} $l] nm x y v
        set kx [string tolower [node $x]]; set ky [string tolower [node $y]]
        if {![dict exists $V $kx] || ![dict exists $V $ky]} continue
        set dv [expr {abs([dict get $V $kx]-[dict get $V $ky])}]
        if {$dv > [lindex $best 0]} { set best [list $dv "$nm $x $y $v"] }
    }
    return [list $r [lindex $best 1] [expr {$r > 0 ? [lindex $best 0]/$r : 0}]]
}
set rows {}
foreach l $xl {
    set tk [regexp -all -inline {\S+} $l]
    if {[string match -nocase *rppd* $l]} {
        foreach n [lrange $tk 1 2] { if {[base $n] eq "vdd"} { lappend rows [list "vdd pin -> [lindex $tk 0] (rppd) terminal $n" vdd $n] } }
    }
    foreach d $devs {
        if {[string equal -nocase [lindex $tk 0] XG$d]} {
            lassign [lrange $tk 1 4] dn gn sn bn
            lappend rows [list "[base $gn] pin -> $d gate $gn" [base $gn] $gn]
            lappend rows [list "vss pin -> $d source $sn" vss $sn]
        }
    }
}
puts "pex_supply_r: $sub, [llength $rl] resistors (DC, kit typical sheet R as extracted)"
foreach r $rows {
    lassign $r what a b
    if {$a ni $ports} { puts "  $what: net $a is no pin of the extraction"; continue }
    lassign [rmeas $a $b] ohm big share
    puts [format "  %-58s %8.3f ohm   largest element %s (%.0f %% of it)" $what $ohm $big [expr {100*$share}]]
}
