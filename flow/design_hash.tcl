#!/usr/bin/env tclsh
# design_hash.tcl ?FILE ...? -- the design fingerprint the datasheet records and test-views-committed holds:
# md5 of the circuit as the benches simulate it, comment lines ('*') and blank lines dropped (they carry
# paths and dates): by default the xschem netlists of the LNA core and of its bench circuit, the spiral
# pi models and the T/R switch's netlist (make lna-sch, lna-spirals, trsw-netlist). A changed device, value, node or spiral changes it; a
# moved checkout does not. Prints "design_hash: <md5> (<files>)"; exit 2 when a file is missing.
set root [file normalize [file join [file dirname [info script]] ..]]
set files $argv
if {![llength $files]} {
    set files [list $root/build/lna/sch/lna_core.spice $root/build/lna/sch/lna_tb.spice $root/build/lna/spirals/lna_spirals.spice \
                   $root/build/trsw/sch/trsw.spice]
}
set text ""
foreach f $files {
    if {![file readable $f]} { puts stderr "design_hash: cannot read $f (make lna-sch lna-spirals trsw-netlist)"; exit 2 }
    set fh [open $f]; set t [read $fh]; close $fh
    foreach l [split $t \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        append text $l \n
    }
}
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] design_hash.[pid]]
set fh [open $tmp w]; puts -nonewline $fh $text; close $fh
set h [lindex [exec md5sum $tmp] 0]
file delete $tmp
puts "design_hash: $h ([join [lmap f $files {file tail $f}] {, }])"
