#!/usr/bin/env tclsh
# run_lvs.tcl GDS CDL TOPCELL RUNDIR ?-ports MAG? ?-sym SYM? ?-internal NAMES?
#   -- the kit's KLayout LVS (run_lvs.py --run_mode=deep) plus the port order of the subcircuit line.
# The kit script exits 0 even on a mismatch: success is the log's "netlists match" only.
# The kit deck matches top-level pins by name and never reads the order of the schematic's .subckt line
# (issue 33: a netlist with rfin/rfout exchanged there matched). So this step also holds that order: the
# schematic's `.subckt TOPCELL p1 p2 ...` must list exactly the layout's own ports in the order the layout
# generator declared them (Magic's port index in MAG, default the TOPCELL.mag written beside GDS; every
# port named there must also be a top-level pin the kit extracted from GDS, so MAG is the GDS's source),
# and, with -sym, in the pin order of the xschem symbol SYM (what a parent instance, the Verilog-A model
# and the views follow). -internal NAMES: layout ports the given schematic view keeps as internal nets
# (a diagnostic control only, printed in the verdict line).
# Prints one summary line
#   LVS <top>: MATCH|FAIL devices layout=N schematic=M [model:lay/sch ...] ports ... time=Ts
# followed, on a failure, by the port-order errors, the per-model device counts that differ and the
# comparer's mismatch lines (nets, devices, parameters) from the log. Exit 0 only on a match.
set usage "usage: run_lvs.tcl GDS CDL TOPCELL RUNDIR ?-ports MAG? ?-sym SYM? ?-internal NAMES?"
if {[llength $argv] < 4 || [llength $argv] % 2} { puts stderr $usage; exit 2 }
lassign $argv gds cdl top rundir
array set opt {-ports "" -sym "" -internal ""}
foreach {k v} [lrange $argv 4 end] {
    if {![info exists opt($k)]} { puts stderr $usage; exit 2 }
    set opt($k) $v
}
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set gds [file normalize $gds]; set cdl [file normalize $cdl]; set rundir [file normalize $rundir]
if {$opt(-ports) eq ""} { set opt(-ports) [file join [file dirname $gds] $top.mag] }
set opt(-ports) [file normalize $opt(-ports)]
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

# ---- port order (issue 33): the schematic's .subckt line against the layout's declared ports
# the ports of `.subckt TOP ...` in a SPICE/CDL file (continuations joined, parameters dropped), lower case;
# {} when the file has no such line
proc subckt_ports {file top} {
    if {![file exists $file]} { return {} }
    set fh [open $file]; set t [read $fh]; close $fh
    regsub -all {\n\+} $t { } t
    foreach line [split $t \n] {
        set toks [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $toks 0] .subckt] && [string equal -nocase [lindex $toks 1] $top]} {
            set ps {}
            foreach tk [lrange $toks 2 end] {
                if {[string first = $tk] >= 0 || [string equal -nocase $tk params:]} break
                lappend ps [string tolower $tk]
            }
            return [list $ps]
        }
    }
    return {}
}
# Magic's port declarations in a .mag: every label line followed by `port N`; returns {ports errors},
# the ports (lower case) in port-index order
proc mag_ports {file} {
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    array set byidx {}
    set prev ""; set err {}
    foreach line $lines {
        if {$prev ne "" && [regexp {^port\s+(\d+)\s} "$line " -> i]} {
            set n [string tolower [lindex $prev end]]
            if {[info exists byidx($i)] && $byidx($i) ne $n} { lappend err "port index $i names both $byidx($i) and $n in [file tail $file]" }
            set byidx($i) $n
        }
        set prev [expr {[regexp {^[rf]?label\s} $line] ? $line : ""}]
    }
    set ps {}
    foreach i [lsort -integer [array names byidx]] { lappend ps $byidx($i) }
    foreach n [lsort -unique $ps] {
        if {[llength [lsearch -all -exact $ps $n]] > 1} { lappend err "port $n carries more than one index in [file tail $file]" }
    }
    return [list $ps $err]
}
# the pins of an xschem symbol in its own order (xschem's subcircuit order: file order, or sim_pinnumber)
proc sym_pins {file} {
    set fh [open $file]; set t [read $fh]; close $fh
    set pins {}; set all 1
    foreach {- a} [regexp -all -inline {(?:^|\n)B 5 \S+ \S+ \S+ \S+ \{([^\}]*)\}} $t] {
        if {![regexp {(?:^|\s)name=(\S+)} $a -> n]} continue
        if {![regexp {sim_pinnumber=(\d+)} $a -> k]} { set k [llength $pins]; set all 0 }
        lappend pins [list $k [string tolower $n]]
    }
    if {$all} { set pins [lsort -integer -index 0 $pins] }
    return [lmap p $pins {lindex $p 1}]
}
# the differences between the schematic's port list SP and a reference REF (WHAT, from SRC), one message each
proc port_diff {what src sp ref} {
    if {$sp eq $ref} { return {} }
    set e {}
    set miss [lmap p $ref {expr {$p in $sp ? [continue] : $p}}]
    set extra [lmap p $sp {expr {$p in $ref ? [continue] : $p}}]
    set head "the schematic's .subckt ports ([join $sp { }]) against the $what ports in order ([join $ref { }]; $src)"
    if {[llength $miss]} { lappend e "$head: $what port(s) [join $miss {, }] missing from the schematic" }
    if {[llength $extra]} { lappend e "$head: schematic port(s) [join $extra {, }] not among the $what ports" }
    if {![llength $miss] && ![llength $extra] && [llength $sp] == [llength $ref]} {
        set pos {}; set dif {}
        for {set i 0} {$i < [llength $sp]} {incr i} {
            if {[lindex $sp $i] ne [lindex $ref $i]} { lappend pos "[expr {$i+1}] [lindex $sp $i]/[lindex $ref $i]"; lappend dif $i }
        }
        set x "order differs"
        if {[llength $dif] == 2} {
            lassign $dif i j
            if {[lindex $sp $i] eq [lindex $ref $j] && [lindex $sp $j] eq [lindex $ref $i]} { set x "[lindex $ref $i] and [lindex $ref $j] exchanged" }
        }
        lappend e "$head: $x (position schematic/$what: [join $pos {, }])"
    } elseif {[llength [lsort -unique $sp]] != [llength $sp]} {
        lappend e "$head: the schematic's .subckt line repeats a port"
    }
    return $e
}
set perr {}
set sp [subckt_ports $cdl $top]
set refs {}
if {![llength $sp]} {
    lappend perr "the schematic [file tail $cdl] has no .subckt $top line"
} else {
    set sp [lindex $sp 0]
    if {![file exists $opt(-ports)]} {
        lappend perr "no layout port order: $opt(-ports) (the layout generator's Magic cell beside the GDS) is missing; give -ports MAG"
    } else {
        lassign [mag_ports $opt(-ports)] lp le
        set perr [concat $perr $le]
        if {![llength $lp]} { lappend perr "[file tail $opt(-ports)] declares no port (Magic `port make`)" }
        set internal [string tolower $opt(-internal)]
        foreach p $internal { if {$p ni $lp} { lappend perr "-internal $p is no port of [file tail $opt(-ports)]" } }
        set lp [lmap p $lp {expr {$p in $internal ? [continue] : $p}}]
        # the Magic cell must be the GDS's source: each of its ports a top-level pin of the kit's extraction
        # (a net carrying two labels, e.g. a drawn short, is one pin named "a|b")
        set xp [subckt_ports $ext $top]
        if {[llength $xp]} {
            set xp [split [join [lindex $xp 0] |] ",|"]
            set miss [lmap p $lp {expr {$p in $xp ? [continue] : $p}}]
            if {[llength $miss]} { lappend perr "port(s) [join $miss {, }] of [file tail $opt(-ports)] are no top-level pin of the kit's extraction of the GDS (no such label in the GDS, or a net without devices that the deck purged)" }
        }
        set perr [concat $perr [port_diff layout "[file tail $opt(-ports)], Magic port index" $sp $lp]]
        lappend refs "layout [file tail $opt(-ports)]"
    }
    if {$opt(-sym) ne ""} {
        if {![file exists $opt(-sym)]} { lappend perr "no symbol $opt(-sym)" } else {
            set perr [concat $perr [port_diff symbol "xschem [file tail $opt(-sym)]" $sp [sym_pins $opt(-sym)]]]
            lappend refs "symbol [file tail $opt(-sym)]"
        }
    }
}
set pnote "ports([join $sp { }]) = [join $refs { = }][expr {$opt(-internal) ne {} ? " (layout port(s) $opt(-internal) internal in this schematic view)" : {}}]"
if {$match && ![llength $perr]} {
    puts "LVS $top: MATCH devices(extracted/schematic) $nlay/$ns [join $per { }] $pnote time=${dt}s ($rundir)"
    exit 0
}
if {$match} {
    puts "LVS $top: FAIL port order (the kit deck's netlists match; it matches top-level pins by name only); devices(extracted/schematic) $nlay/$ns [join $per { }] time=${dt}s ($rundir)"
} else {
    puts "LVS $top: FAIL netlists do not match; devices(extracted/schematic) $nlay/$ns [join $per { }] time=${dt}s ($rundir)"
}
foreach e $perr { puts "  ports: $e" }
if {$match} { exit 1 }
set shown 0
foreach line [split $log \n] {
    if {[regexp -nocase {mismatch|don't match|not match|ERROR|parameter|unmatched|missing} $line] && $shown < 25} {
        puts "  [string trim [regsub {^.*Memory Usage \([^)]*\) : } $line {}]]"; incr shown
    }
}
exit 1
