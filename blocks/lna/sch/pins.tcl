#!/usr/bin/env tclsh
# The pins of lna_core and what each is, read from the drawn schematic (the one source; issue 32). Used by the
# hand-over checks (blocks/lna/views/check_lef.py holds the LEF's DIRECTION and USE of every pin against it);
# the LEF writer (blocks/lna/views/lef.tcl) keeps its own table, so the two are independent.
#   direction  the schematic's pin symbol: ipin -> INPUT, opin -> OUTPUT, iopin -> INOUT
#   role       ground: the pin's net carries the schematic's ground symbol (gnd.sym); supply: it carries the
#              supply symbol (vdd.sym); signal otherwise. A pin with both, or no ground pin, is an error.
# The symbol lna_core.sym must list the same pins with the same dir (in/out/inout); with -net NETLIST, xschem's
# own reading of the pins (the *.PININFO line, I/O/B) must agree too.
# usage (repo root): tclsh blocks/lna/sch/pins.tcl ?-sch FILE? ?-sym FILE? ?-net FILE?
# prints one line per pin "NAME DIRECTION ROLE" in the symbol's pin order; exit 1 on any disagreement.
set here [file dirname [file normalize [info script]]]
array set o [list -sch $here/lna_core.sch -sym $here/lna_core.sym -net ""]
foreach {k v} $argv { if {![info exists o($k)]} { puts stderr "pins: unknown option $k"; exit 2 }; set o($k) $v }
proc slurp {f} { if {![file readable $f]} { puts stderr "pins: cannot read $f"; exit 2 }; set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc lab {attrs} { if {[regexp {(?:^|\s)lab="?([^\s"\}]+)} $attrs -> l]} { return $l }; return "" }
set bad {}
# schematic: pin symbols and the ground / supply label symbols (xschem devices library, any folder prefix)
set sdir {ipin INPUT opin OUTPUT iopin INOUT}
set dir [dict create]; set gnd {}; set sup {}
foreach l [split [slurp $o(-sch)] \n] {
    if {![regexp {^C \{(?:\S*/)?(ipin|opin|iopin|gnd|vdd)\.sym\}\s+\S+\s+\S+\s+\S+\s+\S+\s+\{(.*)$} $l -> sym attrs]} continue
    set n [lab $attrs]
    if {$n eq ""} { lappend bad "$sym.sym without lab in $o(-sch)"; continue }
    switch $sym {
        gnd { lappend gnd $n }
        vdd { lappend sup $n }
        default {
            if {[dict exists $dir $n]} { lappend bad "pin $n drawn twice"; continue }
            dict set dir $n [dict get $sdir $sym]
        }
    }
}
# symbol: the pin boxes (layer 5) with name and dir, in pin order
set ydir {in INPUT out OUTPUT inout INOUT}
set order {}
foreach l [split [slurp $o(-sym)] \n] {
    if {![regexp {^B 5 .*\{(.*)\}\s*$} $l -> attrs]} continue
    if {![regexp {(?:^|\s)name=(\S+)} $attrs -> n] || ![regexp {(?:^|\s)dir=(\S+)} $attrs -> d]} { lappend bad "symbol pin without name/dir: $l"; continue }
    lappend order $n
    if {![dict exists $ydir $d]} { lappend bad "symbol pin $n: dir=$d"; continue }
    if {![dict exists $dir $n]} { lappend bad "symbol pin $n is not a pin of the schematic"; continue }
    if {[dict get $ydir $d] ne [dict get $dir $n]} { lappend bad "pin $n: symbol dir=$d, schematic [dict get $dir $n]" }
}
foreach n [dict keys $dir] { if {$n ni $order} { lappend bad "schematic pin $n is not on the symbol" } }
if {$o(-net) ne ""} {
    if {![regexp -line {^\*\.PININFO\s+(.*)$} [slurp $o(-net)] -> pi]} { lappend bad "no *.PININFO line in $o(-net)" } else {
        set ndir {I INPUT O OUTPUT B INOUT}
        foreach w $pi {
            lassign [split $w :] n d
            if {![dict exists $dir $n]} { lappend bad "netlist pin $n is not a pin of the schematic"; continue }
            if {![dict exists $ndir $d] || [dict get $ndir $d] ne [dict get $dir $n]} { lappend bad "pin $n: netlist $d, schematic [dict get $dir $n]" }
        }
        if {[llength $pi] != [dict size $dir]} { lappend bad "netlist lists [llength $pi] pins, the schematic [dict size $dir]" }
    }
}
set ng 0
set out {}
foreach n $order {
    if {![dict exists $dir $n]} continue
    set r signal
    if {$n in $gnd && $n in $sup} { lappend bad "pin $n carries both the ground and the supply symbol" }
    if {$n in $gnd} { set r ground; incr ng } elseif {$n in $sup} { set r supply }
    lappend out "$n [dict get $dir $n] $r"
}
if {!$ng} { lappend bad "no pin carries the ground symbol" }
foreach b $bad { puts stderr "pins: ERROR $b" }
if {[llength $bad]} { exit 1 }
puts [join $out \n]
