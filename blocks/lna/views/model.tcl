#!/usr/bin/env tclsh
# Behavioural model view of lna_core (issue 15): fit, compile, run through the transistor benches, check.
# usage: tclsh blocks/lna/views/model.tcl -out DIR -ref-sp DIR -ref-nl RESULTS -nl-decks {DECK...} -time-ref LOG
#                                          ?-plant DB -refs DIR? ?-title T? ?-va FILE?
#   -ref-sp   run folder of the transistor sp bench at typical (gain 0, bias on) of this make
#   -ref-nl   results with the transistor iip3_dbm and ip1db_dbm rows (corner tt) of this make
#   -nl-decks the same two-tone and P1dB decks that produced them (the model runs these)
#   -time-ref runner.log of the transistor two-tone run (simulation time ratio)
#   -plant DB a deliberately mis-fitted model (on-state S21 +DB): only the sp comparison runs; reuses the
#             transistor runs of -refs DIR; the check must then fail
#   -va FILE  no fit: hold this model (the committed docs/views/lna_core_beh.va, issue 22) against the benches
# Steps: transistor sp at gain=1 and bias off, op bench (seconds); fit_model.py -> DIR/lna_core_beh.va;
# openvaf -> .osdi; the model through sp_bench (gain 0 and 1), op_bench and the nonlinear decks, all by
# flow/corners.tcl -sub with blocks/lna/views/lna_core_beh.inc in place of the core netlist that
# blocks/lna/bench/lna_tb.inc includes; check_model.py -> DIR/model-check.md. Exit 1 on a failed check.
set repo [file normalize [file join [file dirname [info script]] .. .. ..]]
cd $repo
array set P {-out "" -ref-sp "" -ref-nl "" -nl-decks {} -time-ref "" -plant 0 -refs "" -title "" -va ""}
array set P $argv
set out [file normalize $P(-out)]
set env(PDK) ihp-sg13g2
set env(OMP_NUM_THREADS) 1
set py build/venv/bin/python
set V blocks/lna/views
set B blocks/lna/bench
proc run {args} {
    puts "model.tcl: [join $args { }]"
    if {[catch {exec {*}$args >@ stdout 2>@ stderr}]} { puts stderr "model.tcl: FAILED: [join $args { }]"; exit 1 }
}
proc corners {dir subs args} {
    file mkdir $dir/tt/results
    set c [list tclsh flow/corners.tcl -j 2 -root build/lna/sp -set typ -out $dir]
    if {[llength $subs]} { lappend c -sub $subs }
    run {*}$c {*}$args
}
# the core netlist as the shared bench circuit includes it (whatever file that is)
set fh [open $B/lna_tb.inc]; set tb [read $fh]; close $fh
if {![regexp -line {^\.include\s+(?:\.\./)*(\S*lna_core\S*)\s*$} $tb -> core]} { puts stderr "model.tcl: no lna_core include in $B/lna_tb.inc"; exit 1 }
set gain1 {gain_v=0 gain_v=1.2}
# bias off: the drawn bench circuit (netlisted into build/lna/sch/lna_tb.spice, included by lna_tb.inc) with
# its enable source at 0 V, written beside it; the decks then include that copy
set tbn [file normalize build/lna/sch/lna_tb.spice]
set fh [open $tbn]; set tbs [read $fh]; close $fh
if {![regsub -line {^(Ven_ideal bias_en 0) \{vsup\}$} $tbs {\1 0} tbs]} { puts stderr "model.tcl: no 'Ven_ideal bias_en 0 {vsup}' in $tbn"; exit 1 }
set fh [open [file rootname $tbn]_biasoff.spice w]; puts -nonewline $fh $tbs; close $fh
set off {build/lna/sch/lna_tb.spice build/lna/sch/lna_tb_biasoff.spice}
set drop {@n.x1.xm1.nsg13_lv_nmos[ids] 0 @n.x1.xm3.nsg13_lv_nmos[ids] 0}
set refs [expr {$P(-refs) ne "" ? [file normalize $P(-refs)] : $out}]
file mkdir $out
if {$P(-refs) eq ""} {
    corners $out/ref_on1 $gain1 $B/sp_bench.spice
    corners $out/ref_off $off $B/sp_bench.spice
    corners $out/ref_op {} $V/op_bench.spice
}
set va $out/lna_core_beh.va
set fit [list $py $V/fit_model.py --on0 $P(-ref-sp) --on1 $refs/ref_on1/tt/sp_bench --off $refs/ref_off/tt/sp_bench \
    --op $refs/ref_op/results.txt --nl $P(-ref-nl) --out $va --report $out/fit.md]
if {$P(-plant)} { lappend fit --plant-gain $P(-plant) }
# fit_model.py reads ROW CORNER VALUE files: keep the tt rows of a gathered multi-corner file
set nl $out/ref_nl_tt.txt
set fh [open $P(-ref-nl)]; set o [open $nl w]
while {[gets $fh l] >= 0} { if {[lindex $l 1] eq "tt"} { puts $o $l } }
close $fh; close $o
lset fit [lsearch $fit --nl]+1 $nl
if {$P(-va) eq ""} {
    run {*}$fit
} else {
    if {![file readable $P(-va)]} { puts stderr "model.tcl: cannot read -va $P(-va)"; exit 2 }
    file copy -force $P(-va) $va
    puts "model.tcl: no fit: holding [file normalize $P(-va)] against the benches"
}
run sh -c "cd $out && openvaf lna_core_beh.va -o lna_core_beh.osdi > openvaf.log 2>&1"
set msub [list $core $V/lna_core_beh.inc @OSDI@ $out/lna_core_beh.osdi]
corners $out/mod_sp [concat $msub $drop] $B/sp_bench.spice
set chk [list $py $V/check_model.py --ref $P(-ref-sp) --mod $out/mod_sp/tt/sp_bench --md $out/model-check.md]
if {$P(-title) ne ""} { lappend chk --title $P(-title) }
if {!$P(-plant)} {
    corners $out/mod_on1 [concat $msub $drop $gain1] $B/sp_bench.spice
    corners $out/mod_op $msub $V/op_bench.spice
    corners $out/mod_nl $msub {*}$P(-nl-decks)
    set iip3 [file rootname [file tail [lindex $P(-nl-decks) 0]]]
    lappend chk --ref-nl $nl --mod-nl $out/mod_nl/results.txt --ref-op $refs/ref_op/results.txt --mod-op $out/mod_op/results.txt \
        --ref-on1 $refs/ref_on1/tt/sp_bench --mod-on1 $out/mod_on1/tt/sp_bench \
        --time-ref $P(-time-ref) --time-mod $out/mod_nl/tt/$iip3/runner.log
}
puts "model.tcl: [join $chk { }]"
if {[catch {exec {*}$chk >@ stdout 2>@ stderr}]} { puts "model.tcl: model check FAIL"; exit 1 }
puts "model.tcl: model check PASS"
