#!/usr/bin/env tclsh
# run_lvs.tcl GDS CDL TOPCELL RUNDIR -- the kit's KLayout LVS (run_lvs.py --run_mode=deep).
# The kit script exits 0 even on a mismatch: success is the log's "netlists match" only.
# Prints one summary line
#   LVS <top>: MATCH|FAIL devices layout=N schematic=M [model:lay/sch ...] time=Ts
# followed, on a failure, by the per-model device counts that differ and the comparer's
# mismatch lines (nets, devices, parameters) from the log. Exit 0 only on a match.
if {[llength $argv] != 4} { puts stderr "usage: run_lvs.tcl GDS CDL TOPCELL RUNDIR"; exit 2 }
lassign $argv gds cdl top rundir
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set gds [file normalize $gds]; set cdl [file normalize $cdl]; set rundir [file normalize $rundir]
foreach f [list $gds $cdl] { if {![file exists $f]} { puts "LVS $top: FAIL missing $f"; exit 2 } }
file delete -force $rundir; file mkdir $rundir
set deck $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
set t0 [clock milliseconds]
catch {exec /opt/eda/bin/python $deck --layout=$gds --netlist=$cdl --topcell=$top --run_mode=deep --run_dir=$rundir > $rundir/lvs.log 2>@1}
set dt [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]]
set log ""
foreach f [concat [list $rundir/lvs.log] [glob -nocomplain -directory $rundir *.log]] {
    set fh [open $f]; append log [read $fh] \n; close $fh
}
# device counts per model: schematic CDL (M/R/C/L lines; m= counts as m devices) and the
# extracted netlist (after the kit's parallel-device combination, so counts may be lower)
proc count_devs {file} {
    array set n {}
    if {![file exists $file]} { return {} }
    set fh [open $file]; set t [read $fh]; close $fh
    regsub -all {\n\+} $t { } t
    foreach line [split $t \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^[.*+]} $line]} continue
        set model ""
        foreach tok [lrange $line 1 end] {
            if {[regexp {^\$\[(.*)\]$} $tok -> m]} { set model $m; break }
            if {[regexp -nocase {^(sg13_\w+|rppd|rhigh|rsil|cap_cmim|cap_rfcmim|inductor\w*)$} $tok]} { set model $tok; break }
        }
        if {$model eq ""} continue
        set mult 1
        regexp -nocase {\mm=(\d+)} $line -> mult
        incr n($model) $mult
    }
    return [array get n]
}
array set S [count_devs $cdl]
set ext [lindex [glob -nocomplain -directory $rundir *_extracted.cir] 0]
array set L [count_devs $ext]
set ns 0; set nlay 0; set per {}
foreach m [lsort -unique [concat [array names S] [array names L]]] {
    set a [expr {[info exists L($m)] ? $L($m) : 0}]; set b [expr {[info exists S($m)] ? $S($m) : 0}]
    incr nlay $a; incr ns $b
    lappend per "$m:$a/$b"
}
set match [expr {[regexp {PASS \(netlists match\)|Congratulations! Netlists match} $log] && ![regexp {Netlists don't match} $log]}]
if {$match} {
    puts "LVS $top: MATCH devices(extracted/schematic) $nlay/$ns [join $per { }] time=${dt}s ($rundir)"
    exit 0
}
puts "LVS $top: FAIL netlists do not match; devices(extracted/schematic) $nlay/$ns [join $per { }] time=${dt}s ($rundir)"
set shown 0
foreach line [split $log \n] {
    if {[regexp -nocase {mismatch|don't match|not match|ERROR|parameter|unmatched|missing} $line] && $shown < 25} {
        puts "  [string trim [regsub {^.*Memory Usage \([^)]*\) : } $line {}]]"; incr shown
    }
}
exit 1
