#!/usr/bin/env tclsh
# bound.tcl -- the LNA's sp rows with the spirals' series R at the filament (PEEC) bound instead of the default
# model (pi_model.tcl -rmodel yue2: docs/spiral-peec.md), schematic and extracted RC view, at the CI corners.
# Less spiral loss is the worst case for stability and flatness, the default model the worst case for gain and NF:
# a design has to hold its rows with both. Study: prints a table, gates nothing.
# usage (repo root, after `make layout-pex`): tclsh analysis/spiral_peec/bound.tcl ?OUT.md?
set root [file normalize [file dirname [info script]]/../..]
cd $root
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(OMP_NUM_THREADS) 1
set out [lindex $argv 0]
set ci {tt ss_rwcs_cwcs_125C_1.08V ff_rbcs_cbcs_m40C_1.32V}
set rows {flatness_db s21_peak_db nf_max_db s11_max_db stability_min}
exec tclsh blocks/lna/bench/gen_spirals.tcl build/lna/spirals/lna_spirals.spice
exec tclsh blocks/lna/bench/gen_spirals.tcl build/lna/spirals/lna_spirals_yue2.spice -rmodel yue2
proc rd {f tag} {
    global val
    set fh [open $f]
    while {[gets $fh l] >= 0} { if {[regexp {^(\w+)\s+(\S+)\s+(\S+)} $l -> r c v]} { set val($tag,$r,[regsub {^rc\.} $c {}]) $v } }
    close $fh
}
# schematic: the sp bench with the spiral file swapped (flow/corners.tcl -sub)
foreach {tag sub} {def {} bnd {build/lna/spirals/lna_spirals.spice build/lna/spirals/lna_spirals_yue2.spice}} {
    set cmd [list tclsh flow/corners.tcl -j 3 -root build/lna/sp -set ci -out build/lna/bound_sch_$tag]
    if {$sub ne ""} { lappend cmd -sub $sub }
    exec {*}$cmd blocks/lna/bench/sp_bench.spice >@stdout
    rd build/lna/bound_sch_$tag/results.txt sch$tag
}
# extracted RC view: pex_bench.tcl's run folders, the spiral include swapped in a copy
foreach c $ci {
    set src build/lna/pex_rc_$c
    if {![file exists $src/pex_sp.spice]} { puts stderr "bound: $src missing: run make layout-pex first"; exit 2 }
    foreach tag {def bnd} {
        set d build/lna/bound_rc_${tag}_$c
        file delete -force $d; file copy $src $d
        if {$tag eq "bnd"} {
            set fh [open $d/tb.inc]; set t [read $fh]; close $fh
            if {![regsub {\.\./spirals/lna_spirals\.spice} $t {../spirals/lna_spirals_yue2.spice} t]} { puts stderr "bound: no spiral include in $d/tb.inc"; exit 2 }
            set fh [open $d/tb.inc w]; puts -nonewline $fh $t; close $fh
        }
        if {[catch {exec sh -c "cd $d && ngspice -b pex_sp.spice > bound.log 2>&1"}] || ![file exists $d/res.txt]} { puts stderr "bound: $d failed"; exit 1 }
        rd $d/res.txt rc$tag
    }
}
set lines [list "| row | corner | schematic: default / bound | extracted RC: default / bound |" "|---|---|---|---|"]
foreach r $rows { foreach c $ci {
    lappend lines [format "| %s | %s | %.3f / %.3f | %.3f / %.3f |" $r $c $val(schdef,$r,$c) $val(schbnd,$r,$c) $val(rcdef,$r,$c) $val(rcbnd,$r,$c)]
} }
puts [join $lines \n]
if {$out ne ""} { set fh [open $out w]; puts $fh [join $lines \n]; close $fh }
