# Holds the toy corner run: power at ss/125C/1.08V < tt < ff/-40C/1.32V, so each corner was really applied.
set fh [open [lindex $argv 0]]; array set p {}
while {[gets $fh l] >= 0} { if {[regexp {^power_mw (\S+) (\S+)} $l -> c v]} { set p($c) $v } }
close $fh
set ss $p(ss_rwcs_cwcs_125C_1.08V); set ff $p(ff_rbcs_cbcs_m40C_1.32V); set tt $p(tt)
puts "toy power: ss $ss tt $tt ff $ff mW"
if {!($ss < $tt && $tt < $ff)} { puts "not ordered"; exit 1 }
puts ordered
