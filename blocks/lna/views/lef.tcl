#!/usr/bin/env tclsh
# LEF of lna_core from its layout (issue 15): Magic `lef write -hide` for the pins (layer, shape, direction,
# use), then lef_obs.py sets the outline to the signed-off GDS's bounding box (the GDS patches of
# flow/gds_patch.tcl reach beyond Magic's cell: the spiral IND markers) and writes obstructions over the
# whole core on every routing layer the GDS uses, leaving each pin's access channel from the left edge.
# usage: tclsh blocks/lna/views/lef.tcl LAYOUTDIR OUT.lef     (LAYOUTDIR holds lna_core.mag and lna_core.gds)
lassign $argv dir out
if {$out eq "" || ![file exists $dir/lna_core.mag] || ![file exists $dir/lna_core.gds]} {
    puts stderr "usage: lef.tcl LAYOUTDIR OUT.lef (LAYOUTDIR with lna_core.mag and lna_core.gds)"; exit 2
}
set here [file dirname [file normalize [info script]]]
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set dir [file normalize $dir]; set out [file normalize $out]
file mkdir [file dirname $out]
# pin direction and use, by name; a port of the layout missing here stops the view. check_lef.py holds the written
# DIRECTION and USE against the drawn schematic (blocks/lna/sch/pins.tcl), not against this table (issue 32)
set pinclass {rfin {input signal} rfout {output signal} vdd {inout power} vss {inout ground}
              gain {input signal} bias_en {input signal} iref {input analog}}
set raw [file rootname $out]_magic
set s [open $raw.tcl w]
puts $s "cd $dir\nload lna_core\nselect top cell"
puts $s "set n 0\nforeach {p cu} {$pinclass} { if {\[port \$p index\] eq {}} { puts \"lef.tcl: ERROR no port \$p\"; continue }; findlabel \$p; port class \[lindex \$cu 0\]; port use \[lindex \$cu 1\]; incr n }"
puts $s "lef write $raw -hide\nquit -noprompt"
close $s
set rc [catch {exec magic -dnull -noconsole -rcfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $raw.tcl </dev/null >& $raw.log} err]
set fh [open $raw.log]; set log [read $fh]; close $fh
set m ""
if {[regexp -line {lef.tcl: ERROR.*} $log m] || ![file exists $raw.lef]} { puts stderr "lef.tcl: Magic LEF failed: $m (see $raw.log)"; exit 1 }
if {[catch {exec /opt/eda/bin/python $here/lef_obs.py $raw.lef $dir/lna_core.gds lna_core $out >@ stdout 2>@ stderr}]} { exit 1 }
