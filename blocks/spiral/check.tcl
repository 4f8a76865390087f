#!/usr/bin/env tclsh
# check.tcl -- generate one spiral and sign it off: Magic drawing, marker patch, kit KLayout
# DRC (full deck, --no_density) and kit KLayout LVS against a one-device CDL, plus the
# project's turn-count comparison (the kit deck does not compare nr_r); LVS through flow/run_lvs.tcl.
# usage: tclsh blocks/spiral/check.tcl -name NAME -nr N -w W -s S -d DOUT [-shape oct|square]
#            [-layout_nr N2]   (draw N2 turns but keep the schematic at N: a planted fault)
#        [-outdir build/spiral] [-nodrc]
# exit 0 when DRC is clean, LVS matches and the turn count agrees; 1 otherwise.
set here [file dirname [file normalize [info script]]]
array set o {-name "" -nr "" -w "" -s "" -d "" -shape oct -layout_nr "" -outdir build/spiral -nodrc 0}
foreach {k v} $argv { if {![info exists o($k)]} { puts stderr "check: unknown $k"; exit 2 }; set o($k) $v }
foreach k {-name -nr -w -s -d} { if {$o($k) eq ""} { puts stderr "check: $k required"; exit 2 } }
if {$o(-layout_nr) eq ""} { set o(-layout_nr) $o(-nr) }
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set kit $env(PDK_ROOT)/ihp-sg13g2/libs.tech
set py /opt/eda/bin/python
set n $o(-name)
set od [file normalize $o(-outdir)]
file mkdir $od
cd $od
set ok 1
# 1. Magic drawing
set env(SPIRAL_ARGS) [list -name $n -nr $o(-layout_nr) -w $o(-w) -s $o(-s) -d $o(-d) -shape $o(-shape) -outdir .]
catch {exec magic -dnull -noconsole -rcfile $kit/magic/ihp-sg13g2.magicrc $here/spiral.tcl < /dev/null 2>@1} mlog
if {![file exists ${n}_magic.gds] || [file mtime ${n}_magic.gds] < [clock seconds] - 60} {
    puts "check $n: Magic generation FAILED\n$mlog"; exit 1
}
exec $py $here/patch_markers.py ${n}_magic.gds $n.geom $n.gds
# 2. DRC
if {!$o(-nodrc)} {
    set rc [catch {exec $py $kit/klayout/tech/drc/run_drc.py --path=$n.gds --topcell=$n --run_dir=drc_$n --no_density > drc_$n.log 2>@1}]
    set fh [open drc_$n.log]; set t [read $fh]; close $fh
    if {$rc || ![regexp {Number of DRC errors for maximum rule set: 0} $t]} {
        regexp {Violated rules are : ([^\n]*)} $t -> v
        puts "check $n: DRC FAIL [expr {[info exists v] ? $v : {}}] (drc_$n.log)"; set ok 0
    } else { puts "check $n: DRC clean (kit deck, no density)" }
}
# 3. LVS: the kit's `inductor`; d is the inner diameter d_out - 2*nr*w - 2*(nr-1)*s (the
#    extractor measures the core extent and subtracts its own nr_r*w and (nr_r-1)*s terms)
set dl [expr {$o(-d) - 2.0*$o(-nr)*$o(-w) - 2.0*($o(-nr)-1)*$o(-s)}]
set fh [open $n.cdl w]
puts $fh ".SUBCKT $n LA LB"
puts $fh "LL1 LA LB sub inductor w=$o(-w)e-6 s=$o(-s)e-6 d=${dl}e-6 nr_r=$o(-nr)"
puts $fh ".ENDS"
close $fh
# the project's LVS step (flow/run_lvs.tcl: the kit deck plus the .subckt port order against $n.mag's port index)
set lrc [catch {exec tclsh [file join $here .. .. flow run_lvs.tcl] $n.gds $n.cdl $n lvs_$n} lm]
set ext ""
catch { set fh [open lvs_$n/${n}_extracted.cir]; set ext [read $fh]; close $fh }
regexp -line {inductor .*$} $ext dev
if {$lrc || ![regexp "(?n)^LVS $n: MATCH" $lm]} {
    puts "check $n: kit LVS FAIL ([lindex [split $lm \n] 0]) extracted: [expr {[info exists dev] ? $dev : {no inductor}}]"
    foreach l [split $lm \n] { if {[regexp {^\s+ports: } $l]} { puts "check $n:$l" } }
    set ok 0
} else { puts "check $n: kit LVS match: [expr {[info exists dev] ? $dev : {}}]" }
# 4. project turn-count comparison
set tc [exec $py $here/count_turns.py $n.gds]
regexp {turns=(\d+)} $tc -> turns
if {$turns != $o(-nr)} {
    puts "check $n: TURNS FAIL: layout has $turns turns, schematic nr_r=$o(-nr)"; set ok 0
} else { puts "check $n: turns match ($turns)" }
puts "check $n: [expr {$ok ? {PASS} : {FAIL}}]"
exit [expr {!$ok}]
