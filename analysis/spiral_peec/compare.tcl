#!/usr/bin/env tclsh
# compare.tcl -- the winding's series R and L from the filament solution (peec.tcl output files) against the
# R(f) that blocks/spiral/pi_model.tcl puts into the LNA's spiral models, winding part only:
# R_tm2 x F_skin(f) x prox(f), with R_tm2 = Rsh len / w, F_skin = Yue's t/(delta (1 - e^(-t/delta))) and prox
# computed here with pi_model.tcl's own expressions (docs/spirals.md), at the PEEC run's frequencies.
# usage: tclsh analysis/spiral_peec/compare.tcl PEECDIR  (files NAME.txt for each spiral of gen_spirals.tcl)
set here [file dirname [file normalize [info script]]]
set root [file normalize $here/../..]
set dir [lindex $argv 0]
set pi 3.141592653589793
set rho 3.3e-8; set t 3.0; set rsh 0.011
proc skinfac {f} { global rho t pi; set d [expr {sqrt($rho/($pi*$f*4e-7*$pi))}]; set x [expr {$t*1e-6/$d}]; return [expr {$x/(1.0-exp(-$x))}] }
# the spiral table of the LNA (name turns w s dout)
set fh [open $root/blocks/lna/bench/gen_spirals.tcl]; set txt [read $fh]; close $fh
regexp {set SPIRALS \{(.*?)\n\}} $txt -> tab
puts "| spiral | f GHz | PEEC winding R ohm (x DC) | pi model winding R ohm (x DC) | model / PEEC | PEEC L nH |"
puts "|---|---|---|---|---|---|"
foreach line [split $tab \n] {
    set line [string trim $line]; if {$line eq ""} continue
    lassign [string trim $line "{}"] name nr w s dout
    set short [string range $name 3 end]
    set pf $dir/$short.txt
    if {![file exists $pf]} continue
    set rep [exec tclsh $root/blocks/spiral/pi_model.tcl -name $name -nr $nr -w $w -s $s -d $dout -report]
    regexp {len=(\S+)} $rep -> len   ;# winding length (um) as pi_model.tcl computes it
    set rtm2 [expr {$rsh*$len/$w}]
    set fh [open $pf]; set ptxt [read $fh]; close $fh
    set r0 ""
    foreach l [split $ptxt \n] {
        if {![regexp {^f (\S+) GHz R (\S+) ohm \S+ \S+ L (\S+) nH} $l -> fg r lh]} continue
        if {$r0 eq ""} { set r0 $r; continue }
        set f [expr {$fg*1e9}]
        # pi_model.tcl's crowding factor (Kuhn-Ibrahim with its skin-limited sheet R), at this frequency
        set fc [expr {3.1/(4e-7*$pi)*($w+$s)*1e-6/(($w*1e-6)**2)*$rsh/(2*$pi)*[skinfac $f]}]
        set prox [expr {1.0 + 0.1*($f/$fc)**2}]
        set rmod [expr {$rtm2*[skinfac $f]*$prox}]
        puts [format "| %s | %s | %.3f (%.2f) | %.3f (%.2f) | %.2f | %.3f |" $short $fg $r [expr {$r/$r0}] $rmod [expr {$rmod/$rtm2}] [expr {$rmod/$r}] $lh]
    }
}
