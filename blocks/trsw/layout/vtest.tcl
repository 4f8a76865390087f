# vtest.tcl -- via-resistance test structure for the extraction flow (issue 16, T/R switch post-layout
# diagnosis). Run inside Magic (kit magicrc) with env(LAYOUT_ARGS) = -outdir DIR ?-k K? ?-cut 1|0?.
# Kit NMOS cells (lay::mos_cell, sg13_lv_nmos w=4 ng=2, metal3 pads) as in blocks/lna/layout/rtest.tcl:
#   chain : MA's source pad -> 2 um metal3 -> K single via3 cuts in series (metal3 / metal4 islands
#           1 um wide, 1 um via pitch) -> 2 um metal3 -> MB's drain pad      (net vc)
#   twin  : MA_s source pad -> 5 um metal3 -> MB_s drain pad                 (net vc_s)
# R(chain) - R(twin) = K * Rvia3 + metal; the kit's Magic extract tech gives 9 ohm per via3 cut
# (typical, ihp-sg13g2-extract.tech `contact via3 9000`) and metal3/metal4 88 mohm/sq.
# -cut 0: the planted wrong case, every via box drawn 1 x 1 um (4 cuts each, 2.25 ohm): the check
# with the single-cut figure must fail.
# Writes DIR/vtest.mag and DIR/vtest.geom for flow/check_rwire.tcl (run with -rs 0.088: the pair's
# squares are the expected resistance / 0.088).
set root [file normalize [file dirname [info script]]/../../..]
source $root/blocks/lna/layout/lib.tcl
array set P {-outdir . -k 20 -cut 1}
array set P $env(LAYOUT_ARGS)
cd $P(-outdir)
units microns
snap internal
set top vtest
set C [lay::mos_cell vtest_n sg13_lv_nmos 4 2 1 0.13]
set pads [dict get $C pads]
load $top
edit
lassign [dict get $pads D] dx0 dy0
lassign [dict get $pads S] sx0 sy0
set geom {}
proc dev {name x y} {
    global C geom
    lay::place vtest_n $x $y $name
    lassign [dict get $C bbox] a b c d
    lappend geom [list dev $name [expr {$x+$a}] [expr {$y+$b}] [expr {$x+$c}] [expr {$y+$d}]]
}
set K $P(-k)
# chain set at y0 = 0
dev MA 0 0
set sx $sx0; set sy $sy0
set x0 [expr {$sx + 0.3 + 2.0}]
lay::rect metal3 [expr {$sx+0.3}] [expr {$sy-0.5}] [expr {$x0+0.5}] [expr {$sy+0.5}]
for {set i 0} {$i < $K} {incr i} {
    set xv [expr {$x0 + $i*1.0}]
    if {$P(-cut)} {
        lay::rect via3 [expr {$xv-0.1}] [expr {$sy-0.1}] [expr {$xv+0.1}] [expr {$sy+0.1}]
    } else {
        lay::via 3 4 [expr {$xv-0.5}] [expr {$sy-0.5}] [expr {$xv+0.5}] [expr {$sy+0.5}]
    }
    if {$i < $K-1} {
        set ly [expr {$i % 2 == 0 ? "metal4" : "metal3"}]
        lay::rect $ly [expr {$xv-0.3}] [expr {$sy-0.5}] [expr {$xv+1.3}] [expr {$sy+0.5}]
    }
}
set xe [expr {$x0 + ($K-1)*1.0}]
if {$K % 2} { error "vtest: K must be even (the chain ends on metal3)" }
set len [expr {$xe - $sx - 0.3 + 2.0}]
lay::rect metal3 [expr {$xe-0.5}] [expr {$sy-0.5}] [expr {$xe+2.0}] [expr {$sy+0.5}]
dev MB [expr {$xe + 2.0 - ($dx0 - 0.3)}] [expr {$sy - $dy0}]
lay::bx [expr {$sx-0.3}] [expr {$sy-0.3}] [expr {$sx+0.3}] [expr {$sy+0.3}]
label vc c metal3
# expected: K cuts at 9 ohm + the metal: the 2 um leads plus one square per via pitch (1 um wide)
set rexp [expr {$K*9.0 + 0.088*(4.0 + ($K-1)*1.0)}]
lappend geom [list pair chain MA MB [expr {$rexp/0.088}]]
# twin
dev MA_s 0 -30
set sy2 [expr {-30 + $sy0}]
lay::rect metal3 [expr {$sx+0.3}] [expr {$sy2-0.5}] [expr {$sx+0.3+5.0}] [expr {$sy2+0.5}]
dev MB_s [expr {$sx + 0.3 + 5.0 - ($dx0 - 0.3)}] [expr {$sy2 - $dy0}]
lay::bx [expr {$sx-0.3}] [expr {$sy2-0.3}] [expr {$sx+0.3}] [expr {$sy2+0.3}]
label vc_s c metal3
lappend geom [list pair chain_s MA_s MB_s 5.0]
select top cell
drc check; drc catchup
puts "vtest: K=$K cut=$P(-cut) expected chain R [format %.2f $rexp] ohm; magic drc count [drc list count total]"
writeall force
set fh [open $top.geom w]
foreach g $geom { puts $fh [join $g { }] }
close $fh
quit -noprompt
