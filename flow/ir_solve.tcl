#!/usr/bin/env tclsh
# ir_solve.tcl -- an independent solve of one supply net's wire resistors (issue 28): the known answer for
# flow/check_ir.tcl's drops.
# usage: tclsh flow/ir_solve.tcl -op OP.txt -net NETLIST -sub SUBCKT -path INSTPATH -supply NET -pin PORT
#          ?-portmap {PORT VECTOR ...}? ?-alias {NODE NET ...}? ?-against RESFILE LABEL? ?-tol 0.01? ?-rscale 1?
# The net's wire resistors (R elements of SUBCKT with both ends on NET, a node being on NET when its name
# without Magic's .tK/.nK suffix is NET or an alias of it) form a conductance network. The pin is held at its
# op-point voltage; every terminal node (Magic's .tK nodes: where a device pin meets the net) and every other
# port on NET draws the current Kirchhoff's law gives there from the op point; the internal (.nK) nodes draw
# none (their op-point residual is printed). The network is solved by conjugate gradients; the drop
# V(pin) - V(node) of every terminal is printed beside the op point's own, and the worst.
#   -against RESFILE LABEL: the `ir_drop_mv LABEL VALUE` line of flow/check_ir.tcl -res must equal the solved
#            worst drop, and the solve the op point at every terminal, within -tol mV (exit 1 otherwise, and
#            when the line is missing)
#   -rscale  multiplies every wire resistor of the solve (the currents stay those of the op point): a planted
#            wrong network, the comparison must then fail
#   -rsel    regex of the resistor names -rscale applies to (default all): a what-if on one piece of wiring
#            (e.g. a riser drawn wider: its R times old width / new width)
array set o {-op "" -net "" -sub "" -path x1 -supply vdd -pin vdd -portmap {} -alias {} -against {} -tol 0.01 -rscale 1 -rsel .}
foreach {k v} $argv { if {![info exists o($k)]} { puts stderr "ir_solve: unknown option $k"; exit 2 }; set o($k) $v }
source [file dirname [file normalize [info script]]]/pex_lib.tcl
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc die {m} { puts "ir_solve: ERROR $m"; exit 2 }
array set V {}
foreach l [split [slurp $o(-op)] \n] { if {[regexp {^\s*(\S+)\s*=\s*(\S+)} $l -> n v]} { set V([string tolower $n]) $v } }
set V(0) 0.0
array set AL $o(-alias); array set PM $o(-portmap)
proc net {n} { global AL; regsub {\.[tn]\d+$} $n {} b; if {[info exists AL($b)]} { return $AL($b) }; return $b }
set t [slurp $o(-net)]; regsub -all {\n\+} $t { } t
set in 0; set ports {}; set R {}; set cross 0
foreach l [split $t \n] {
    if {[regexp -nocase "^\\.subckt\\s+$o(-sub)\\s+(.*)\$" $l -> pp]} { set in 1; set ports [regexp -all -inline {\S+} $pp]; continue }
    if {!$in} continue
    if {[regexp -nocase {^\.ends} $l]} break
    set k [regexp -all -inline {\S+} $l]
    if {![regexp {^[Rr]} [lindex $k 0]] || [llength $k] < 4 || [catch {num [lindex $k 3]} r]} continue
    set a [lindex $k 1]; set b [lindex $k 2]
    set ia [expr {[net $a] eq $o(-supply)}]; set ib [expr {[net $b] eq $o(-supply)}]
    if {$ia && $ib} { lappend R [list $a $b $r [expr {[regexp -- $o(-rsel) [lindex $k 0]] ? $o(-rscale) : 1.0}]] } elseif {$ia || $ib} { incr cross }
}
if {![llength $ports]} { die "no subckt $o(-sub) in $o(-net)" }
if {$o(-pin) ni $ports} { die "pin $o(-pin) is no port of $o(-sub)" }
if {![llength $R]} { die "no wire resistor on net $o(-supply)" }
proc volt {n} {
    global V PM ports o
    if {$n in $ports} { set vn [expr {[info exists PM($n)] ? $PM($n) : $n}] } else { set vn $o(-path).$n }
    set vn [string tolower $vn]
    if {![info exists V($vn)]} { die "no operating-point voltage for node $n ($vn)" }
    return $V($vn)
}
# nodes, conductances, op voltages
set nodes {}; array set idx {}; array set adj {}
foreach r $R { foreach n [lrange $r 0 1] { if {![info exists idx($n)]} { set idx($n) [llength $nodes]; lappend nodes $n; set adj($n) {} } } }
# adj: neighbour, conductance, conductance of the solve (-rscale on the -rsel resistors)
foreach r $R { lassign $r a b rv sc; set g [expr {1.0/$rv}]; set gs [expr {$g/$sc}]; lappend adj($a) $b $g $gs; lappend adj($b) $a $g $gs }
if {![info exists idx($o(-pin))]} { die "pin $o(-pin) is on no wire resistor of $o(-supply)" }
array set VO {}; foreach n $nodes { set VO($n) [volt $n] }
set vpin $VO($o(-pin))
# sink current (A, leaving the network) at each terminal node: KCL on the op point
array set I {}; set itot 0.0; set resid 0.0; set nsink 0
foreach n $nodes {
    set i 0.0; foreach {m g gs} $adj($n) { set i [expr {$i + ($VO($m) - $VO($n))*$g}] }
    if {$n eq $o(-pin)} continue
    if {[regexp {\.t\d+$} $n] || $n in $ports} { set I($n) $i; set itot [expr {$itot + $i}]; incr nsink } else {
        set I($n) 0.0; if {abs($i) > $resid} { set resid [expr {abs($i)}] }
    }
}
# conjugate gradients on the Laplacian with the pin held: unknowns u = V - vpin, G u = -I
set un [lsearch -all -inline -not -exact $nodes $o(-pin)]
proc Gmul {x} {
    global adj o
    upvar $x X; set y {}
    foreach n [array names X] {
        set s 0.0
        foreach {m g gs} $adj($n) { set s [expr {$s + $gs*($X($n) - ($m eq $o(-pin) ? 0.0 : $X($m)))}] }
        dict set y $n $s
    }
    return $y
}
array set X {}; array set Rr {}; array set P {}
foreach n $un { set X($n) 0.0; set Rr($n) [expr {-$I($n)}]; set P($n) $Rr($n) }
set rr 0.0; foreach n $un { set rr [expr {$rr + $Rr($n)**2}] }
set rr0 $rr; set it 0
while {$rr > 1e-30 * max($rr0, 1e-30) && $it < 20000} {
    set Ap [Gmul P]
    set pAp 0.0; foreach n $un { set pAp [expr {$pAp + $P($n)*[dict get $Ap $n]}] }
    set al [expr {$rr/$pAp}]
    foreach n $un { set X($n) [expr {$X($n) + $al*$P($n)}]; set Rr($n) [expr {$Rr($n) - $al*[dict get $Ap $n]}] }
    set rn 0.0; foreach n $un { set rn [expr {$rn + $Rr($n)**2}] }
    set be [expr {$rn/$rr}]; set rr $rn
    foreach n $un { set P($n) [expr {$Rr($n) + $be*$P($n)}] }
    incr it
}
puts [format "ir_solve: net %s: %d wire resistors, %d nodes, %d terminals drawing %.4f mA, pin %s held at %.6f V (R x%g on /%s/); %d CG steps; largest current at an internal node %.3g A (the op point's 1 uV print over the smallest resistors)%s" \
    $o(-supply) [llength $R] [llength $nodes] $nsink [expr {$itot*1e3}] $o(-pin) $vpin $o(-rscale) $o(-rsel) $it $resid [expr {$cross ? "; $cross resistors reach another net" : ""}]]
set worst -1; set wn ""; set dmax 0.0; set rows {}
foreach n $un {
    if {!([regexp {\.t\d+$} $n] || $n in $ports)} continue
    set ds [expr {-$X($n)*1e3}]; set dop [expr {($vpin - $VO($n))*1e3}]
    lappend rows [list $n $I($n) $dop $ds]
    if {abs($ds) > $worst} { set worst [expr {abs($ds)}]; set wn $n }
    if {abs($ds - $dop) > $dmax} { set dmax [expr {abs($ds - $dop)}] }
}
foreach r [lsort -real -decreasing -index 3 $rows] {
    lassign $r n i dop ds
    if {abs($i) < 1e-9} continue
    puts [format "  %-14s draws %8.4f mA  drop: op point %8.4f mV, solve %8.4f mV (%+.4f)" $n [expr {$i*1e3}] $dop $ds [expr {$ds-$dop}]]
}
puts [format "ir_solve: %s worst drop %.4f mV at %s; solve against op point within %.4f mV at every terminal" $o(-supply) $worst $wn $dmax]
if {[llength $o(-against)]} {
    lassign $o(-against) rf lab
    set got ""
    foreach l [split [slurp $rf] \n] { if {[regexp {^ir_drop_mv\s+(\S+)\s+(\S+)} $l -> c v] && $c eq $lab} { set got $v } }
    if {$got eq ""} { puts "IR_SOLVE: FAIL no ir_drop_mv $lab in $rf"; exit 1 }
    set d [expr {abs($got - $worst)}]
    set pass [expr {$d <= $o(-tol) && $dmax <= $o(-tol)}]
    puts [format "IR_SOLVE: %s check_ir %.4f mV, solve %.4f mV, difference %.4f mV; every terminal within %.4f mV (tolerance %g mV)" \
        [expr {$pass ? "PASS" : "FAIL"}] $got $worst $d $dmax $o(-tol)]
    exit [expr {!$pass}]
}
exit 0
