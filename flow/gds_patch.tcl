#!/usr/bin/env tclsh
# gds_patch.tcl IN.gds OUT.gds ?SPIRAL_DIR NAME ...? -- sign-off patches for a Magic GDS.
# For each spiral NAME (drawn by blocks/spiral/spiral.tcl into SPIRAL_DIR, which holds
# NAME_magic.gds and NAME.geom) it runs blocks/spiral/patch_markers.py (reused, not rewritten)
# and then flow/gds_patch.py swaps the patched spiral into the layout and adds EXTBlock over
# the rppd bodies. Exit non-zero on any failure.
if {[llength $argv] < 2 || [llength $argv] % 2} { puts stderr "usage: gds_patch.tcl IN OUT ?SPIRAL_DIR NAME ...?"; exit 2 }
set here [file dirname [file normalize [info script]]]
set py /opt/eda/bin/python
lassign $argv gin gout
set repl {}
foreach {dir n} [lrange $argv 2 end] {
    set d [file normalize $dir]
    if {[catch {exec $py $here/../blocks/spiral/patch_markers.py $d/${n}_magic.gds $d/$n.geom $d/$n.gds 2>@1} m]} {
        puts "gds_patch: FAIL patch_markers $n: $m"; exit 1
    }
    lappend repl $n=$d/$n.gds
}
if {[catch {exec $py $here/gds_patch.py $gin $gout {*}$repl 2>@1} m]} { puts "gds_patch: FAIL $m"; exit 1 }
puts $m
