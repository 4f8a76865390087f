# Two runs of the same seeds must agree exactly, and the seeds must not all give the same figure.
proc rd {f} { set fh [open $f]; set t [read $fh]; close $fh; return [lsearch -all -inline -not -regexp [split $t \n] {^#|^$}] }
set a [rd [lindex $argv 0]]; set b [rd [lindex $argv 1]]
if {$a ne $b} { puts "runs differ:\n$a\n--\n$b"; exit 1 }
set vals [lsort -unique [lmap l $a {lindex $l 2}]]
if {[llength $vals] < 2} { puts "all seeds gave [lindex $vals 0]: nothing is sampled"; exit 1 }
puts "same figures in both runs; [llength $vals] distinct values over [llength $a] runs"
