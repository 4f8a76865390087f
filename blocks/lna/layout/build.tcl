#!/usr/bin/env tclsh
# build.tcl -- generate a layout and sign it off with the kit decks.
# usage: tclsh blocks/lna/layout/build.tcl -cell testcell|lna_core [-out build/layout]
#          [-name NAME] [-fault none|short|spacing|noguard|...|open] [-drc 1] [-lvs 1] [-guard 0]
# Steps: spirals (blocks/spiral/spiral.tcl, sizes from blocks/lna/bench/gen_spirals.tcl via
# blocks/spiral/pi_model.tcl) -> Magic generator (CELL.tcl) -> flow/gds_patch.tcl ->
# flow/run_drc.tcl, flow/run_lvs.tcl (and check_guard.tcl with -guard 1).
# LVS reference: for lna_core the xschem LVS netlist of the drawn schematic (build/lna/sch/lna_core_lvs.spice,
# blocks/lna/sch/netlist.tcl), never a netlist the generator derives from what it draws (issue 20: such a
# netlist cannot catch an error of the generator); for the test cell its own CDL (a test structure). flow/run_lvs.tcl
# also holds the reference's .subckt port order (issue 33).
# Everything is written to OUT/NAME/. Exit 0 only when every requested check passes.
set here [file dirname [file normalize [info script]]]
set root [file normalize $here/../../..]
array set o [list -cell testcell -out $root/build/layout -name "" -fault none -drc 1 -lvs 1 -guard 0 -spiral_override {}]
foreach {k v} $argv { if {![info exists o($k)]} { puts stderr "build: unknown option $k"; exit 2 }; set o($k) $v }
if {$o(-name) eq ""} { set o(-name) $o(-cell) }
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set rc $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
set od [file normalize $o(-out)/$o(-name)]
file mkdir $od $od/spiral
# stale .mag files would be read back by Magic in place of the new cells
foreach f [glob -nocomplain -directory $od *.mag *.ext] { file delete $f }
set t0 [clock seconds]

# spiral sizes: the designer's list in gen_spirals.tcl (name turns w s L_nH)
set fh [open $root/blocks/lna/bench/gen_spirals.tcl]; set gs [read $fh]; close $fh
regexp {set SPIRALS \{(.*?)\n\}} $gs -> SP
# -spiral_override {{name nr w s L_nH} ...}: a spiral the generator cannot draw at the designer's
# values is replaced (reported, never silent; the LVS against the schematic then fails: a debugging aid only)
foreach ov $o(-spiral_override) {
    set i [lsearch -index 0 $SP [lindex $ov 0]]
    if {$i < 0} { puts "build: override for unknown spiral [lindex $ov 0]"; exit 2 }
    puts "build: NOTE spiral [lindex $ov 0] overridden: [lrange [lindex $SP $i] 1 end] -> [lrange $ov 1 end] (nr w s L_nH)"
    lset SP $i $ov
}
proc spiral {name} {
    global SP root od rc
    foreach s $SP {
        lassign $s n nr w sp lnh
        if {$n ne $name} continue
        # gen_spirals.tcl gives the outer diameter (um); older lists gave the target L (nH, < 20)
        set size [expr {$lnh > 20.0 ? [list -d $lnh] : [list -L_nH $lnh]}]
        set rep [exec tclsh $root/blocks/spiral/pi_model.tcl -name $n -nr $nr -w $w -s $sp {*}$size -report]
        regexp {dout=(\S+)} $rep -> d; regexp {din=(\S+)} $rep -> din
        # a spiral drawn earlier is reused only when its recorded geometry is the one asked for
        set fresh 0
        if {[file exists $od/spiral/$n.geom]} {
            set fh [open $od/spiral/$n.geom]; set gt [read $fh]; close $fh
            set fresh [regexp -line "^nr=$nr w=$w s=$sp d=$d " $gt]
        }
        if {!$fresh} {
            file delete {*}[glob -nocomplain $od/spiral/$n.* $od/spiral/${n}_*]
            set ::env(SPIRAL_ARGS) [list -name $n -nr $nr -w $w -s $sp -d $d -outdir $od/spiral]
            catch {exec magic -dnull -noconsole -rcfile $rc $root/blocks/spiral/spiral.tcl < /dev/null 2>@1} log
            if {![file exists $od/spiral/${n}_magic.gds]} { puts "build: spiral $n ($nr turns, w $w, s $sp, $size, d $d) cannot be drawn: [lindex [split [string trim $log] \n] end-1]"; exit 1 }
        }
        return [list $n $nr $w $sp $d $din]
    }
    puts "build: no spiral $name in gen_spirals.tcl"; exit 1
}
set spirals {}
set lvsref ""; set lvssym {}
if {$o(-cell) eq "testcell"} {
    lassign [spiral sp_l2] n nr w sp d din
    lappend spirals $n
    set cdl_l "LL1 la lb vss inductor w=${w}e-6 s=${sp}e-6 d=${din}e-6 nr_r=$nr"
    set env(LAYOUT_ARGS) [list -outdir $od -spdir $od/spiral -spiral $n -sp_cdl $cdl_l -fault $o(-fault)]
} else {
    foreach s $SP { lappend spirals [lindex $s 0]; set spinfo([lindex $s 0]) [spiral [lindex $s 0]] }
    # the schematic netlist: netlisted by xschem from the drawn blocks/lna/sch/lna_core.sch
    if {[catch {exec tclsh $root/blocks/lna/sch/netlist.tcl 2>@1} m]} { puts "build: $m"; exit 1 }
    set env(LAYOUT_ARGS) [list -outdir $od -spdir $od/spiral -fault $o(-fault) \
        -sch $root/build/lna/sch/lna_core.spice -spinfo [array get spinfo]]
    set lvsref $root/build/lna/sch/lna_core_lvs.spice
    set lvssym [list -sym $root/blocks/lna/sch/lna_core.sym]
}
# Magic generator
catch {exec magic -dnull -noconsole -rcfile $rc $here/$o(-cell).tcl < /dev/null > $od/magic.log 2>@1}
set top $o(-cell)
if {![file exists $od/${top}_magic.gds] || [file mtime $od/${top}_magic.gds] < $t0} {
    puts "build $o(-name): Magic generation FAILED (see $od/magic.log)"
    exec tail -20 $od/magic.log >@stdout
    exit 1
}
# generator errors (the router's metal4 spacing check) fail the build before sign-off
set fh [open $od/magic.log]; set mlog [read $fh]; close $fh
if {[regexp -line {^\S+: ERROR .*$} $mlog line]} {
    puts "build $o(-name): generator FAILED: $line"
    exit 1
}
set pargs {}
foreach n $spirals { lappend pargs $od/spiral $n }
if {[catch {exec tclsh $root/flow/gds_patch.tcl $od/${top}_magic.gds $od/$top.gds {*}$pargs} m]} { puts "build: $m"; exit 1 }
puts "build $o(-name): layout $od/$top.gds ([expr {[clock seconds]-$t0}] s); $m"
set ok 1
if {$o(-drc)} {
    set r [catch {exec tclsh $root/flow/run_drc.tcl $od/$top.gds $top $od/drc} m]
    puts $m; if {$r} { set ok 0 }
}
if {$o(-lvs)} {
    if {$lvsref eq ""} { set lvsref $od/$top.cdl }
    puts "build $o(-name): LVS reference [file tail $lvsref]"
    # the port order of the reference's .subckt line is held against the generator's own (Magic port index in
    # $od/$top.mag) and, for lna_core, the xschem symbol's (issue 33: the kit deck matches pins by name only)
    set r [catch {exec tclsh $root/flow/run_lvs.tcl $od/$top.gds $lvsref $top $od/lvs {*}$lvssym} m]
    puts $m; if {$r} { set ok 0 }
}
if {$o(-guard)} {
    set gi [expr {$o(-cell) eq "testcell" ? {MN} : {M1 M2 M3 M4}}]
    set r [catch {exec tclsh $here/check_guard.tcl $od/$top.mag {*}$gi} m]
    puts $m
    if {$r || ![regexp {check_guard: PASS} $m]} { set ok 0 }
    # the ring's net in the kit LVS (issue 13): Magic cannot tell vss from s1/rfin (spirals are metal)
    if {$o(-lvs)} {
        set pts {}
        foreach {- i x y} [regexp -all -inline -line {^check_guard: (\S+): contact (\S+) (\S+)$} $m] { lappend pts $i $x $y }
        if {![llength $pts]} {
            puts "guard_lvs: FAIL no ring contact from check_guard"; set ok 0
        } else {
            catch {exec /opt/eda/bin/python $here/guard_net.py $od/lvs/$top.lvsdb {*}$pts} gm
            set gok 1
            foreach {i x y} $pts {
                if {[regexp -line "^guard_net: $i (\\S+)\$" $gm -> sn] && [string tolower $sn] eq "vss"} {
                    puts "guard_lvs: $i ring on vss in the kit LVS ([lindex [regexp -inline -line "^guard_net: $i: .*\$" $gm] 0])"
                } else { puts "guard_lvs: $i ring NOT on vss in the kit LVS: [string trim $gm]"; set gok 0 }
            }
            puts "guard_lvs: [expr {$gok ? {PASS} : {FAIL}}]"
            if {!$gok} { set ok 0 }
        }
    }
}
puts "build $o(-name): [expr {$ok ? {PASS} : {FAIL}}] ([expr {[clock seconds]-$t0}] s)"
exit [expr {!$ok}]
