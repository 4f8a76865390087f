#!/usr/bin/env tclsh
# lf_test.tcl -- run a pi-model subckt in ngspice (flow/run_ngspice.tcl) and compare its
# low-frequency inductance (Im(Z)/w at 10 MHz, lb and sub grounded) with the formula L.
# usage: tclsh blocks/spiral/lf_test.tcl MODEL.spice NAME L_FORMULA_NH [TOL=0.02]
lassign $argv model name lf tol
if {$tol eq ""} { set tol 0.02 }
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set dir [file normalize [file join [file dirname $model] ngspice_$name]]
file mkdir $dir
set deck [file join $dir lf_$name.cir]
set fh [open $deck w]
puts $fh "* low-frequency L of $name (bench: ideal 1 A AC source into la, lb and sub grounded)
.include [file normalize $model]
X1 la 0 0 $name
Iprobe 0 la dc 0 ac 1
.control
ac lin 3 1e7 3e7
let z = v(la)
let l = imag(z)/(2*pi*frequency)
let l0 = l\[0\]
let r0 = real(z)\[0\]
echo RESULT l0 \$&l0 r0 \$&r0
ac lin 3 2.4e9 5.9e9
let q = imag(v(la))/real(v(la))
let q1 = q\[0\]
echo RESULT q24 \$&q1
.endc
.end"
close $fh
if {[catch {exec tclsh [file join $root flow run_ngspice.tcl] $deck $dir} e]} { puts "lf_test $name: ngspice FAILED: $e"; exit 1 }
set fh [open [file join $dir lf_$name.log]]; set t [read $fh]; close $fh
if {![regexp {RESULT l0 ([-0-9.eE+]+) r0 ([-0-9.eE+]+)} $t -> l0 r0]} { puts "lf_test $name: no result"; exit 1 }
regexp {RESULT q24 ([-0-9.eE+]+)} $t -> q24
set err [expr {($l0*1e9 - $lf)/$lf}]
set ok [expr {abs($err) <= $tol}]
puts [format "lf_test %s: ngspice L(10 MHz) = %.4f nH, formula %.4f nH, error %+.3f %% (limit %.1f %%), R = %.3f ohm, Q(2.4 GHz) = %.2f: %s" \
    $name [expr {$l0*1e9}] $lf [expr {$err*100}] [expr {$tol*100}] $r0 $q24 [expr {$ok ? "PASS" : "FAIL"}]]
exit [expr {!$ok}]
