#!/usr/bin/env tclsh
# pex_kron.tcl -- exact reduction of an extracted core's resistor network (issue 14, deliver 6).
# usage: tclsh blocks/lna/bench/pex_kron.tcl ?-dmax N? ?-plant series? IN.spice OUT.spice
#   -plant series: planted fault for the check that holds this reduction (a wrong star-mesh: each pair of
#   neighbours joined by g_i g_j / (g_i + g_j), the two resistors in series, instead of g_i g_j / sum(g))
# In every subcircuit of IN except `lna_core` (the wrapper), each node that touches resistors only (no
# capacitor, no device, not a port) is eliminated by the star-mesh transform (Kron reduction, a Schur
# complement of the nodal conductance matrix): its k resistors g_1..g_k become g_i g_j / sum(g) between each
# pair of its neighbours. A node that carries no current source and no capacitance leaves the other nodes'
# equations unchanged at every frequency and in every analysis, so the reduction is exact (not the
# short-below-rmin approximation of flow/pex_group.tcl pex_reduce). Nodes go in order of fewest
# neighbours; a node with more than -dmax neighbours (default 8) stays, to bound the fill-in. Parallel
# resistors are merged. A dangling node (one neighbour) carries no current and goes with its resistor.
# Why: the transient benches on the full RC network (about 9000 resistors, 5100 nodes) run 6 to 7 times
# slower than on the schematic; the nodes are the cost, not the devices.
# Held by pex_nonlin.tcl's AC check (supply bench and sp rows, reduced against full) when it is used.
set dmax 8; set plant ""
while {[string match -* [lindex $argv 0]]} {
    switch -- [lindex $argv 0] {
        -dmax { set dmax [lindex $argv 1] }
        -plant { set plant [lindex $argv 1] }
        default { puts stderr "pex_kron: unknown option [lindex $argv 0]"; exit 2 }
    }
    set argv [lrange $argv 2 end]
}
if {[llength $argv] != 2} { puts stderr "usage: pex_kron.tcl ?-dmax N? IN.spice OUT.spice"; exit 2 }
lassign $argv fin fout
proc num {v} {
    set v [string tolower $v]
    foreach {s m} {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {[regexp "^(\[-+0-9.eE\]+)$s\$" $v -> x]} { return [expr {$x*$m}] }
    }
    return [expr {double($v)}]
}
set fh [open $fin]; set txt [read $fh]; close $fh
regsub -all {\n\+} $txt { } txt
set out {}; set body {}; set in 0; set sub ""; set rep {}
proc reduce {sub ports body} {
    global dmax rep plant
    set fixed [dict create]; foreach p $ports { dict set fixed $p 1 }
    set keep {}; set G [dict create]; set nr0 0
    foreach l $body {
        set tk [regexp -all -inline {\S+} $l]
        set c [string tolower [string index [lindex $tk 0] 0]]
        if {$c eq "r" && [llength $tk] == 4} {
            lassign $tk nm a b v
            incr nr0
            if {$a eq $b} continue
            set g [expr {1.0/[num $v]}]
            if {[dict exists $G $a $b]} { set g [expr {$g + [dict get $G $a $b]}] }
            dict set G $a $b $g; dict set G $b $a $g
            continue
        }
        if {$c eq "c" || $c eq "x" || $c eq "m" || $c eq "d" || $c eq "v" || $c eq "i" || $c eq "l"} {
            foreach n [lrange $tk 1 end] { if {![string match *=* $n]} { dict set fixed $n 1 } }
        } elseif {$c eq "r"} {
            foreach n [lrange $tk 1 2] { dict set fixed $n 1 }
        }
        lappend keep $l
    }
    set n0 [dict size $G]
    # eliminate free nodes, fewest neighbours first (repeat until none qualifies)
    set nel 0
    while 1 {
        set cand {}
        dict for {n nb} $G { if {![dict exists $fixed $n] && [dict size $nb] <= $dmax} { lappend cand [list $n [dict size $nb]] } }
        if {![llength $cand]} break
        set did 0
        foreach c [lsort -integer -index 1 $cand] {
            set n [lindex $c 0]
            if {![dict exists $G $n]} continue
            set nb [dict get $G $n]
            if {[dict size $nb] > $dmax} continue
            set sum 0.0; dict for {m g} $nb { set sum [expr {$sum + $g}] }
            set ms [dict keys $nb]
            foreach m $ms { dict unset G $m $n }
            for {set i 0} {$i < [llength $ms]} {incr i} {
                set a [lindex $ms $i]; set ga [dict get $nb $a]
                for {set j [expr {$i+1}]} {$j < [llength $ms]} {incr j} {
                    set b [lindex $ms $j]
                    set g [expr {$plant eq "series" ? $ga*[dict get $nb $b]/($ga+[dict get $nb $b]) : $ga*[dict get $nb $b]/$sum}]
                    if {[dict exists $G $a $b]} { set g [expr {$g + [dict get $G $a $b]}] }
                    dict set G $a $b $g; dict set G $b $a $g
                }
            }
            dict unset G $n
            foreach m $ms { if {[dict exists $G $m] && [dict size [dict get $G $m]] == 0} { dict unset G $m } }
            incr nel; set did 1
        }
        if {!$did} break
    }
    set lines {}; set k 0
    dict for {a nb} $G {
        dict for {b g} $nb {
            if {[string compare $a $b] < 0} { lappend lines "Rk$k $a $b [format %.9g [expr {1.0/$g}]]"; incr k }
        }
    }
    lappend rep "pex_kron $sub[expr {$plant ne "" ? " (PLANTED $plant)" : ""}]: $nr0 resistors on $n0 nodes -> $k resistors on [dict size $G] nodes ($nel R-only nodes eliminated, dmax $dmax)"
    return [concat $lines $keep]
}
foreach l [split $txt \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $l -> nm pp]} {
        lappend out $l
        if {$nm ne "lna_core"} { set in 1; set sub $nm; set ports [regexp -all -inline {\S+} $pp]; set body {} }
        continue
    }
    if {$in && [regexp -nocase {^\.ends} $l]} {
        set out [concat $out [reduce $sub $ports $body]]
        lappend out $l; set in 0; continue
    }
    if {$in} { if {[string trim $l] ne "" && ![string match {\**} $l]} { lappend body $l } } else { lappend out $l }
}
set fh [open $fout w]
puts $fh "* reduced by blocks/lna/bench/pex_kron.tcl (star-mesh elimination of resistor-only nodes, exact) from $fin"
puts $fh [join $out \n]
close $fh
puts [join $rep \n]
