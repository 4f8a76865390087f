#!/usr/bin/env tclsh
# pex_post.tcl EXTRACTED.spice SCHEMATIC.spice OUT.spice -- post-layout view of the switch for the benches.
# Magic extracts the MOS, resistors, wiring R and C of the switch (flow/run_pex.tcl) but not the kit's
# isolbox devices (the isolated p-wells' junctions to the deep n-well and the substrate). This script
# renames the extracted subckt to `trsw` (same ports, same order: checked), and adds the schematic's
# isolbox instances on the same-named nets (the layout labels every internal net with its schematic
# name; the script stops if a net is missing), so the benches run unchanged with
# `corners.tcl -sub "build/trsw/sch/trsw.spice OUT.spice"`.
lassign $argv ext sch out
set fh [open $ext]; set e [read $fh]; close $fh
set fh [open $sch]; set s [read $fh]; close $fh
if {![regexp -line {^\.subckt\s+(\S+)\s+(.*)$} $e -> ename eports]} { puts stderr "pex_post: no subckt in $ext"; exit 1 }
if {![regexp -line {^\.subckt\s+trsw\s+(.*)$} $s -> sports]} { puts stderr "pex_post: no trsw subckt in $sch"; exit 1 }
if {[string trim $eports] ne [string trim $sports]} { puts stderr "pex_post: port order differs: extracted {$eports} schematic {$sports}"; exit 1 }
set iso {}
foreach line [split $s \n] {
    if {[regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+isolbox} $line -> a b c]} {
        foreach n [list $a $b] {
            if {![regexp "\\s[string map {. \\.} $n](\\s|$)" $e]} { puts stderr "pex_post: net $n of '$line' not in the extracted netlist"; exit 1 }
        }
        lappend iso $line
    }
}
if {![llength $iso]} { puts stderr "pex_post: no isolbox in $sch"; exit 1 }
# body check (issue 16): every extracted MOS (each finger is one line) must sit on the body net of the
# schematic device with the same gate and drain/source nets (net names without Magic's .tN/.nN suffix);
# a finger on another body (e.g. an isolated device on the substrate) stops the script
set sdev {}
foreach line [split $s \n] {
    if {[regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+mos)\M} $line -> nm d g so b mdl]} {
        dict set sdev "$mdl $g [lsort [list $d $so]]" [list $nm $b]
    }
}
set ebody 0; set nbody 0
regsub -all {\n\+} $e { } ej
foreach line [split $ej \n] {
    if {[regexp {^[XM]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+mos)\M} $line -> d g so b mdl]} {
        set base {}
        foreach n [list $d $g $so $b] { lappend base [regsub {\.[nt][0-9]+$} $n {}] }
        lassign $base d g so b
        set k "$mdl $g [lsort [list $d $so]]"
        incr nbody
        if {![dict exists $sdev $k]} { puts stderr "pex_post: extracted '$line' matches no schematic device (gate $g, d/s $d $so)"; incr ebody; continue }
        lassign [dict get $sdev $k] nm sb
        if {$b ne $sb} { puts stderr "pex_post: body of a finger of $nm is $b, schematic $sb"; incr ebody }
    }
}
if {$ebody} { puts stderr "pex_post: $ebody body/terminal mismatch(es) in $nbody extracted MOS"; exit 1 }
regsub -line "^\\.subckt\\s+$ename\\s" $e ".subckt trsw " e
regsub -line {^\.ends.*$} $e "* isolbox devices from the schematic (Magic does not extract them), on the labelled nets\n[join $iso \n]\n.ends" e
set fh [open $out w]
puts $fh "* post-layout view of trsw: [file tail $ext] + [llength $iso] isolbox devices (blocks/trsw/layout/pex_post.tcl)"
puts $fh ".option rshunt=1e12"
puts -nonewline $fh $e
close $fh
puts "pex_post: $out ([llength $iso] isolbox devices added; bodies of $nbody extracted MOS checked against the schematic)"
