#!/usr/bin/env tclsh
# Write a planted copy of flow/check_spec.tcl whose comparison is wrong, for tests/spec_bounds.tcl to catch.
# usage: tclsh tests/spec_plant_checker.tcl KIND OUT.tcl
#   tol05    <= and >= rows given a 0.05 tolerance ($v <= $lim + 0.05, $v >= $lim - 0.05): issue 23's plant
#   tol001   the same with 0.01
#   gt_as_ge a > row held as >= (a value at the limit passes)
#   round2   the value rounded to 0.01 before the comparison
# The comparison is the one line `proc holds {op v lim} ...` of the checker; if that line is not found exactly
# once the plant stops with exit 2 (a plant that silently changes nothing would prove nothing).
lassign $argv kind out
set root [file normalize [file join [file dirname [info script]] ..]]
set fh [open [file join $root flow check_spec.tcl]]; set src [read $fh]; close $fh
set plants {
    tol05    {proc holds {op v lim} { switch -- $op { <= { expr {$v <= $lim + 0.05} } >= { expr {$v >= $lim - 0.05} } default { expr "\$v $op \$lim" } } }}
    tol001   {proc holds {op v lim} { switch -- $op { <= { expr {$v <= $lim + 0.01} } >= { expr {$v >= $lim - 0.01} } default { expr "\$v $op \$lim" } } }}
    gt_as_ge {proc holds {op v lim} { if {$op eq ">"} { set op >= }; expr "\$v $op \$lim" }}
    round2   {proc holds {op v lim} { expr "round(\$v * 100) / 100.0 $op \$lim" }}
}
if {![dict exists $plants $kind] || $out eq ""} { puts "usage: spec_plant_checker.tcl [join [dict keys $plants] |] OUT.tcl"; exit 2 }
set n [regsub -all -line {^proc holds \{op v lim\} .*$} $src [string map {\\ \\\\ & \\&} [dict get $plants $kind]] new]
if {$n != 1} { puts "spec_plant_checker: ERROR: found $n lines 'proc holds {op v lim} ...' in flow/check_spec.tcl, want 1"; exit 2 }
file mkdir [file dirname $out]
set fh [open $out w]; puts -nonewline $fh $new; close $fh
puts "spec_plant_checker: $kind planted in $out"
