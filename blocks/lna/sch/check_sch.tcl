#!/usr/bin/env tclsh
# Check that the xschem schematic lna_core.sch netlists to the same circuit as lna_core.spice,
# and that its LVS netlist carries the kit `inductor` devices instead of the pi models.
# usage (repo root): tclsh blocks/lna/sch/check_sch.tcl ?-plant?
#   -plant  netlist a copy of the schematic with M1's m changed, which must FAIL (planted bad case)
set plant [expr {"-plant" in $argv}]
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set rc $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
set od build/lna/sch_check
file mkdir $od
set sch blocks/lna/sch/lna_core.sch
if {$plant} {
    set fh [open $sch]; set t [read $fh]; close $fh
    regsub {(name=M1 l=\S+ w=\S+ ng=\S+ m=)(\d+)} $t {\1 99} t
    regsub {m= 99} $t {m=99} t
    set sch $od/lna_core_planted.sch
    set fh [open $sch w]; puts -nonewline $fh $t; close $fh
}
proc xnet {sch out tcl} {
    global rc od
    exec xschem -n -s -q -x --rcfile $rc --tcl "set top_is_subckt 1; $tcl" -o $od -N $out $sch 2>@1
    set fh [open $od/$out]; set t [read $fh]; close $fh
    return $t
}
proc num {v} {
    if {[regexp -nocase {^([-+0-9.eE]+)(u|n|p|f|k|meg)?$} $v -> a s]} {
        return [expr {$a*[dict get {"" 1 u 1e-6 n 1e-9 p 1e-12 f 1e-15 k 1e3 meg 1e6} [string tolower $s]]}]
    }
    return $v
}
proc parse {txt} {
    set d {}
    foreach l [split $txt \n] {
        set l [string trim $l]
        if {![regexp {^[XMRCL]} $l]} continue
        set toks [regexp -all -inline {\S+} $l]
        set nodes {}; set pars {}; set model ""
        foreach t [lrange $toks 1 end] {
            if {[regexp {^(\w+)=(.*)$} $t -> k v]} { dict set pars $k [num $v]
            } elseif {$model eq "" && [regexp {^(sg13_|rppd|cap_cmim|sp_|inductor)} $t]} { set model $t
            } elseif {$model eq ""} { lappend nodes $t }
        }
        dict set d [string tolower [lindex $toks 0]] [list $nodes $model $pars]
    }
    return $d
}
set fh [open blocks/lna/sch/lna_core.spice]; set ref [parse [read $fh]]; close $fh
set sim [parse [xnet $sch lna_core_sim.spice ""]]
set lvs_txt [xnet $sch lna_core_lvs.spice "set lvs_netlist 1; set lvs_ignore 1"]
set bad 0
foreach k [dict keys $ref] {
    if {![dict exists $sim $k]} { puts "MISSING in schematic netlist: $k"; incr bad; continue }
    lassign [dict get $ref $k] n1 m1 p1
    lassign [dict get $sim $k] n2 m2 p2
    if {$n1 ne $n2 || $m1 ne $m2} { puts "DIFF $k: spice {$n1 $m1} schematic {$n2 $m2}"; incr bad; continue }
    dict for {pk pv} $p1 {
        if {![dict exists $p2 $pk]} { puts "DIFF $k: $pk missing in schematic"; incr bad; continue }
        set qv [dict get $p2 $pk]
        if {[string is double -strict $pv] && [string is double -strict $qv]} {
            if {abs($pv-$qv) > 1e-6*max(abs($pv),1e-30)} { puts "DIFF $k: $pk $pv vs $qv"; incr bad }
        } elseif {$pv ne $qv} { puts "DIFF $k: $pk $pv vs $qv"; incr bad }
    }
}
foreach k [dict keys $sim] { if {![dict exists $ref $k]} { puts "EXTRA in schematic netlist: $k"; incr bad } }
# LVS view: one kit inductor per spiral, no pi-model subckt, rppd with a numeric value
set nsp 0; dict for {k v} $ref { if {[string match sp_* [lindex $v 1]]} { incr nsp } }
set nind [regexp -all -line {^L\S+ .* inductor } $lvs_txt]
set npi  [regexp -all -line { sp_\w+ } $lvs_txt]
if {$nind != $nsp || $npi != 0} { puts "LVS netlist: $nind inductor lines (want $nsp), $npi pi-model lines (want 0)"; incr bad }
if {[regexp -line {^R\S+ .*expr} $lvs_txt]} { puts "LVS netlist: rppd value is an expression"; incr bad }
puts "check_sch: [dict size $ref] devices compared, $nind LVS inductors[expr {$plant ? " (PLANTED M1 m=99)" : ""}]"
if {$bad} { puts "check_sch: FAIL ($bad differences)"; exit 1 }
puts "check_sch: PASS"
