#!/usr/bin/env tclsh
# Run a command and hold its outcome: the test fails unless the exit status and output are as expected.
# usage: tclsh flow/expect.tcl ?-log FILE? pass|fail REGEX -- CMD ARGS...
#   pass: exit 0 and REGEX found;  fail: non-zero exit and REGEX found (so a crash for another reason does not count).
#   -log: the command's output is also written to FILE (figures a README quotes, held by tests/claims.tcl)
set log {}
if {[lindex $argv 0] eq "-log"} { set log [lindex $argv 1]; set argv [lrange $argv 2 end] }
lassign $argv want re sep
if {$want ni {pass fail} || $sep ne "--" || [llength $argv] < 4} {
    puts stderr "usage: expect.tcl pass|fail REGEX -- CMD ARGS..."; exit 2
}
set cmd [lrange $argv 3 end]
set rc [catch {exec {*}$cmd 2>@1} out opts]
if {$rc} {
    set ec [lindex [dict get $opts -errorcode] 0]
    set status [expr {$ec eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : 1}]
    if {$ec eq "NONE"} { set status 0 } ;# only stderr output
} else { set status 0 }
if {$log ne {}} { set h [open $log w]; puts $h $out; close $h }
set found [regexp -line -- $re $out]
set ok [expr {$found && (($want eq "pass") == ($status == 0))}]
set tag [expr {$ok ? "ok  " : "FAIL"}]
puts "$tag expect $want (exit $status, /$re/ [expr {$found ? {found} : {not found}}]): [join $cmd { }]"
if {!$ok} { puts "---- output ----\n$out\n----------------"; exit 1 }
