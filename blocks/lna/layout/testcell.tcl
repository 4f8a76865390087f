# testcell.tcl -- small sign-off test cell: one RF NMOS array (m cells of w/ng), one rppd,
# one cap_cmim, one project spiral, a p+ guard ring; routed; pins d g vss a b la lb.
# run by build.tcl inside Magic; parameters through env(LAYOUT_ARGS) (key value list):
#   -outdir DIR -spdir DIR -spiral NAME -w 10 -ng 5 -m 2 -rw 1 -rl 3 -cw 12 -cl 12
# writes DIR/testcell.mag, DIR/testcell_magic.gds, DIR/testcell.cdl (the schematic view).
set here [file dirname [file normalize [info script]]]
source $here/lib.tcl
array set P {-outdir . -spdir . -spiral sp_l1 -w 10 -ng 5 -m 2 -l 0.13 -rw 1 -rl 3 -cw 12 -cl 12 -sp_cdl "" -fault none}
array set P $env(LAYOUT_ARGS)
cd $P(-outdir)
units microns
snap internal
set top testcell
set A [lay::nmos_array ${top}_mn $P(-w) $P(-ng) $P(-m) $P(-l)]
load $top
edit
lay::place ${top}_mn 0 0 MN
lassign [dict get $A ring] ax0 ay0 ax1 ay1
set xl [dict get $A xl]; set xr [dict get $A xr]
set yd [dict get $A yd]; set ys [dict get $A ys]; set yg [dict get $A yg]
# guard ring around the array (closed p+ ring, metal1 on it = vss)
set gw 0.6
set rx0 [expr {$ax0-1.2}]; set ry0 [expr {$ay0-1.2}]; set rx1 [expr {$ax1+1.2}]; set ry1 [expr {$ay1+1.2}]
if {$P(-fault) ne "noguard"} {
    lay::ring $rx0 $ry0 $rx1 $ry1 $gw
}
lay::rect metal1 $rx0 $ry0 [expr {$rx0+$gw}] $ry1
lay::pin vss metal1 [expr {($rx0+$rx1)/2.0-0.3}] $ry0 [expr {($rx0+$rx1)/2.0+0.3}] [expr {$ry0+$gw}] 3
# source -> ring (vss)
lay::rect metal3 $rx0 [expr {$ys-0.3}] $xl [expr {$ys+0.3}]
lay::via 1 3 $rx0 [expr {$ys-0.3}] [expr {$rx0+$gw}] [expr {$ys+0.3}]
# gate out to the left
set xg [expr {$rx0-3.0}]
lay::rect metal2 $xg [expr {$yg-0.1}] $xl [expr {$yg+0.1}]
lay::via 2 3 $xg [expr {$yg-0.3}] [expr {$xg+0.6}] [expr {$yg+0.3}]
lay::pin g metal3 $xg [expr {$yg-0.3}] [expr {$xg+0.6}] [expr {$yg+0.3}] 2
# resistor above-right of the array
set Rx [expr {$rx1+4.0}]
# its own ring clears the guard ring by 1 um
set R [lay::rppd $P(-rw) $P(-rl) $Rx [expr {$ry1 + 1.0}] RR bottom]
lassign [dict get $R R2] h0 h1 h2 h3
lassign [dict get $R R1] t0 t1 t2 t3
if {$h1 > $t1} { lassign [dict get $R R1] h0 h1 h2 h3; lassign [dict get $R R2] t0 t1 t2 t3 }
# drain: metal3 strap right, up to the lower head
set xD [expr {$rx1+1.5}]
lay::rect metal3 $xr [expr {$yd-0.3}] [expr {$xD+0.3}] [expr {$yd+0.3}]
lay::rect metal3 [expr {$xD-0.3}] [expr {$yd-0.3}] [expr {$xD+0.3}] $h3
lay::rect metal3 [expr {$xD-0.3}] $h1 $h2 $h3
lay::via 2 3 $h0 $h1 $h2 $h3
lay::pin d metal3 [expr {$xD-0.3}] [expr {$yd+0.5}] [expr {$xD+0.3}] [expr {$yd+1.1}] 1
# upper head -> via stack to TopMetal1 -> cap top plate
lay::via 2 3 $t0 $t1 $t2 $t3
set ya [expr {$t3 + 3.0}]
lay::rect metal3 [expr {$Rx-0.3}] $t1 [expr {$Rx+0.3}] [expr {$ya+1.0}]
lay::via 3 6 [expr {$Rx-0.9}] $ya [expr {$Rx+0.9}] [expr {$ya+1.8}]
set Cy [expr {$ya + 1.8 + 2.0 + 0.6 + $P(-cl)/2.0}]
set C [lay::cap $P(-cw) $P(-cl) $Rx $Cy CC]
lassign [dict get $C top] c0 c1 c2 c3
lay::rect metal6 [expr {$Rx-0.9}] $ya [expr {$Rx+0.9}] [expr {$c1+1.0}]
lay::pin a metal6 [expr {$Rx-0.9}] $ya [expr {$Rx+0.9}] [expr {$ya+1.8}] 4
lassign [dict get $C bot] b0 b1 b2 b3
lay::rect metal5 $b2 [expr {$Cy-1.0}] [expr {$b2+3.0}] [expr {$Cy+1.0}]
lay::pin b metal5 [expr {$b2+1.0}] [expr {$Cy-1.0}] [expr {$b2+3.0}] [expr {$Cy+1.0}] 5
# spiral to the right, leads facing the devices
set fh [open [file join $P(-spdir) $P(-spiral).geom]]; set gt [read $fh]; close $fh
regexp -line {^ind=(\S+)} $gt -> i0
regexp {wu=(\S+)} $gt -> wu
set xLrel [expr {$i0 - 2.0 - $wu - 3.0}]
set Sx [expr {$b2 + 15.0 - $xLrel}]
set S [lay::spiral $P(-spdir) $P(-spiral) $Sx 0 LS]
set xL [dict get $S xL]
foreach {n k} {la LA lb LB} i {6 7} {
    set yy [dict get $S y$k]; set hw [expr {[dict get $S w$k]/2.0}]
    lay::pin $n metal7 $xL [expr {$yy-$hw}] [expr {$xL+1.0}] [expr {$yy+$hw}] $i
}
# planted faults
if {$P(-fault) eq "short"} {
    # drain strap to the gate bar: a metal3 bar + via2 onto the gate bar at the left end
    lay::rect metal3 [expr {$xl+0.2}] [expr {$yd-0.3}] [expr {$xl+0.8}] [expr {$yg+0.3}]
    lay::rect via2 [expr {$xl+0.4}] [expr {$yg-0.1}] [expr {$xl+0.6}] [expr {$yg+0.1}]
}
if {$P(-fault) eq "spacing"} {
    # a metal3 bar moved to 0.15 um from the drain strap (M3.b: 0.21)
    lay::rect metal3 [expr {$xD+0.45}] [expr {$yd-0.3}] [expr {$xD+1.45}] [expr {$yd+0.3}]
}
select top cell
drc check; drc catchup
puts "testcell: magic drc count [drc list count total] (informative)"
writeall force
gds write ${top}_magic
# schematic view (CDL) for LVS: m cells as m parallel devices
set ncell $P(-m)
set fh [open $top.cdl w]
puts $fh "* testcell: schematic view written by blocks/lna/layout/testcell.tcl"
puts $fh ".SUBCKT $top d g vss a b la lb"
for {set i 0} {$i < $ncell} {incr i} { puts $fh "MMN$i d g vss vss sg13_lv_nmos w=$P(-w)u l=$P(-l)u ng=$P(-ng) m=1" }
puts $fh "RR1 d a [expr {260.0*$P(-rl)/$P(-rw)}] \$SUB=vss \$\[rppd\] w=$P(-rw)e-6 l=$P(-rl)e-6 b=0 m=1"
puts $fh "CC1 a b cap_cmim w=$P(-cw)e-6 l=$P(-cl)e-6 m=1"
puts $fh "$P(-sp_cdl)"
puts $fh ".ENDS"
close $fh
quit -noprompt
