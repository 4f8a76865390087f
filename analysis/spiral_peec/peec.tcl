#!/usr/bin/env tclsh
# peec.tcl -- quasi-static filament (PEEC) solution of a TopMetal2 octagonal spiral winding: series R(f) and
# L(f) with skin and proximity (current crowding) effects, the FastHenry method (Kamon, Tsuk and White,
# "FASTHENRY: a multipole-accelerated 3-D inductance extraction program", IEEE Trans. MTT 42(9), 1994),
# here without multipole acceleration. A check of blocks/spiral/pi_model.tcl's R(f) (Yue skin x Kuhn-Ibrahim
# crowding, docs/spirals.md), which has no field-solved reference of its own.
#
# usage: tclsh analysis/spiral_peec/peec.tcl (-name sp_x | -nr N -w W -s S -d DOUT) ?-nw 6? ?-nt 2? ?-f {f1 f2 ..}?
#        tclsh analysis/spiral_peec/peec.tcl -selftest ?-plant?
#   -name takes turns, width, spacing and outer diameter from blocks/lna/bench/gen_spirals.tcl
# Model: each turn a closed octagon on its centre line (as blocks/spiral/coupling.tcl: turns in series, the
# turn-to-turn steps, underpass and leads left out); each of the 8 sides of each turn is a segment cut into
# nw x nt parallel filaments across width and thickness (each filament on its own octagon, so inner
# filaments are shorter); the filaments of a segment share its two end nodes (equal potential across the
# trace at a corner, the usual PEEC approximation); the segments carry the same total current.
# Z_fil = R_dc,fil + j w L_partial (self: rectangular bar, Grover; mutual: Neumann double integral in 3-D,
# Gauss-Legendre; same-segment pairs: parallel filaments, Grover's closed form). Unknowns: filament
# currents and segment voltages; Z_winding = sum of the segment voltages for 1 A. No substrate, no
# capacitance: the series branch of the winding only (valid well below the self-resonance).
# -selftest: (1) an isolated straight bar at low frequency: R within 0.1 % of rho l/(w t), L within 1 % of
# Grover's bar; (2) its R at 5.9 GHz rises (skin), and a planted check that demands no rise must fail.
set pi 3.141592653589793
set mu0 [expr {4e-7*$pi}]
array set o {-name "" -nr 2 -w 8 -s 2.1 -d 139.28 -nw 6 -nt 2 -f {1e7 2.4e9 4.15e9 5.9e9} -t 3.0 -rsh 0.011 -selftest 0 -plant 0}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set k [lindex $argv $i]
    if {$k in {-selftest -plant}} { set o($k) 1; continue }
    if {![info exists o($k)]} { puts stderr "peec: unknown option $k"; exit 2 }
    set o($k) [lindex $argv [incr i]]
}
if {$o(-name) ne ""} {
    set fh [open [file dirname [file normalize [info script]]]/../../blocks/lna/bench/gen_spirals.tcl]; set g [read $fh]; close $fh
    if {![regexp -line "^\\s*\\{$o(-name)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\}" $g -> o(-nr) o(-w) o(-s) o(-d)]} {
        puts stderr "peec: $o(-name) is not in blocks/lna/bench/gen_spirals.tcl"; exit 2 }
}
foreach k {-nr -w -s -d -nw -nt -t -rsh} { if {![string is double -strict $o($k)] || $o($k) <= 0} { puts stderr "peec: $k must be a positive number"; exit 2 } }
set rho [expr {$o(-rsh)*$o(-t)*1e-6}]   ;# ohm m (TopMetal2: 0.011 ohm/sq x 3.0 um, kit sg13g2_typ.itf as pi_model.tcl)

# Gauss-Legendre, 6 points on [0,1]
set GL {}
foreach {x w} {-0.9324695142 0.1713244924 -0.6612093865 0.3607615730 -0.2386191861 0.4679139346
                0.2386191861 0.4679139346  0.6612093865 0.3607615730  0.9324695142 0.1713244924} {
    lappend GL [expr {($x+1.0)/2.0}] [expr {$w/2.0}]
}
# Neumann integral of two straight 3-D filaments (um) -> H; pieces no longer than half their midpoint distance
proc mfil3 {a b} {
    global GL mu0 pi
    lassign $a ax ay az bx by bz; lassign $b cx cy cz dx dy dz
    set la [expr {sqrt(($bx-$ax)**2+($by-$ay)**2+($bz-$az)**2)}]; set lb [expr {sqrt(($dx-$cx)**2+($dy-$cy)**2+($dz-$cz)**2)}]
    set dot [expr {(($bx-$ax)*($dx-$cx)+($by-$ay)*($dy-$cy)+($bz-$az)*($dz-$cz))/($la*$lb)}]
    if {abs($dot) < 1e-12} { return 0.0 }
    set dm [expr {sqrt((($ax+$bx-$cx-$dx)/2.0)**2+(($ay+$by-$cy-$dy)/2.0)**2+(($az+$bz-$cz-$dz)/2.0)**2)}]
    set piece [expr {max(1.0, 0.5*$dm)}]
    set na [expr {max(1,int(ceil($la/$piece)))}]; set nb [expr {max(1,int(ceil($lb/$piece)))}]
    set pa {}
    for {set i 0} {$i < $na} {incr i} { foreach {t w} $GL { set u [expr {($i+$t)/$na}]
        lappend pa [expr {$ax+$u*($bx-$ax)}] [expr {$ay+$u*($by-$ay)}] [expr {$az+$u*($bz-$az)}] [expr {$w*$la/$na}] } }
    set pb {}
    for {set i 0} {$i < $nb} {incr i} { foreach {t w} $GL { set u [expr {($i+$t)/$nb}]
        lappend pb [expr {$cx+$u*($dx-$cx)}] [expr {$cy+$u*($dy-$cy)}] [expr {$cz+$u*($dz-$cz)}] [expr {$w*$lb/$nb}] } }
    set s 0.0
    foreach {x1 y1 z1 w1} $pa { foreach {x2 y2 z2 w2} $pb {
        set s [expr {$s + $w1*$w2/sqrt(($x1-$x2)**2+($y1-$y2)**2+($z1-$z2)**2)}]
    } }
    return [expr {$mu0/(4*$pi)*$dot*$s*1e-6}]
}
# rectangular bar self-inductance (Grover), um -> H
proc lbar {l w t} { return [expr {2e-9*($l*1e-4)*(log(2.0*$l/($w+$t)) + 0.50049 + ($w+$t)/(3.0*$l))}] }
# parallel filaments, length l, distance d (Grover), um -> H
proc mpar {l d} { global mu0 pi; set x [expr {double($l)/$d}]; return [expr {$mu0*$l*1e-6/(2*$pi)*(log($x + sqrt(1+$x*$x)) - sqrt(1+1.0/($x*$x)) + 1.0/$x)}] }

# filaments: list of {seg x1 y1 z1 x2 y2 z2 wf tf}
proc spiral_fils {nr w s dout nw nt t} {
    global pi
    set out {}; set seg 0
    set wf [expr {double($w)/$nw}]; set tf [expr {double($t)/$nt}]
    for {set k 0} {$k < $nr} {incr k} {
        set D [expr {$dout - $w - 2.0*$k*($w+$s)}]
        for {set m 0} {$m < 8} {incr m} {
            for {set iw 0} {$iw < $nw} {incr iw} {
                set off [expr {-$w/2.0 + ($iw+0.5)*$wf}]
                set R [expr {($D/2.0+$off)/cos($pi/8)}]
                set a1 [expr {$pi/8 - $m*$pi/4}]; set a2 [expr {$pi/8 - ($m+1)*$pi/4}]
                for {set it 0} {$it < $nt} {incr it} {
                    set z [expr {-$t/2.0 + ($it+0.5)*$tf}]
                    lappend out [list $seg [expr {$R*cos($a1)}] [expr {$R*sin($a1)}] $z [expr {$R*cos($a2)}] [expr {$R*sin($a2)}] $z $wf $tf]
                }
            }
            incr seg
        }
    }
    return [list $seg $out]
}
proc bar_fils {l w t nw nt} {
    set out {}; set wf [expr {double($w)/$nw}]; set tf [expr {double($t)/$nt}]
    for {set iw 0} {$iw < $nw} {incr iw} { for {set it 0} {$it < $nt} {incr it} {
        set y [expr {-$w/2.0 + ($iw+0.5)*$wf}]; set z [expr {-$t/2.0 + ($it+0.5)*$tf}]
        lappend out [list 0 0.0 $y $z $l $y $z $wf $tf] } }
    return [list 1 $out]
}
# partial inductance matrix (H) and filament resistances (ohm)
proc build {fils} {
    global rho
    set n [llength $fils]
    for {set p 0} {$p < $n} {incr p} {
        lassign [lindex $fils $p] sp x1 y1 z1 x2 y2 z2 wf tf
        set lp [expr {sqrt(($x2-$x1)**2+($y2-$y1)**2)}]
        set ::R($p) [expr {$rho*$lp*1e-6/($wf*$tf*1e-12)}]
        set ::L($p,$p) [lbar $lp $wf $tf]
        for {set q [expr {$p+1}]} {$q < $n} {incr q} {
            lassign [lindex $fils $q] sq u1 v1 w1 u2 v2 w2
            if {$sp == $sq} {
                set lq [expr {sqrt(($u2-$u1)**2+($v2-$v1)**2)}]
                set d [expr {sqrt((($x1+$x2-$u1-$u2)/2.0)**2+(($y1+$y2-$v1-$v2)/2.0)**2+($z1-$w1)**2)}]
                set m [mpar [expr {($lp+$lq)/2.0}] $d]
            } else {
                set m [mfil3 [list $x1 $y1 $z1 $x2 $y2 $z2] [list $u1 $v1 $w1 $u2 $v2 $w2]]
            }
            set ::L($p,$q) $m; set ::L($q,$p) $m
        }
    }
}
# complex Gaussian elimination with partial pivoting on arrays Ar(i,j) Ai(i,j), rhs br bi; returns x
proc csolve {n} {
    upvar #0 Ar Ar Ai Ai br br bi bi
    for {set c 0} {$c < $n} {incr c} {
        set pv $c; set best -1.0
        for {set r $c} {$r < $n} {incr r} { set mg [expr {abs($Ar($r,$c))+abs($Ai($r,$c))}]; if {$mg > $best} { set best $mg; set pv $r } }
        if {$pv != $c} {
            for {set j $c} {$j < $n} {incr j} {
                set t $Ar($c,$j); set Ar($c,$j) $Ar($pv,$j); set Ar($pv,$j) $t
                set t $Ai($c,$j); set Ai($c,$j) $Ai($pv,$j); set Ai($pv,$j) $t }
            set t $br($c); set br($c) $br($pv); set br($pv) $t
            set t $bi($c); set bi($c) $bi($pv); set bi($pv) $t
        }
        set pr $Ar($c,$c); set pim $Ai($c,$c); set den [expr {$pr*$pr+$pim*$pim}]
        for {set r [expr {$c+1}]} {$r < $n} {incr r} {
            set xr $Ar($r,$c); set xi $Ai($r,$c)
            if {$xr == 0.0 && $xi == 0.0} continue
            set fr [expr {($xr*$pr+$xi*$pim)/$den}]; set fi [expr {($xi*$pr-$xr*$pim)/$den}]
            for {set j [expr {$c+1}]} {$j < $n} {incr j} {
                set yr $Ar($c,$j); set yi $Ai($c,$j)
                if {$yr == 0.0 && $yi == 0.0} continue
                set Ar($r,$j) [expr {$Ar($r,$j) - ($fr*$yr - $fi*$yi)}]
                set Ai($r,$j) [expr {$Ai($r,$j) - ($fr*$yi + $fi*$yr)}]
            }
            set br($r) [expr {$br($r) - ($fr*$br($c) - $fi*$bi($c))}]
            set bi($r) [expr {$bi($r) - ($fr*$bi($c) + $fi*$br($c))}]
            set Ar($r,$c) 0.0; set Ai($r,$c) 0.0
        }
    }
    for {set c [expr {$n-1}]} {$c >= 0} {incr c -1} {
        set sr $br($c); set si $bi($c)
        for {set j [expr {$c+1}]} {$j < $n} {incr j} {
            set sr [expr {$sr - ($Ar($c,$j)*$::xr($j) - $Ai($c,$j)*$::xi($j))}]
            set si [expr {$si - ($Ar($c,$j)*$::xi($j) + $Ai($c,$j)*$::xr($j))}]
        }
        set pr $Ar($c,$c); set pim $Ai($c,$c); set den [expr {$pr*$pr+$pim*$pim}]
        set ::xr($c) [expr {($sr*$pr+$si*$pim)/$den}]; set ::xi($c) [expr {($si*$pr-$sr*$pim)/$den}]
    }
}
# Z of the winding at f: unknowns i_0..i_{n-1}, V_0..V_{K-1}
proc zwind {fils K f} {
    global pi
    set n [llength $fils]; set N [expr {$n+$K}]
    set w [expr {2*$pi*$f}]
    unset -nocomplain ::Ar ::Ai ::br ::bi ::xr ::xi
    for {set r 0} {$r < $N} {incr r} { for {set c 0} {$c < $N} {incr c} { set ::Ar($r,$c) 0.0; set ::Ai($r,$c) 0.0 }; set ::br($r) 0.0; set ::bi($r) 0.0 }
    for {set p 0} {$p < $n} {incr p} {
        set sp [lindex $fils $p 0]
        for {set q 0} {$q < $n} {incr q} { set ::Ai($p,$q) [expr {$w*$::L($p,$q)}] }
        set ::Ar($p,$p) $::R($p)
        set ::Ar($p,[expr {$n+$sp}]) -1.0
        set ::Ar([expr {$n+$sp}],$p) 1.0
    }
    for {set k 0} {$k < $K} {incr k} { set ::br([expr {$n+$k}]) 1.0 }
    csolve $N
    set zr 0.0; set zi 0.0
    for {set k 0} {$k < $K} {incr k} { set zr [expr {$zr+$::xr([expr {$n+$k}])}]; set zi [expr {$zi+$::xi([expr {$n+$k}])}] }
    return [list $zr [expr {$zi/$w}]]
}

if {$o(-selftest)} {
    set l 100.0; set w 8.0; set t 3.0
    lassign [bar_fils $l $w $t 8 3] K fils
    build $fils
    lassign [zwind $fils $K 1e7] r0 l0
    lassign [zwind $fils $K 5.9e9] r1 l1
    set rdc [expr {$rho*$l*1e-6/($w*$t*1e-12)}]; set lg [lbar $l $w $t]
    set er [expr {100*($r0/$rdc-1)}]; set el [expr {100*($l0/$lg-1)}]
    set rise [expr {$r1/$r0}]
    # a 2-turn octagon (L2's geometry), one filament a segment: L at 10 MHz against blocks/spiral/coupling.tcl's
    # segment summation of the same centre-line octagons (Greenhouse; an independent code path, 3 %)
    lassign [spiral_fils 2 8 2.1 139.28 1 1 $t] K2 f2
    unset ::L ::R
    build $f2
    lassign [zwind $f2 $K2 1e7] rs ls
    interp create cpl
    cpl eval [list set argv {-lib}]
    cpl eval [list source [file dirname [file normalize [info script]]]/../../blocks/spiral/coupling.tcl]
    set lc [cpl eval {self [segs 2 8 2.1 139.28 0 0] 8 3.0}]
    set es [expr {100*($ls/$lc-1)}]
    puts [format "peec selftest: 2-turn octagon L %.4f nH vs coupling.tcl %.4f nH (%.2f %%)" [expr {$ls*1e9}] [expr {$lc*1e9}] $es]
    puts [format "peec selftest: bar 100 x 8 x 3 um: R(10 MHz) %.5f ohm vs rho l/A %.5f (%.3f %%), L %.4f nH vs Grover %.4f nH (%.2f %%), R(5.9 GHz)/R(10 MHz) %.3f" $r0 $rdc $er [expr {$l0*1e9}] [expr {$lg*1e9}] $el $rise]
    set lim [expr {$o(-plant) ? 1.0001 : 1.02}]   ;# planted: demand that skin effect raises R by less than 0.01 %
    set ok [expr {abs($er) < 0.1 && abs($el) < 1.0 && abs($es) < 3.0 && ($o(-plant) ? $rise < $lim : $rise > $lim)}]
    puts "peec selftest: [expr {$ok ? {PASS} : {FAIL}}]"
    exit [expr {!$ok}]
}
lassign [spiral_fils $o(-nr) $o(-w) $o(-s) $o(-d) $o(-nw) $o(-nt) $o(-t)] K fils
set t0 [clock milliseconds]
build $fils
puts [format "# peec: nr %s w %s s %s dout %s: %d segments x %d filaments = %d, matrix built in %.1f s" $o(-nr) $o(-w) $o(-s) $o(-d) $K [expr {$o(-nw)*$o(-nt)}] [llength $fils] [expr {([clock milliseconds]-$t0)/1000.0}]]
set r0 ""
foreach f $o(-f) {
    lassign [zwind $fils $K $f] r l
    if {$r0 eq ""} { set r0 $r }
    puts [format "f %.4g GHz R %.4f ohm R/R(first) %.3f L %.4f nH Q_winding %.2f" [expr {$f/1e9}] $r [expr {$r/$r0}] [expr {$l*1e9}] [expr {2*$pi*$f*$l/$r}]]
}
