#!/usr/bin/env tclsh
# The project's one list of unmet figures (unmet-figures.txt; format at the top of that file).
# usage: tclsh flow/unmet.tcl check|print|gate|tag ?FILE?   (FILE default: unmet-figures.txt at the repo root)
#   check  validate every line: ROW CORNER VALUE reason (VALUE a number or 'unmeasured', reason >= 20
#          characters, ROW an id of some blocks/*/spec.tcl or blocks/*/*/spec.tcl, e.g. the layout's own
#          blocks/lna/layout/spec.tcl); exit 2 on a bad line
#   print  check, then print the whole list under a heading with its row count (the end of `make test`)
#   gate   check; exit 1 listing the rows while the list holds any (`make release` refuses), else exit 0
#   tag    print the release tag name: agate-YYYYMMDD-<short commit>
set here [file dirname [file normalize [info script]]]
set root [file normalize $here/..]
lassign $argv cmd file
if {$file eq ""} { set file $root/unmet-figures.txt }
if {$cmd ni {check print gate tag}} { puts stderr "usage: unmet.tcl check|print|gate|tag ?FILE?"; exit 2 }
proc die {m} { puts stderr "unmet: ERROR: $m"; exit 2 }
if {$cmd eq "tag"} {
    set rev [string trim [exec git -C $root rev-parse --short HEAD]]
    puts "agate-[clock format [clock seconds] -format %Y%m%d -gmt 1]-$rev"; exit 0
}
# every row id of every block's spec table
set ids {}
foreach sf [glob -nocomplain $root/blocks/*/spec.tcl $root/blocks/*/*/spec.tcl] {
    set i [interp create -safe]
    set fh [open $sf]; set t [read $fh]; close $fh
    if {[catch {$i eval $t} e]} { die "$sf: $e" }
    if {[$i eval {info exists SPEC}]} { foreach r [$i eval {set SPEC}] { lappend ids [dict get $r id] } }
    interp delete $i
}
if {![file readable $file]} { die "cannot read $file" }
set fh [open $file]; set n 0; set rows {}
while {[gets $fh line] >= 0} {
    incr n
    set l [string trim [regsub {#.*$} $line ""]]
    if {$l eq ""} continue
    if {![regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $l -> r c v why] || [string length [string trim $why]] < 20} {
        die "$file:$n: want 'ROW CORNER VALUE reason' with a written reason (20 characters or more): '$l'"
    }
    if {$r ni $ids} { die "$file:$n: '$r' is a row of no blocks/*/spec.tcl" }
    if {$v ne "unmeasured" && (![string is double -strict $v] || [regexp -nocase {nan|inf} $v])} {
        die "$file:$n: VALUE '$v' is neither a number nor 'unmeasured'"
    }
    lappend rows [list $r $c $v [string trim $why]]
}
close $fh
set N [llength $rows]
switch -- $cmd {
    check { puts "unmet: [file tail $file]: $N row(s), format good" }
    print {
        puts "\n================ UNMET FIGURES ([file tail $file]): $N row(s) ================"
        puts [format "%-20s %-28s %-11s %s" ROW CORNER VALUE reason]
        foreach r $rows { puts [format "%-20s %-28s %-11s %s" {*}$r] }
        puts "================ end of unmet figures: $N row(s); no release while any remain ================"
    }
    gate {
        if {$N} {
            puts "release REFUSED: [file tail $file] holds $N unmet figure(s):"
            foreach r $rows { puts [format "  %-20s %-28s %-11s %s" {*}$r] }
            exit 1
        }
        puts "release gate: [file tail $file] is empty (0 rows)"
    }
}
exit 0
