#!/usr/bin/env tclsh
# lna_ir.tcl ?-layout DIR? ?-corner C? ?-out FILE? -- IR drop and current density of the LNA layout
# (issue 13, deliver 3) on the R-only extraction's DC operating point at the worst-power corner
# (ff_rtyp_ctyp_125C_1.32V: the highest power of the 57-corner schematic run, docs/corners.md; 125 C).
#   1. blocks/lna/bench/pex_bench.tcl -views r -corners C -opdump 1 (fingers grouped into the
#      schematic devices; every node voltage of the op point)
#   2. flow/check_ir.tcl: supply nets vdd, vss (pins) and vdd1, vdd2 (fed by Rfd1/Rfd2: reference =
#      the net's highest node, the feed resistors' output); held terminals (issue 28): every point where DC
#      current leaves the net, i.e. every pin on it of every device but the capacitors (the feed resistors'
#      heads on vdd, every MOS, the bias devices) and every port on it (the L4/L6 supply leads);
#      limit 12 mV (1 % of 1.2 V) on each net from its reference to each terminal. -dev REGEX narrows the
#      devices held (the planted case: the RF devices alone leave vdd with no terminal, which must fail).
#      The worst drop per net goes to ir_res.txt (`ir_drop_mv r.CORNER.NET mV`, held by flow/check_spec.tcl
#      against blocks/lna/layout/spec.tcl and the unmet list), every terminal to ir_terms.txt.
#   3. flow/check_jmax.py on the supply nets' wire resistors against the kit's current density (-jmax 0: not run);
#      the worst as % of the kit limit to ir_jmax.txt (`jmax_pct r.CORNER %`, held like ir_drop_mv)
# -bench 0 reuses the op point already made (build/lna/ir_r_C/op.txt).
# Writes the verdict lines to FILE (default build/layout/lna_core/ir.txt) and exits 0 only when both pass.
set here [file dirname [file normalize [info script]]]
set root [file normalize $here/../../..]
array set o [list -layout $root/build/layout/lna_core -corner ff_rtyp_ctyp_125C_1.32V -out "" -bench 1 -jmax 1 -dev .]
foreach {k v} $argv { if {![info exists o($k)]} { puts "lna_ir: unknown option $k"; exit 2 }; set o($k) $v }
if {$o(-out) eq ""} { set o(-out) $o(-layout)/ir.txt }
set ob [file rootname $o(-out)]
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set c $o(-corner)
set rd $root/build/lna/ir_r_$c
if {$o(-bench)} { catch {exec tclsh $root/blocks/lna/bench/pex_bench.tcl -layout $o(-layout) -views r -corners $c -opdump 1 -tag ir -out $root/build/lna/results/pex_ir.txt} m } else { set m "-bench 0 and no op point" }
if {![file exists $rd/op.txt]} { puts "lna_ir: FAIL no operating point ($m)"; exit 2 }
# extracted subckt ports -> bench vectors (lna_core ports keep their names, vss is ground, spiral stubs
# are x1.stub_NAME); nets named after their stub port -> schematic nets
set fh [open $o(-layout)/pex/r/lna_core_r.spice]; set t [read $fh]; close $fh
regsub -all {\n\+} $t { } t
regexp -line {^\.subckt\s+\S+\s+(.*)$} $t -> pp
set fh [open $o(-layout)/lna_core.pexpins]; set pins [split [string trim [read $fh]] \n]; close $fh
set pm {}; set al {}
foreach p [regexp -all -inline {\S+} $pp] {
    if {[lsearch -index 0 $pins $p] >= 0} { lappend pm $p x1.stub_$p } elseif {$p eq "vss"} { lappend pm vss 0 } else { lappend pm $p $p }
}
foreach l $pins { lappend al [lindex $l 0] [lindex $l 6] }
set ir [catch {exec tclsh $root/flow/check_ir.tcl -op $rd/op.txt -net $rd/core.spice -sub lna_core_r -path x1.xpex \
    -supplies {vdd vss vdd1 vdd2} -pins {vdd vss} -portmap $pm -alias $al -dev $o(-dev) \
    -resext $o(-layout)/pex/r/lna_core_r.res.ext -cur $rd/cur.txt -res ${ob}_res.txt -label r.$c -terms ${ob}_terms.txt} mir]
if {$o(-jmax)} {
    set jm [catch {exec /opt/eda/bin/python $root/flow/check_jmax.py $o(-layout)/lna_core.gds lna_core $rd/cur.txt --nets vdd,vss,L4_la,L6_la --res ${ob}_jmax.txt --label r.$c} mj]
} else { set jm 0; set mj "check_jmax: not run (-jmax 0)" }
set pw ""; catch { set fh [open $rd/res.txt]; regexp -line {^power_mw \S+ (\S+)} [read $fh] -> pw; close $fh }
set rep "# lna_ir.tcl: R-only extraction, op point at $c (power $pw mW)\n$mir\n$mj\nlna_ir: IR_DROP [expr {$ir ? {FAIL} : {PASS}}] JMAX [expr {!$o(-jmax) ? {not run} : $jm ? {FAIL} : {PASS}}]"
puts $rep
set fh [open $o(-out) w]; puts $fh $rep; close $fh
exit [expr {$ir || $jm}]
