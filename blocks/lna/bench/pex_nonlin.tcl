#!/usr/bin/env tclsh
# pex_nonlin.tcl -- post-layout IIP3, IP1dB, supply transfer and clock spur of the LNA (issue 14, deliver 6).
# usage (from anywhere): tclsh blocks/lna/bench/pex_nonlin.tcl ?-layout DIR? ?-views LIST? ?-corners LIST?
#          ?-benches LIST? ?-kron N? ?-opts DICT? ?-j N? ?-tag NAME? ?-out FILE?
#   -layout  the LNA layout build folder (default build/layout/lna_core; flow/run_pex.tcl's pex/VIEW/ inside)
#   -views   any of: pre n r rc (default: pre n rc)
#              pre  the schematic core build/lna/sch/lna_core.spice, run exactly as the schematic benches run it
#              n r rc  the extracted core of that view (blocks/lna/bench/pex_bench.tcl -cores: fingers grouped
#                   into the schematic devices, spiral pi models at the lead stubs, `.option rshunt=1e12`),
#                   swapped in for build/lna/sch/lna_core.spice by flow/corners.tcl -sub
#   -corners corner names of flow/corners.tcl (default tt)
#   -benches any of: iip3 p1db supply spur (default all four); the schematic benches' own decks, unchanged:
#              iip3   blocks/lna/bench/iip3_bench_short.spice  (row iip3_dbm, two tones at 5.5 GHz)
#              p1db   blocks/lna/bench/p1db_bench_short.spice  (row ip1db_dbm, 2.4 and 5.5 GHz)
#              supply blocks/lna/bench/supply_bench.spice      (row supply_transfer_db, bondwire-fed rail)
#              spur   build/supply/gen/spur_bench_short.spice  (row clock_spur_dbm; the 20 ps CI form that
#                     blocks/lna/bench/supply_variants.tcl writes from spur_bench.spice)
#   -kron    N > 0 (default 8): the extracted cores reduced exactly by blocks/lna/bench/pex_kron.tcl -dmax N
#            (resistor-only nodes eliminated by the star-mesh transform; 5142 -> 1231 nodes on the rc view, 17548
#            -> 3513 since the decap straps;
#            the supply bench's figures equal to 6 digits, the transient runs about twice as fast);
#            0: the full network as pex_bench.tcl writes it (kept as cores/VIEW/lna_core_full.spice)
#   -opts    per-bench simulator options on the extracted views (default {iip3 abstol=1e-9 p1db abstol=1e-9}),
#            written into cores/VIEW/lna_core_BENCH.spice, which includes the view's core and is what that
#            bench's deck gets. Why (issue 21; docs/extraction-study.md): the kit's RF transistor model (rfmode=1,
#            PSP103 with NQS) starts every transient with its NQS charges off their DC values (one device at a
#            fixed gate bias draws 0.47 mA of gate current at the first time point), and the step control answers
#            with a second step near 7e-7 of the first (2.8e-20 s at reltol 1e-7). The schematic runs through
#            it; on the extracted network, at such steps (C/h up to 1e10 S) ngspice's KLU reuses the first step's
#            pivot order unchecked and its solves are unusable, and Sparse 1.3's round-off in branch currents
#            exceeds the default abstol 1e-12 A: either way `timestep too small` at 4e-14 s. So the extracted
#            views keep the schematic benches' own solver (Sparse) and method (trapezoidal) and converge branch
#            currents to 1 nA (50 nV across 50 ohm, tighter than the node voltages' default vntol of 1 uV; 1e-10
#            failed one start of six). At the two-tone retry (reltol 1e-8) abstol, not reltol, then bounds the
#            bias-carrying currents: that retry is weaker than the schematic's (docs). The n view gets the same
#            options and is held to the schematic, which runs with none: the known answer covers them. The r view
#            does not start with these options (it needs abstol 1e-8; docs/extraction-study.md, issue 21).
#   -j       parallel ngspice runs (default 2); the longest runs (iip3, then p1db; extracted views first) start first
#   -tag     run folder under build/lna (default pexnl): build/lna/TAG/cores/VIEW/*.spice and
#            build/lna/TAG/VIEW/BENCH/CORNER/ (one corner-runner folder per run)
#   -out     results file (default build/lna/results/pexnl.txt): lines ROW VIEW.CORNER VALUE (pre.tt, rc.tt...)
#   -plant   nosub: planted fault for the include check (the substitution names the schematic core: the
#            decks of an extracted view then run the schematic; the check must stop the run)
#            kron: the Kron reduction with a planted error (pex_kron.tcl -plant series): the reduced-vs-full
#            check must fail
#            ncore: the rc view's decks get the n view's core (its path: -views must hold n and rc); the include
#            check must stop the run (issue 29: an rc figure that is the n view's would pass as post-layout)
#            ncopy: the n view's core copied over the rc view's core file (same path, n content); the core check
#            must stop the run before any deck runs (by its header); nrelabel: the same with the header relabelled
#            `view rc` (by its parasitics: no resistor, no capacitor)
# Checks made here: every extracted core is its view's (header `view V` as pex_bench.tcl writes it, and its
# parasitics: n none, r resistors and no capacitor, rc both; each per-bench wrapper includes its own view's core
# and no other; exit 3 before any run); every generated deck includes the core meant for it and no other lna_core (a
# substitution that did not happen would make the n view equal the schematic trivially; exit 3); every
# run produced its row (exit 1; a bench's own validity check, e.g. the IM3 slope, leaves its row missing). Figures are held by flow/check_spec.tcl and blocks/lna/bench/pex_nl_compare.tcl.
# Prints the per-run times (one core each), the wall time and a table.
set here [file dirname [file normalize [info script]]]
set root [file normalize $here/../../..]
array set o [list -layout $root/build/layout/lna_core -views {pre n rc} -corners tt -benches {iip3 p1db supply spur} \
    -kron 8 -opts {iip3 abstol=1e-9 p1db abstol=1e-9} -j 2 -tag pexnl -out $root/build/lna/results/pexnl.txt -plant ""]
foreach {k v} $argv { if {![info exists o($k)]} { puts stderr "pex_nonlin: unknown option $k"; exit 2 }; set o($k) $v }
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(OMP_NUM_THREADS) 1
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }
proc die {m} { puts "pex_nonlin: FAIL $m"; exit 3 }
proc rel {p} { global root; return [string range [file normalize $p] [string length $root]+1 end] }
set t0 [clock seconds]
set tagdir $root/build/lna/$o(-tag)
set schcore $root/build/lna/sch/lna_core.spice
array set deckof [list iip3 $root/blocks/lna/bench/iip3_bench_short.spice p1db $root/blocks/lna/bench/p1db_bench_short.spice \
    supply $root/blocks/lna/bench/supply_bench.spice spur $root/build/supply/gen/spur_bench_short.spice]
array set rowof {iip3 iip3_dbm p1db ip1db_dbm supply supply_transfer_db spur clock_spur_dbm}
foreach b $o(-benches) { if {![info exists deckof($b)]} { die "unknown bench $b" } }
foreach v $o(-views) { if {$v ni {pre n r rc}} { die "unknown view $v" } }

# ---- what the decks need: the netlisted schematic, the spur bench's short form, the register's subckt
file mkdir $tagdir
if {![file exists $schcore]} { exec tclsh $root/blocks/lna/sch/netlist.tcl >@ stdout 2>@ stderr }
if {"spur" in $o(-benches)} {
    if {![file exists $deckof(spur)] || [file mtime $deckof(spur)] < [file mtime $root/blocks/lna/bench/spur_bench.spice]} {
        exec tclsh $root/blocks/lna/bench/supply_variants.tcl $root/build/supply/gen > $tagdir/variants.log 2>@ stderr
    }
    if {![file exists $root/build/ctrl/lna_ctrl_subckt.spice]} { exec make -s -C $root/blocks/ctrl subckt >@ stdout 2>@ stderr }
}
# ---- the extracted cores (pex_bench.tcl -cores: the same text its sp runs use as core.spice)
set pexviews {}
foreach v $o(-views) { if {$v ne "pre"} { lappend pexviews $v } }
set coredir $tagdir/cores
file delete -force $coredir
if {[llength $pexviews]} {
    if {[catch {exec tclsh $here/pex_bench.tcl -layout $o(-layout) -views $pexviews -cores $coredir -sp 0 2>@1} msg]} { puts $msg; die "pex_bench.tcl -cores failed" }
    puts $msg
    foreach v $pexviews {
        file rename $coredir/$v/lna_core.spice $coredir/$v/lna_core_full.spice
        if {$o(-kron) > 0} {
            set kp [expr {$o(-plant) eq "kron" ? {-plant series} : {}}]
            puts [exec tclsh $here/pex_kron.tcl -dmax $o(-kron) {*}$kp $coredir/$v/lna_core_full.spice $coredir/$v/lna_core.spice]
        } else {
            file copy $coredir/$v/lna_core_full.spice $coredir/$v/lna_core.spice
        }
        dict for {b op} $o(-opts) {
            spit $coredir/$v/lna_core_$b.spice "* the $v view's core for the $b bench (blocks/lna/bench/pex_nonlin.tcl -opts)\n.options $op\n.include [file normalize $coredir/$v/lna_core.spice]\n"
        }
    }
}
if {$o(-plant) in {ncopy nrelabel}} {
    if {!("n" in $pexviews && "rc" in $pexviews)} { die "-plant $o(-plant) needs -views with n and rc" }
    set t [slurp $coredir/n/lna_core.spice]
    if {$o(-plant) eq "nrelabel"} { regsub -line {^(\* drop-in lna_core, view) n } $t {\1 rc } t }
    spit $coredir/rc/lna_core.spice $t
    puts "pex_nonlin: planted: the n view's core written over $coredir/rc/lna_core.spice[expr {$o(-plant) eq "nrelabel" ? ", its header relabelled view rc" : ""}]"
}
# ---- each view's core is that view's: its header, its parasitics, and the wrappers that include it (issue 29)
foreach v $pexviews {
    set cf [file normalize $coredir/$v/lna_core.spice]
    set t [slurp $cf]
    if {![regexp -line {^\* drop-in lna_core, view (\S+) } $t -> hv] || $hv ne $v} {
        die "$v: core [rel $cf] is not the $v view's (its header names view '[expr {[info exists hv] ? $hv : {none}}]')"
    }
    set nr [regexp -all -line -nocase {^r\S*\s} $t]; set nc [regexp -all -line -nocase {^c\S*\s} $t]
    set ok [switch -- $v { n {expr {$nr == 0 && $nc == 0}} r {expr {$nr > 0 && $nc == 0}} rc {expr {$nr > 0 && $nc > 0}} default {expr 1} }]
    if {!$ok} { die "$v: core [rel $cf] holds $nr resistors and $nc capacitors: not a $v extraction (n: none; r: R only; rc: R and C)" }
    foreach b [dict keys $o(-opts)] {
        set inc [regexp -all -inline -line {^\.include\s+(\S+)\s*$} [slurp $coredir/$v/lna_core_$b.spice]]
        if {[llength $inc] != 2 || [lindex $inc 1] ne $cf} { die "$v: [rel $coredir/$v/lna_core_$b.spice] includes '[join [lmap {a p} $inc {set p}] {; }]', not $cf" }
    }
    puts "pex_nonlin $v: core [rel $cf]: view $v, $nr resistors, $nc capacitors; wrappers [join [lmap b [dict keys $o(-opts)] {string cat lna_core_$b.spice}] {, }] include it"
}
# the core file each (view, bench) gets
proc corefor {v b} {
    global o coredir schcore
    if {$v eq "pre"} { return $schcore }
    if {[dict exists $o(-opts) $b]} { return [file normalize $coredir/$v/lna_core_$b.spice] }
    return [file normalize $coredir/$v/lna_core.spice]
}
# ---- runs: one corner-runner call per (view, bench, corner), all through one make -j (iip3 first)
set runs {}
foreach b {iip3 p1db spur supply} {
    if {$b ni $o(-benches)} continue
    foreach v {rc r n pre} { if {$v in $o(-views)} { foreach c $o(-corners) { lappend runs [list $v $b $c] } } }
}
set mk [open $tagdir/Makefile w]
puts $mk "# generated by blocks/lna/bench/pex_nonlin.tcl"
set targets {}
foreach r $runs {
    lassign $r v b c
    set d $tagdir/$v/$b/$c
    file delete -force $d; file mkdir $d
    set cmd "OMP_NUM_THREADS=1 tclsh $root/flow/corners.tcl -j 1 -set $c -root $root/build/lna/sp -out $d"
    if {$v ne "pre"} {
        # -plant nosub: the substitution names the schematic core itself (it happens, and changes nothing)
        # -plant ncore: the rc view's decks get the n view's core
        set to [expr {$o(-plant) eq "nosub" ? "build/lna/sch/lna_core.spice" : [rel [corefor $v $b]]}]
        if {$o(-plant) eq "ncore" && $v eq "rc"} { set to [rel [corefor n $b]] }
        append cmd " -sub \"build/lna/sch/lna_core.spice $to\""
    }
    append cmd " $deckof($b)"
    puts $mk "$d/ok:\n\t@$cmd > $d/run.log 2>&1 && touch \$@ || { echo 'pex_nonlin: $v.$c $b FAILED (see $d)'; exit 1; }\n\t@echo 'pex_nonlin: $v.$c $b done'"
    lappend targets $d/ok
}
puts $mk "all: [join $targets { }]\n.PHONY: all"
close $mk
set ts [clock milliseconds]
set ok 1
if {[catch {exec make -k -s -j $o(-j) -f $tagdir/Makefile all >@ stdout 2>@ stderr}]} { puts "pex_nonlin: a run FAILED (listed above): its rows are missing"; set ok 0 }
set twall [expr {([clock milliseconds]-$ts)/1000.0}]
# ---- the substitution: each deck includes the core meant for it, and no other lna_core; gather
set res ""
foreach r $runs {
    lassign $r v b c
    set d $tagdir/$v/$b/$c
    set bn [file rootname [file tail $deckof($b)]]
    set want [corefor $v $b]
    set deck [slurp $d/$c/$bn/$bn.spice]
    set inc [regexp -all -inline -line {^\.include\s+\S*lna_core[^/\s]*\.spice\s*$} $deck]
    if {[llength $inc] != 1 || [lindex $inc 0 1] ne $want} { die "$v.$c $b: the deck's lna_core include is '[join $inc {; }]', not $want" }
    if {[file exists $d/results.txt]} {
        foreach line [split [slurp $d/results.txt] \n] {
            if {[regexp {^(\w+)\s+(\S+)\s+(\S+)} $line -> row cc x]} { append res "$row $v.$cc $x\n" }
        }
    }
    set t "-"
    catch { regexp {done in ([0-9.]+)s} [slurp $d/$c/$bn/runner.log] -> t }
    set T($v,$c,$b) [expr {$t eq "-" ? "-" : [format %.0f $t]}]
}
foreach v $o(-views) {
    set l {}; foreach b $o(-benches) { lappend l "$b: [rel [corefor $v $b]]" }
    puts "pex_nonlin $v: decks include [join $l {; }] (and no other lna_core)"
}
file mkdir [file dirname $o(-out)]
spit $o(-out) "# blocks/lna/bench/pex_nonlin.tcl: views $o(-views), corners $o(-corners), [expr {$o(-kron) > 0 ? "Kron-reduced cores (dmax $o(-kron))" : "full networks"}], options $o(-opts), layout $o(-layout)\n$res"
# why a run left its row missing (for a true reason in the unmet list): ngspice stopping, else the bench's own ERROR
proc cause {v b c} {
    global tagdir deckof
    set bn [file rootname [file tail $deckof($b)]]
    set lf $tagdir/$v/$b/$c/$c/$bn/$bn.log
    if {![file exists $lf]} { return "no ngspice log" }
    set t [slurp $lf]
    if {[regexp {Timestep too small[^\n]*} $t m]} { return "ngspice stopped: $m" }
    if {[regexp -line {^ERROR:.*$} $t m]} { return $m }
    return "see [rel $lf]"
}
# ---- times and table
array set V {}
foreach line [split $res \n] { if {[regexp {^(\w+) (\S+) (\S+)} $line -> r c x]} { set V($r,$c) $x } }
puts "pex_nonlin: run times (seconds, one core each; flow/run_ngspice.tcl), wall [format %.0f $twall] s on -j $o(-j):"
foreach v $o(-views) {
    foreach c $o(-corners) {
        set l {}; set sum 0
        foreach b $o(-benches) { lappend l "$b $T($v,$c,$b)"; if {$T($v,$c,$b) ne "-"} { incr sum $T($v,$c,$b) } }
        puts [format "  %-34s %s (sum %d)" $v.$c [join $l {, }] $sum]
        foreach b $o(-benches) { if {![info exists V($rowof($b),$v.$c)]} { puts "pex_nonlin $v.$c: FAIL no $rowof($b) ([cause $v $b $c])"; set ok 0 } }
    }
}
set cols {}; foreach c $o(-corners) { foreach v $o(-views) { lappend cols $v.$c } }
set tab "| figure | [join $cols { | }] |\n|---|[string repeat ---| [llength $cols]]\n"
foreach b $o(-benches) {
    set cells {}
    foreach c $cols { lappend cells [expr {[info exists V($rowof($b),$c)] ? [format %.2f $V($rowof($b),$c)] : "-"}] }
    append tab "| $rowof($b) | [join $cells { | }] |\n"
}
puts $tab
puts "pex_nonlin: [expr {$ok ? {PASS} : {FAIL}}] results $o(-out) ([expr {[clock seconds]-$t0}] s)"
exit [expr {!$ok}]
