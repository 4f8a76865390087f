#!/usr/bin/env tclsh
# T/R switch hand analysis as code (issue 16): kit device Ron/Coff per um (ngspice, device_ac.spice)
# -> lumped switch model (Ron, Coff, shunt C per um) -> RX/TX insertion loss, isolation, return loss
# -> device sizes; voltage per device at +10 dBm -> stacking; gate/body bias resistors.
# usage: tclsh analysis/trsw/trsw_analysis.tcl ?--no-sim? ?--out FILE?   (default docs/trsw-analysis.md)
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
set rundir [file join $root build analysis trsw]
set out [file join $root docs trsw-analysis.md]
set sim 1
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        --no-sim { set sim 0 }
        --out { set out [file normalize [lindex $argv [incr i]]] }
        default { puts stderr "trsw_analysis: unknown argument [lindex $argv $i]"; exit 2 }
    }
}
if {$sim} {
    if {[catch {exec tclsh [file join $root flow run_ngspice.tcl] [file join $here device_ac.spice] $rundir} m]} {
        puts stderr "trsw_analysis: device bench failed: $m"; exit 1
    }
}
set pi [expr {acos(-1)}]
# ---- measured table: name f Rser(ohm, 100 um) Cser(F/um) Cshunt(F/um)
set fh [open [file join $rundir device_ac.txt]]
foreach line [split [read $fh] \n] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
    lassign $line n f r c cs
    set M($n,[format %.2f [expr {$f/1e9}]]) [list $r $c $cs]
}
close $fh
proc meas {n k {f 4.15}} { global M; lindex $M($n,$f) [lsearch {r c cs} $k] }
# the method on known answers (ideal 6.2 ohm, 18.7 fF in the same bench)
foreach {chk want got} [list R 6.2 [meas kr r] C 0.187e-15 [meas kc c]] {
    if {abs($got/$want-1) > 1e-3} { puts stderr "trsw_analysis: known-answer $chk: want $want got $got"; exit 1 }
}
set W 100.0
set lv_ron  [expr {[meas lv_on r]*$W}]        ;# ohm*um
set hv_ron  [expr {[meas hv_on r]*$W}]
set hv_ron33 [expr {[meas hv_on33 r]*$W}]
set lv_coff [meas lv_off0 c]                   ;# F/um, channel at 0 V, body grounded
set lv_coffb [meas lv_off c]                   ;# channel at 1.2 V (reverse-biased junctions)
set lv_cs   [meas lv_off0 cs]
set hv_coff [meas hv_off c]
set fb_coff [meas lvfb_off0 c]                 ;# body floated through 20 kohm
set fb_cs   [meas lvfb_off0 cs]
set lv_cson [meas lv_on cs]
set fom_lv [expr {$lv_ron*$lv_coff*1e15}]      ;# fs
set fom_lvb [expr {$lv_ron*$lv_coffb*1e15}]
set fom_fb [expr {$lv_ron*$fb_coff*1e15}]
set fom_hv [expr {$hv_ron*$hv_coff*1e15}]
set fom_hv33 [expr {$hv_ron33*$hv_coff*1e15}]

# ---- complex arithmetic and a small nodal solver
proc c+ {a b} { list [expr {[lindex $a 0]+[lindex $b 0]}] [expr {[lindex $a 1]+[lindex $b 1]}] }
proc c- {a b} { list [expr {[lindex $a 0]-[lindex $b 0]}] [expr {[lindex $a 1]-[lindex $b 1]}] }
proc c* {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar*$br-$ai*$bi}] [expr {$ar*$bi+$ai*$br}] }
proc c/ {a b} { lassign $a ar ai; lassign $b br bi; set d [expr {$br*$br+$bi*$bi}]
    list [expr {($ar*$br+$ai*$bi)/$d}] [expr {($ai*$br-$ar*$bi)/$d}] }
proc cabs {a} { expr {hypot([lindex $a 0],[lindex $a 1])} }
# admittance of the elements at angular frequency w
proc yR {r} { list [expr {1.0/$r}] 0.0 }
proc yC {w c} { list 0.0 [expr {$w*$c}] }
proc ser {y1 y2} { c/ [c* $y1 $y2] [c+ $y1 $y2] }
# solve Y v = i (Gaussian elimination, complex); Y as dict (i,j)
proc solve {n Y I} {
    for {set k 0} {$k < $n} {incr k} {
        for {set r [expr {$k+1}]} {$r < $n} {incr r} {
            set f [c/ [dict get $Y $r,$k] [dict get $Y $k,$k]]
            for {set c $k} {$c < $n} {incr c} { dict set Y $r,$c [c- [dict get $Y $r,$c] [c* $f [dict get $Y $k,$c]]] }
            lset I $r [c- [lindex $I $r] [c* $f [lindex $I $k]]]
        }
    }
    set v [lrepeat $n {0 0}]
    for {set k [expr {$n-1}]} {$k >= 0} {incr k -1} {
        set s [lindex $I $k]
        for {set c [expr {$k+1}]} {$c < $n} {incr c} { set s [c- $s [c* [dict get $Y $k,$c] [lindex $v $c]]] }
        lset v $k [c/ $s [dict get $Y $k,$k]]
    }
    return $v
}
# network: list of {a b y} (node -1 = ground); ports: node list, each 50 ohm; drive port p
proc sparams {n elems ports p} {
    set Y {}
    for {set i 0} {$i < $n} {incr i} { for {set j 0} {$j < $n} {incr j} { dict set Y $i,$j {0 0} } }
    foreach e [concat $elems [lmap q $ports {list $q -1 [yR 50.0]}]] {
        lassign $e a b y
        if {$a >= 0} { dict set Y $a,$a [c+ [dict get $Y $a,$a] $y] }
        if {$b >= 0} { dict set Y $b,$b [c+ [dict get $Y $b,$b] $y] }
        if {$a >= 0 && $b >= 0} { dict set Y $a,$b [c- [dict get $Y $a,$b] $y]; dict set Y $b,$a [c- [dict get $Y $b,$a] $y] }
    }
    set I [lrepeat $n {0 0}]; lset I [lindex $ports $p] [list [expr {1.0/50}] 0]   ;# 1 V source behind 50 ohm
    set v [solve $n $Y $I]
    set s {}
    foreach q $ports k [lsort -integer [lmap q $ports {lsearch $ports $q}]] {
        set vq [c* {2 0} [lindex $v $q]]
        if {$k == $p} { set vq [c- $vq {1 0}] }
        lappend s [expr {20*log10([cabs $vq])}]
    }
    return $s
}
# ---- the switch: nodes 0 ant, 1 tx, 2 rx, 3 mid of the RX stack. Series arms with bodies floated
# (isolated p-well, fb_*), the RX shunt with its body grounded (lv_*). Widths in um.
proc sw_on  {a b w w_} { global lv_ron lv_cson; list [list $a $b [yR [expr {$lv_ron/$w}]]] }
proc network {mode wtx wrx wsh w} {
    global lv_ron fb_coff lv_coff lv_cs
    set e {}
    # TX series, one device
    if {$mode eq "tx"} { lappend e [list 1 0 [yR [expr {$lv_ron/$wtx}]]] } else { lappend e [list 1 0 [yC $w [expr {$fb_coff*$wtx}]]] }
    # RX series, two stacked devices of wrx each
    foreach {a b} {0 3 3 2} {
        if {$mode eq "rx"} { lappend e [list $a $b [yR [expr {$lv_ron/$wrx}]]] } else { lappend e [list $a $b [yC $w [expr {$fb_coff*$wrx}]]] }
    }
    # RX shunt at the LNA input, body grounded
    if {$mode eq "tx"} { lappend e [list 2 -1 [yR [expr {$lv_ron/$wsh}]]] } else { lappend e [list 2 -1 [yC $w [expr {($lv_coff+$lv_cs)*$wsh}]]] }
    return $e
}
proc figures {wtx wrx wsh} {
    global pi
    set r {}
    foreach f {2.4 4.15 5.9} {
        set w [expr {2*$pi*$f*1e9}]
        lassign [sparams 4 [network rx $wtx $wrx $wsh $w] {0 1 2} 0] s11r - s21r
        lassign [sparams 4 [network tx $wtx $wrx $wsh $w] {0 1 2} 1] s12t s22t s32t
        lassign [sparams 4 [network tx $wtx $wrx $wsh $w] {0 1 2} 0] s11t
        lappend r $f [expr {-$s21r}] [expr {-$s12t}] [expr {-$s32t}] $s11r $s11t
    }
    return $r
}
# ---- choose: the smallest widths (10 um steps of 2 um fingers... 20 um grid) with 1 dB of margin on
# each IL row (<= 0.5 dB from the lumped model: layout, bias networks, the port caps and the isolated
# well add loss the model lacks) and 10 dB on isolation (>= 35 dB)
set best {}
foreach wrx {200 300 400 500 600} { foreach wtx {100 150 200 300 400} { foreach wsh {40 60 80 100 150} {
    set ok 1; set maxil 0
    foreach {f ilr ilt iso s11r s11t} [figures $wtx $wrx $wsh] {
        if {$ilr > 0.5 || $ilt > 0.5 || $iso < 35} { set ok 0 }
    }
    set area [expr {2*$wrx + $wtx + $wsh}]
    if {$ok && ($best eq "" || $area < [lindex $best 0])} { set best [list $area $wtx $wrx $wsh] }
} } }
if {$best eq ""} { puts stderr "trsw_analysis: no size meets the targets"; exit 1 }
lassign $best area WTX WRX WSH
# ---- voltage per device at +10 dBm (1.0 V peak across 50 ohm at the antenna), off RX stack of n
set vpk [expr {sqrt(2*0.010*50)}]
set vrate 1.65   ;# sg13_lv_nmos: VGS <= 1.65 V (SG13G2_os_process_spec.pdf, section 2.1); Vds held to the same
set vt 0.43      ;# minimum short-channel threshold (same table, VTN10x013 min)
set stack {}
foreach n {1 2 3} {
    set vds [expr {$vpk/$n}]
    set vgs [expr {$vds/2}]     ;# gate and body float at the channel's mid point through their resistors
    lappend stack $n $vds $vgs
}
# ---- bias resistors: gate and body float at RF (R >> 1/(w Cgg)), settle in well under 1 us
set cgg_um 1.5e-15   ;# F/um, thin oxide order of magnitude (Cox 0.13 um * ~11 fF/um2)
set cg [expr {$cgg_um*$WRX}]
set RG 20e3
set xg [expr {1/(2*$pi*2.4e9*$cg)}]
set tau [expr {$RG*$cg}]

set fh [open $out w]
puts $fh "# T/R switch hand analysis (issue 16)\n"
puts $fh "Generated by \`analysis/trsw/trsw_analysis.tcl\` from the kit-model bench \`analysis/trsw/device_ac.spice\`"
puts $fh "(devices 100 um wide, 20 fingers, gate on its DC level through 20 kohm, 4.15 GHz; the same method returns an ideal 6.2 ohm and 18.7 fF exactly).\n"
puts $fh "## Device per um (tt, 27 C)\n"
puts $fh "| device, state | Ron*W (ohm um) | Coff series (fF/um) | C shunt, drain side (fF/um) | Ron*Coff (fs) |\n|---|---|---|---|---|"
puts $fh [format "| sg13_lv_nmos L=0.13, gate 1.2 V / 0 V, channel 0 V | %.0f | %.3f | %.3f | %.0f |" $lv_ron [expr {$lv_coff*1e15}] [expr {$lv_cs*1e15}] $fom_lv]
puts $fh [format "| sg13_lv_nmos, off with channel at 1.2 V | | %.3f | %.3f | %.0f |" [expr {$lv_coffb*1e15}] [expr {[meas lv_off cs]*1e15}] $fom_lvb]
puts $fh [format "| sg13_lv_nmos, body through 20 kohm (isolated p-well) | %.0f | %.3f | %.4f | %.0f |" [expr {[meas lvfb_on r]*$W}] [expr {$fb_coff*1e15}] [expr {$fb_cs*1e15}] $fom_fb]
puts $fh [format "| sg13_hv_nmos L=0.45, gate 1.2 V (the only supply) | %.0f | %.3f | %.3f | %.0f |" $hv_ron [expr {$hv_coff*1e15}] [expr {[meas hv_off cs]*1e15}] $fom_hv]
puts $fh [format "| sg13_hv_nmos L=0.45, gate 3.3 V (needs a 3.3 V rail) | %.0f | | | %.0f |" $hv_ron33 $fom_hv33]
puts $fh "\nThe thin-oxide device has [format %.1f [expr {$fom_hv/$fom_lv}]]x lower Ron*Coff than the thick-oxide one at the 1.2 V gate drive the chip has (and [format %.1f [expr {$fom_hv33/$fom_lv}]]x even with a 3.3 V gate): **sg13_lv_nmos**. Its limit is voltage, which stacking solves."
puts $fh "\n## Stacking (off RX arm during TX at +10 dBm: [format %.2f $vpk] V peak at the antenna)\n"
puts $fh "Channel DC at 0 V (no port DC blocks), off gates at 0 V; gate and body float through their resistors, so each device sees Vds = Vpk/n and Vgs, Vgd swing by Vds/2.\n"
puts $fh "| n stacked | Vds peak (V) | Vgs peak (V) | vs rating $vrate V | vs Vt,min $vt V |\n|---|---|---|---|---|"
foreach {n vds vgs} $stack {
    puts $fh [format "| %d | %.2f | %.2f | %s | %s |" $n $vds $vgs [expr {$vds<=$vrate?"within":"over"}] [expr {$vgs<$vt?"stays off":"turns on"}]]
}
puts $fh "\nOne device turns on at the peak (Vgs [format %.2f [expr {$vpk/2}]] V > Vt): the RX series arm is **two stacked** devices (Vgs [format %.2f [expr {$vpk/4}]] V, [format %.0f [expr {($vt-$vpk/4)*1000}]] mV below Vt,min). The TX series arm is off only in RX (small signals) and the RX shunt is on during TX (its node is held near ground): one device each."
puts $fh "The on TX arm and the off RX arm swing with the antenna; with their bodies on the grounded substrate the drain junctions would forward-bias on the negative half wave (1 V): these devices sit in isolated p-wells (kit \`isolbox\`) with the body on a bias resistor, so the body follows the channel. Cost: series Coff [format %.3f [expr {$fb_coff*1e15}]] vs [format %.3f [expr {$lv_coff*1e15}]] fF/um (the junctions now appear in series between drain and source)."
puts $fh "\n## Sizes (lumped model, nodal solve at 2.4, 4.15, 5.9 GHz, 50 ohm ports)\n"
puts $fh "Target in the model: IL <= 0.5 dB (1 dB margin to the 1.5 dB rows for port wiring, bias networks and the well), isolation >= 35 dB (10 dB margin). Smallest total width meeting it on a coarse grid:\n"
puts $fh "- TX series: W = $WTX um (1 device, isolated body)\n- RX series: 2 x W = $WRX um (stacked, isolated bodies)\n- RX shunt: W = $WSH um (body grounded)\n"
puts $fh "| f (GHz) | RX IL (dB) | TX IL (dB) | isolation PA->LNA in TX (dB) | S11 ant RX (dB) | S11 ant TX (dB) |\n|---|---|---|---|---|---|"
foreach {f ilr ilt iso s11r s11t} [figures $WTX $WRX $WSH] {
    puts $fh [format "| %s | %.2f | %.2f | %.1f | %.1f | %.1f |" $f $ilr $ilt $iso $s11r $s11t]
}
puts $fh "\n## Bias resistors\n"
puts $fh [format "Gate and body resistors %.0f kohm (rhigh): at 2.4 GHz the gate of one RX device (Cgg about %.2f pF) has %.0f ohm reactance, %.0fx below R, so the gate floats at RF; R*Cgg = %.1f ns, far below the 1 us switching row." [expr {$RG/1e3}] [expr {$cg*1e12}] $xg [expr {$RG/$xg}] [expr {$tau*1e9}]]
# ---- bypass step (issue 16): the arm after the output switch opens the LNA's output network is
# resistive (series stack + rppd into the 50 ohm receive-chain output). A series R alone between two
# 50 ohm ports: S21 = 100/(100+R), S11 = R/(100+R); S11 <= -10 dB bounds R and so the loss. An L-pad
# (series R1, then a shunt R2 to ground at the output, switched on in bypass only) sets the loss and
# keeps the antenna matched: Rp = R2 || 50, S21 = 2 Rp/(50+R1+Rp), Zin = R1 + Rp.
set g11 [expr {pow(10,-10/20.0)}]
set rser_max [expr {100*$g11/(1-$g11)}]
set s21_ser [expr {20*log10(100/(100+$rser_max))}]
set WBY 100.0; set RBYd 12.6; set WBS 20.0; set RBSd 101.7
set r1 [expr {2*$lv_ron/$WBY + $RBYd}]
set a4 [expr {pow(10,-4/20.0)}]
set rp4 [expr {$a4*(50+$r1)/(2-$a4)}]
set r2_4 [expr {$rp4*50/(50-$rp4)}]
set s11_4 [expr {20*log10(abs(($r1+$rp4-50)/($r1+$rp4+50)))}]
set r2d [expr {$RBSd + $lv_ron/$WBS}]
set rpd [expr {$r2d*50/($r2d+50)}]
set s21d [expr {20*log10(2*$rpd/(50+$r1+$rpd))}]
set s11d [expr {20*log10(abs(($r1+$rpd-50)/($r1+$rpd+50)))}]
puts $fh "\n## Bypass step: series arm and shunt leg (issue 16)\n"
puts $fh "With the output switch open in bypass, the bypass arm sees the 50 ohm receive-chain output, and the arm is resistive (2 x $WBY um stack + rppd). A series R alone between two 50 ohm ports gives S21 = 100/(100+R) and S11 = R/(100+R): S11 <= -10 dB needs R <= [format %.1f $rser_max] ohm, so the loss cannot exceed [format %.2f [expr {-$s21_ser}]] dB with the antenna matched -- a series R cannot centre the step at -4 dB (the -6..-2 dB window) and meet the S11 row."
puts $fh "An L-pad does: series R1, then a shunt R2 to ground at rxout, switched on in bypass only (its own switch, off in RX and TX). Rp = R2 || 50 ohm, S21 = 2 Rp/(50 + R1 + Rp), Zin = R1 + Rp.\n"
puts $fh "| case | R1 (ohm) | R2 (ohm) | S21 (dB) | S11 (dB) |\n|---|---|---|---|---|"
puts $fh [format "| series R only, at the S11 limit | %.1f | open | %.2f | -10.0 |" $rser_max $s21_ser]
puts $fh [format "| L-pad for -4 dB (R1 = stack %.1f + rppd %.1f) | %.1f | %.0f | -4.00 | %.1f |" [expr {2*$lv_ron/$WBY}] $RBYd $r1 $r2_4 $s11_4]
puts $fh [format "| drawn: rppd %.1f ohm + %.0f um switch (%.0f ohm) | %.1f | %.0f | %.2f | %.1f |" $RBSd $WBS [expr {$lv_ron/$WBS}] $r1 $r2d $s21d $s11d]
puts $fh "\nThe drawn shunt leg is a little higher than the -4 dB value: the device capacitances and the wiring after layout add loss (docs/trsw.md measures both)."
close $fh
puts "trsw_analysis: lv Ron*W [format %.0f $lv_ron] ohm um, Coff [format %.3f [expr {$lv_coff*1e15}]] fF/um, RonCoff lv [format %.0f $fom_lv] fs hv [format %.0f $fom_hv] fs; sizes TX $WTX RX 2x$WRX shunt $WSH um -> $out"
