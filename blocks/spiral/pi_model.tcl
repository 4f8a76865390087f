#!/usr/bin/env tclsh
# pi_model.tcl -- own lumped pi model of a TopMetal2 spiral with a TopMetal1 underpass (IHP SG13G2).
#
# usage:
#   tclsh blocks/spiral/pi_model.tcl -name NAME -nr TURNS -w W_UM -s S_UM -d DOUT_UM \
#         [-shape oct|square] [-wu UNDERPASS_W_UM] [-o OUT.spice] [-quiet]
#   tclsh blocks/spiral/pi_model.tcl -name NAME -nr TURNS -w W_UM -s S_UM -L_nH TARGET ... 
#         (solves the outer diameter -d for the target low-frequency inductance)
#   tclsh blocks/spiral/pi_model.tcl ... -report  (key=value lines for scripts)
#
# Geometry convention (same as the kit's LVS extraction, see docs/spirals.md):
#   -d   outer diameter, flat-to-flat, of the TopMetal2 winding (um)
#   din  = d - 2*nr*w - 2*(nr-1)*s  (inner diameter, the kit's `d` parameter of `inductor`)
#
# Output: `.subckt NAME la lb sub` with
#   Ls  series inductance (current-sheet expression, Mohan et al. 1999) minus Lx
#   Rdc series DC resistance (TopMetal2 winding + TopMetal1 underpass + TopVia2 arrays)
#   Rx1..3||Lx1..3  R(f) ladder: three R||L rungs (corners 1, 4, 16 GHz) fitted to Yue's skin effect
#           R=Rdc*t/(delta*(1-exp(-t/delta))) times Kuhn-Ibrahim's current crowding on the winding
#           (-rmodel kuhn, default; -rmodel yue: skin effect only; -rmodel yue2: the winding's skin effect with
#           current on both faces, t/2 in Yue's expression, no crowding term: the bound docs/spiral-peec.md
#           finds 0-18 % above the filament solution in band); -rscale K multiplies every series R.
#           Ls is set so that the series branch has the current-sheet L at 4.15 GHz (band centre);
#           the DC inductance Ls+sum(Lx) is higher (printed as L_dc_nH by -report)
#   Cs  underpass-to-winding overlap capacitance la-lb
#   Cox (la/lb -> node) oxide capacitance, half of the winding area each side
#   Rsi||Csi (node -> sub) substrate spreading resistance/capacitance each side
# Every element is a plain R/L/C: this is a model of the kit's `inductor` device (which has
# no simulation model in the kit), not a signed-off block.

set pi 3.141592653589793
set mu0 [expr {4e-7*$pi}]
set eps0 8.8541878128e-12

# ---------------------------------------------------------------- arguments
array set opt {-name spiral -nr 2 -w 8 -s 2.1 -d "" -shape oct -wu "" -o "" -L_nH "" -quiet 0 -report 0 -rmodel kuhn -rscale 1}
set i 0
while {$i < [llength $argv]} {
    set k [lindex $argv $i]
    if {$k in {-quiet -report}} { set opt($k) 1; incr i; continue }
    if {![info exists opt($k)] || $i+1 >= [llength $argv]} {
        puts stderr "pi_model: unknown or incomplete option '$k'"
        puts stderr "usage: pi_model.tcl -name NAME -nr TURNS -w W_UM -s S_UM (-d DOUT_UM | -L_nH L) \[-shape oct|square\] \[-wu W_UM\] \[-o OUT.spice\] \[-report\]"
        exit 2
    }
    set opt($k) [lindex $argv [expr {$i+1}]]
    incr i 2
}
foreach k {-nr -w -s} {
    if {![string is double -strict $opt($k)] || $opt($k) <= 0} { puts stderr "pi_model: $k must be a positive number"; exit 2 }
}
if {$opt(-nr) != int($opt(-nr))} { puts stderr "pi_model: -nr must be an integer (the kit's nr_r is)"; exit 2 }
if {$opt(-shape) ni {oct square}} { puts stderr "pi_model: -shape oct|square"; exit 2 }
if {$opt(-d) eq "" && $opt(-L_nH) eq ""} { puts stderr "pi_model: give -d or -L_nH"; exit 2 }
if {$opt(-wu) eq ""} { set opt(-wu) $opt(-w) }
if {$opt(-rmodel) ni {yue yue2 kuhn}} { puts stderr "pi_model: -rmodel yue|yue2|kuhn"; exit 2 }
if {![string is double -strict $opt(-rscale)] || $opt(-rscale) <= 0} { puts stderr "pi_model: -rscale must be a positive number"; exit 2 }

# ---------------------------------------------------------------- kit data
# Read from the kit's parasitic ITF (StarRC format).  We record value and line number.
set itf [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2 libs.tech parasitics itf sg13g2_typ.itf]
if {![file readable $itf]} { puts stderr "pi_model: kit ITF not found: $itf"; exit 2 }
set fh [open $itf]; set lines [split [read $fh] \n]; close $fh
set ln 0
set diel {}   ;# ordered list top->bottom: {name thickness er line}
foreach l $lines {
    incr ln
    if {[regexp {^\s*DIELECTRIC\s+(\S+)\s*\{\s*THICKNESS=([0-9.]+)\s+ER=([0-9.]+)} $l -> n t er]} {
        if {[llength $diel] && [lindex $diel end 0] eq $n} continue  ;# ITF repeats oxTopMetal2
        lappend diel [list $n $t $er $ln]
    } elseif {[regexp {^\s*CONDUCTOR\s+(\S+)\s*\{\s*THICKNESS=([0-9.]+).*RPSQ=([0-9.]+)} $l -> n t r]} {
        set cond($n) [list $t $r $ln]
    } elseif {[regexp {^\s*VIA\s+(\S+)\s*\{.*AREA=([0-9.]+)\s+RPV=([0-9.]+)} $l -> n a r]} {
        set via($n) [list $a $r $ln]
    }
}
foreach n {TopMetal2 TopMetal1} { if {![info exists cond($n)]} { puts stderr "pi_model: $n missing in $itf"; exit 2 } }
lassign $cond(TopMetal2) t_tm2 rsh_tm2 ln_tm2
lassign $cond(TopMetal1) t_tm1 rsh_tm1 ln_tm1
lassign $via(TopVia2) a_tv2 rpv_tv2 ln_tv2
# Height of TopMetal2's bottom above silicon: the dielectrics from oxTopMetal1 down to fox
# (the ITF's conductors sit at the bottom of the dielectric above them; 'Trench' lies in the
# silicon and is excluded).  TopMetal1 bottom: the same minus oxTopMetal1.
set h_tm2 0.0; set h_tm1 0.0; set er_sum 0.0; set cite_h {}
set on 0
foreach dl $diel {
    lassign $dl n t er l
    if {$n eq "oxTopMetal1"} { set on 1; set t_oxtm1 $t; set er_ox $er; set ln_oxtm1 $l }
    if {$n eq "Trench"} { set on 0 }
    if {$on} { set h_tm2 [expr {$h_tm2 + $t}]; set er_sum [expr {$er_sum + $er*$t}]; lappend cite_h $l }
}
set h_tm1 [expr {$h_tm2 - $t_oxtm1}]
set er_stack [expr {$er_sum/$h_tm2}]                       ;# thickness-weighted permittivity
set t_tv2 [expr {$t_oxtm1 - $t_tm1}]                        ;# TM1 top to TM2 bottom
# Substrate: the installed kit has no substrate resistivity (libs.tech/openems holds only an
# empty folder).  Values from the kit's upstream source, IHP-GmbH/IHP-Open-PDK commit e3362bf,
# ihp-sg13g2/libs.tech/openems/testcase/SG13_Octagon_L2n0/OpenEMS_Matlab/SG13_L2n0_30GHz_mesh1um_50dB.m
# line 40 ('Sub' Epsilon 11.9 Kappa 2 S/m) and line 50 ('EPI' Kappa 5 S/m, 3.75 um, line 51).
set sigma_sub 2.0
set er_si 11.9
set cite_sub "IHP-Open-PDK e3362bf libs.tech/openems/testcase/SG13_Octagon_L2n0/OpenEMS_Matlab/SG13_L2n0_30GHz_mesh1um_50dB.m:40"

# ---------------------------------------------------------------- geometry and formulas
proc geom {nr w s dout shape} {
    set din [expr {$dout - 2.0*$nr*$w - 2.0*($nr-1)*$s}]
    set davg [expr {($dout+$din)/2.0}]
    set rho [expr {($dout-$din)/($dout+$din)}]
    # centre-line length of the winding: per turn the perimeter of a polygon of flat-to-flat davg
    set per [expr {$shape eq "oct" ? 8.0*tan(3.141592653589793/8.0) : 4.0}]
    set len [expr {$nr*$per*$davg}]
    return [list $din $davg $rho $len]
}
# current-sheet expression (Mohan, Hershenson, Boyd, Lee, IEEE JSSC 34(10) 1999, eq. 3)
proc L_cs {nr w s dout shape} {
    lassign [geom $nr $w $s $dout $shape] din davg rho
    if {$shape eq "oct"} { lassign {1.07 2.29 0.00 0.19} c1 c2 c3 c4 } else { lassign {1.27 2.07 0.18 0.13} c1 c2 c3 c4 }
    set mu0 [expr {4e-7*3.141592653589793}]
    return [expr {$mu0*$nr*$nr*$davg*1e-6*$c1/2.0*(log($c2/$rho) + $c3*$rho + $c4*$rho*$rho)}]
}
# modified Wheeler expression (same paper, eq. 1): second, independent check
proc L_wh {nr w s dout shape} {
    lassign [geom $nr $w $s $dout $shape] din davg rho
    if {$shape eq "oct"} { lassign {2.25 3.55} k1 k2 } else { lassign {2.34 2.75} k1 k2 }
    set mu0 [expr {4e-7*3.141592653589793}]
    return [expr {$k1*$mu0*$nr*$nr*$davg*1e-6/(1.0+$k2*$rho)}]
}
# data-fitted monomial (same paper, eq. 4 and Table III): third expression
proc L_mono {nr w s dout shape} {
    lassign [geom $nr $w $s $dout $shape] din davg rho
    if {$shape eq "oct"} { lassign {1.33e-3 -1.21 -0.163 2.43 1.75 -0.049} b a1 a2 a3 a4 a5 } \
    else { lassign {1.62e-3 -1.21 -0.147 2.40 1.78 -0.030} b a1 a2 a3 a4 a5 }
    # units: um in, nH out
    return [expr {$b*pow($dout,$a1)*pow($w,$a2)*pow($davg,$a3)*pow($nr,$a4)*pow($s,$a5)*1e-9}]
}

set nr $opt(-nr); set w $opt(-w); set s $opt(-s); set shape $opt(-shape); set wu $opt(-wu)
proc dmin_of {nr w s} { return [expr {2.0*$nr*$w + 2.0*($nr-1)*$s + 2.0*($w+$s) + 4.0}] }
if {$opt(-L_nH) ne ""} {
    set Lt [expr {$opt(-L_nH)*1e-9}]
    set lo [dmin_of $nr $w $s]; set hi 2000.0
    if {[L_cs $nr $w $s $lo $shape] > $Lt} { puts stderr "pi_model: target below the smallest spiral of these turns (din >= 2(w+s)+4 um); use fewer turns"; exit 1 }
    if {[L_cs $nr $w $s $hi $shape] < $Lt} { puts stderr "pi_model: target needs d > $hi um; use more turns"; exit 1 }
    for {set it 0} {$it < 60} {incr it} {
        set mid [expr {($lo+$hi)/2.0}]
        if {[L_cs $nr $w $s $mid $shape] < $Lt} { set lo $mid } else { set hi $mid }
    }
    # round to the 0.01 um grid, then up to an even number of grid steps (symmetric drawing)
    set dout [expr {ceil($hi*50.0)/50.0}]
} else {
    set dout $opt(-d)
}
if {![string is double -strict $dout]} { puts stderr "pi_model: -d must be a number"; exit 2 }
lassign [geom $nr $w $s $dout $shape] din davg rho len
if {$din < 2.0*($w+$s)} { puts stderr [format "pi_model: inner diameter %.2f um too small (< 2(w+s)); the underpass vias need room" $din]; exit 1 }

set L0 [L_cs $nr $w $s $dout $shape]
set Lwh [L_wh $nr $w $s $dout $shape]
set Lmo [L_mono $nr $w $s $dout $shape]

# ---------------------------------------------------------------- resistance
# winding (TopMetal2): length/width squares; underpass (TopMetal1): from the inner turn to
# 2 um outside the outer edge (the layout generator's lead), plus two TopVia2 arrays.
set len_u [expr {($dout-$din)/2.0 + $w + 2.0}]
set nv_side [expr {max(1, int(floor(($w - 2*0.5 + 1.06)/(0.9+1.06))))}]   ;# 0.9 um vias, 1.06 space, 0.5 enclosure
set nv_side_u [expr {max(1, int(floor(($wu - 2*0.5 + 1.06)/(0.9+1.06))))}]
set nv [expr {min($nv_side,$nv_side_u)*$nv_side}]
set R_tm2 [expr {$rsh_tm2*$len/$w}]
set R_u   [expr {$rsh_tm1*$len_u/$wu}]
# spiral.tcl cuts every turn but the innermost once (TopMetal1 bridge over a gap s+1 with two
# via arrays of w x w), so that the kit's LVS counts nr_r; add those arrays and bridges
set ncut [expr {$nr - 1}]
set nvb [expr {$nv_side*$nv_side}]
set R_v   [expr {2.0*$rpv_tv2/$nv + $ncut*2.0*$rpv_tv2/$nvb + $ncut*$rsh_tm1*($s+1.0+2.0*$w)/$w - $ncut*$rsh_tm2*($s+1.0)/$w}]
set Rdc [expr {$R_tm2 + $R_u + $R_v}]
set rho_tm2 [expr {$rsh_tm2*$t_tm2*1e-6}]  ;# ohm*m
set rho_tm1 [expr {$rsh_tm1*$t_tm1*1e-6}]
proc skinfac {rho t_um f} {
    set d [expr {sqrt($rho/(3.141592653589793*$f*4e-7*3.141592653589793))}]
    set x [expr {$t_um*1e-6/$d}]
    return [expr {$x/(1.0-exp(-$x))}]
}
# Proximity effect (current crowding), TopMetal2 winding only: Kuhn and Ibrahim, "Analysis of Current
# Crowding Effects in Multiturn Spiral Inductors", IEEE Trans. MTT 49(1), 2001:
#   R/R0 = 1 + (1/10) (w/w_crit)^2,  w_crit = (3.1/mu0) (W+S)/W^2 R_sheet
# The paper's R_sheet is the trace's own sheet resistance; at these frequencies the TopMetal2 trace is
# already skin-limited (t/delta = 1.6 at 2.4 GHz), so the project takes R_sheet = Rsh * F_skin(f) (the
# sheet resistance the crowding current sees) and R0 = the skin-effect resistance: an approximation of
# ours on top of the two published expressions (docs/spirals.md).
set fcrit_dc [expr {3.1/$mu0*($opt(-w)+$opt(-s))*1e-6/(($opt(-w)*1e-6)**2)*$rsh_tm2/(2*$pi)}]
proc proxfac {f} {
    global fcrit_dc rho_tm2 t_tm2 opt
    if {$opt(-rmodel) ne "kuhn"} { return 1.0 }
    set fc [expr {$fcrit_dc*[skinfac $rho_tm2 $t_tm2 $f]}]
    return [expr {1.0 + 0.1*($f/$fc)**2}]
}
proc Rtarget {f} {
    global R_tm2 R_u R_v rho_tm2 rho_tm1 t_tm2 t_tm1 opt
    # yue2: an isolated winding trace carries its skin current on both faces (the filament check,
    # docs/spiral-peec.md): Yue's expression with half the thickness
    set tw [expr {$opt(-rmodel) eq "yue2" ? $t_tm2/2.0 : $t_tm2}]
    return [expr {$opt(-rscale)*($R_tm2*[skinfac $rho_tm2 $tw $f]*[proxfac $f] + $R_u*[skinfac $rho_tm1 $t_tm1 $f] + $R_v)}]
}
set Rdc [expr {$opt(-rscale)*$Rdc}]
# frequency dependence realised by three R||L rungs in series with Rdc, corners fixed at 1, 4 and 16 GHz
# (L_i = R_i/(2 pi fc_i)); the R_i are a non-negative least-squares fit of Rtarget - Rdc, relative error,
# on 40 log-spaced points from 0.3 to 12 GHz. Ls is set so that the series branch's L_eff at 4.15 GHz
# (band centre) is the current-sheet L.
set fcs {1e9 4e9 16e9}
set fgrid {}; for {set i 0} {$i < 40} {incr i} { lappend fgrid [expr {0.3e9*pow(40.0,$i/39.0)}] }
proc gfun {f fc} { set a [expr {($f/$fc)**2}]; return [expr {$a/(1.0+$a)}] }
proc nnls_fit {} {
    global fcs fgrid Rdc
    set act {0 1 2}
    while {1} {
        set n [llength $act]
        # normal equations A^T A x = A^T b (weights 1/Rtarget)
        for {set i 0} {$i < $n} {incr i} { set rhs($i) 0.0; for {set j 0} {$j < $n} {incr j} { set m($i,$j) 0.0 } }
        foreach f $fgrid {
            set wt [expr {1.0/[Rtarget $f]}]
            set b [expr {([Rtarget $f]-$Rdc)*$wt}]
            set row {}; foreach k $act { lappend row [expr {[gfun $f [lindex $fcs $k]]*$wt}] }
            for {set i 0} {$i < $n} {incr i} {
                set rhs($i) [expr {$rhs($i) + [lindex $row $i]*$b}]
                for {set j 0} {$j < $n} {incr j} { set m($i,$j) [expr {$m($i,$j) + [lindex $row $i]*[lindex $row $j]}] }
            }
        }
        # Gauss elimination
        for {set c 0} {$c < $n} {incr c} {
            for {set r [expr {$c+1}]} {$r < $n} {incr r} {
                set q [expr {$m($r,$c)/$m($c,$c)}]
                for {set j $c} {$j < $n} {incr j} { set m($r,$j) [expr {$m($r,$j) - $q*$m($c,$j)}] }
                set rhs($r) [expr {$rhs($r) - $q*$rhs($c)}]
            }
        }
        for {set r [expr {$n-1}]} {$r >= 0} {incr r -1} {
            set s $rhs($r); for {set j [expr {$r+1}]} {$j < $n} {incr j} { set s [expr {$s - $m($r,$j)*$x($j)}] }
            set x($r) [expr {$s/$m($r,$r)}]
        }
        set neg -1; set worst 0.0
        for {set i 0} {$i < $n} {incr i} { if {$x($i) < $worst} { set worst $x($i); set neg $i } }
        if {$neg < 0} break
        set act [lreplace $act $neg $neg]
        if {![llength $act]} break
    }
    set R {0.0 0.0 0.0}
    for {set i 0} {$i < [llength $act]} {incr i} { lset R [lindex $act $i] $x($i) }
    return $R
}
set Rr [nnls_fit]
set Lr {}; foreach r $Rr fc $fcs { lappend Lr [expr {$r/(2*$pi*$fc)}] }
proc Zrungs {f} {
    global Rr Lr pi
    set zr 0.0; set zi 0.0
    foreach r $Rr l $Lr {
        if {$r <= 0} continue
        set x [expr {2*$pi*$f*$l}]
        set d [expr {$r*$r + $x*$x}]
        set zr [expr {$zr + $r*$x*$x/$d}]; set zi [expr {$zi + $r*$r*$x/$d}]
    }
    return [list $zr $zi]
}
set f0 4.15e9
set Ls [expr {$L0 - [lindex [Zrungs $f0] 1]/(2*$pi*$f0)}]
set fitnote [format "3 rungs (1/4/16 GHz) fitted to %s R(f)%s, worst error %.1f %% over 0.3-12 GHz" \
    [expr {$opt(-rmodel) eq "kuhn" ? "Yue skin x Kuhn-Ibrahim proximity" : ($opt(-rmodel) eq "yue2" ? "Yue skin, both faces (t/2)" : "Yue skin")}] \
    [expr {$opt(-rscale) != 1 ? " x $opt(-rscale)" : ""}] \
    [expr {100*[tcl::mathfunc::max {*}[lmap f $fgrid {expr {abs($Rdc+[lindex [Zrungs $f] 0]-[Rtarget $f])/[Rtarget $f]}}]]}]]

# ---------------------------------------------------------------- capacitances, substrate
set ncross $nr                           ;# the underpass passes under every turn once
set Cs [expr {$ncross*$w*$wu*1e-12*$er_ox*$eps0/($t_tv2*1e-6)}]
set Awind [expr {$len*$w*1e-12}]          ;# m^2
set Cox [expr {0.5*$Awind*$er_stack*$eps0/($h_tm2*1e-6)}]   ;# each side
# substrate under each half of the winding: a disc of the same area on a half-space of
# resistivity 1/sigma, returned to a distant substrate contact: R = rho/(4a), C = 4a*eps_si
set a_eq [expr {sqrt(0.5*$Awind/$pi)}]
set Rsi [expr {1.0/($sigma_sub*4.0*$a_eq)}]
set Csi [expr {4.0*$a_eq*$er_si*$eps0}]

# ---------------------------------------------------------------- evaluate the model
proc cadd {a b} { list [expr {[lindex $a 0]+[lindex $b 0]}] [expr {[lindex $a 1]+[lindex $b 1]}] }
proc cmul {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar*$br-$ai*$bi}] [expr {$ar*$bi+$ai*$br}] }
proc cinv {a} { lassign $a ar ai; set d [expr {$ar*$ar+$ai*$ai}]; list [expr {$ar/$d}] [expr {-$ai/$d}] }
proc Ymodel {f} {
    global Ls Rdc Cs Cox Rsi Csi pi
    set wv [expr {2*$pi*$f}]
    set Zser [cadd [list $Rdc [expr {$wv*$Ls}]] [Zrungs $f]]
    set Yser [cadd [cinv $Zser] [list 0 [expr {$wv*$Cs}]]]
    set Ysub [list [expr {1.0/$Rsi}] [expr {$wv*$Csi}]]
    set Ysh [cinv [cadd [cinv [list 0 [expr {$wv*$Cox}]]] [cinv $Ysub]]]
    return [list $Yser $Ysh]
}
# single-ended: lb and sub grounded, look into la
proc Zse {f} { lassign [Ymodel $f] Yser Ysh; return [cinv [cadd $Yser $Ysh]] }
proc Qse {f} { lassign [Zse $f] zr zi; return [expr {$zi/$zr}] }
proc Leff {f} { lassign [Zse $f] zr zi; return [expr {$zi/(2*3.141592653589793*$f)}] }
proc Reff {f} { lassign [Zse $f] zr zi; return $zr }
# self-resonance: first sign change of Im(Zse) scanning up
set srf ""
set fprev 1e8; set prev [lindex [Zse $fprev] 1]
for {set f 1.1e8} {$f < 2e11} {set f [expr {$f*1.02}]} {
    set cur [lindex [Zse $f] 1]
    if {$cur < 0 && $prev > 0} {
        set lo $fprev; set hi $f
        for {set it 0} {$it < 50} {incr it} { set mid [expr {sqrt($lo*$hi)}]; if {[lindex [Zse $mid] 1] > 0} { set lo $mid } else { set hi $mid } }
        set srf $lo; break
    }
    set fprev $f; set prev $cur
}
set area_oct [expr {$shape eq "oct" ? 2.0*(sqrt(2.0)-1.0)*$dout*$dout : $dout*$dout}]

# ---------------------------------------------------------------- write the subckt
set name $opt(-name)
set out ""
append out "* $name: own lumped pi model of a TopMetal2 spiral, written by blocks/spiral/pi_model.tcl\n"
append out "* command: pi_model.tcl [join $argv { }]\n"
append out [format "* geometry: shape=%s nr=%d w=%.3fu s=%.3fu dout=%.3fu din=%.3fu (kit d) wu=%.3fu winding length=%.2fu\n" $shape $nr $w $s $dout $din $wu $len]
append out "* LVS view: L<inst> LA LB sub inductor w=${w}e-6 s=${s}e-6 d=[format %.3f $din]e-6 nr_r=$nr\n"
append out "* kit data (file:line):\n"
append out "*   TopMetal2 t=${t_tm2}u Rsh=${rsh_tm2} ohm/sq   [file tail $itf]:$ln_tm2\n"
append out "*   TopMetal1 t=${t_tm1}u Rsh=${rsh_tm1} ohm/sq   [file tail $itf]:$ln_tm1\n"
append out "*   TopVia2 ${rpv_tv2} ohm per ${a_tv2} um2 via   [file tail $itf]:$ln_tv2\n"
append out "*   oxTopMetal1 ${t_oxtm1}u er=${er_ox} -> TV2 gap [format %.2f $t_tv2]u   [file tail $itf]:$ln_oxtm1,$ln_tm1\n"
append out "*   TM2 height above Si [format %.2f $h_tm2]u, mean er [format %.3f $er_stack]   [file tail $itf]:[join $cite_h ,]\n"
append out "*   substrate sigma=$sigma_sub S/m er=$er_si   $cite_sub (not in the installed kit)\n"
append out "* skin-effect rung: $fitnote\n"
append out "* formulas: L current-sheet (Mohan 1999); R skin effect (Yue 1998) x proximity (Kuhn-Ibrahim 2001) unless -rmodel yue;\n"
append out "*   Cs = nr*w*wu*eps/tTV2; Cox = A/2*eps/h; substrate disc on half-space R=rho/4a, C=4a*eps_si\n"
append out [format "* L(formula)=%.4g nH  Rdc=%.4g ohm  SRF(single-ended)=%s GHz\n" [expr {$L0*1e9}] $Rdc [expr {$srf eq "" ? "none<200" : [format %.3g [expr {$srf/1e9}]]}]]
append out ".subckt $name la lb sub\n"
append out [format "Ls la n1 %.6e\n" $Ls]
append out [format "Rdc n1 n2 %.6e\n" $Rdc]
set nd n2
foreach r $Rr l $Lr i {1 2 3} {
    if {$r <= 0} continue
    set nx [expr {$i == 3 || [lsearch -start $i [lmap q $Rr {expr {$q > 0}}] 1] < 0 ? "lb" : "n[expr {$i+2}]"}]
    append out [format "Rx%d %s %s %.6e\n" $i $nd $nx $r]
    append out [format "Lx%d %s %s %.6e\n" $i $nd $nx $l]
    set nd $nx
}
if {$nd ne "lb"} { append out "Rx0 $nd lb 1e-6\n" }
append out [format "Cs la lb %.6e\n" $Cs]
append out [format "Coxa la na %.6e\n" $Cox]
append out [format "Rsia na sub %.6e\n" $Rsi]
append out [format "Csia na sub %.6e\n" $Csi]
append out [format "Coxb lb nb %.6e\n" $Cox]
append out [format "Rsib nb sub %.6e\n" $Rsi]
append out [format "Csib nb sub %.6e\n" $Csi]
append out ".ends $name\n"
if {$opt(-o) ne ""} {
    file mkdir [file dirname $opt(-o)]
    set fh [open $opt(-o) w]; puts -nonewline $fh $out; close $fh
}

if {$opt(-report)} {
    puts "name=$name shape=$shape nr=$nr w=$w s=$s dout=[format %.3f $dout] din=[format %.3f $din] len=[format %.3f $len]"
    puts "L_cs_nH=[format %.5f [expr {$L0*1e9}]] L_wheeler_nH=[format %.5f [expr {$Lwh*1e9}]] L_mono_nH=[format %.5f [expr {$Lmo*1e9}]]"
    puts "L_dc_nH=[format %.5f [expr {($Ls+[tcl::mathop::+ {*}$Lr])*1e9}]] L_series_4g15_nH=[format %.5f [expr {($Ls+[lindex [Zrungs 4.15e9] 1]/(2*$pi*4.15e9))*1e9}]]"
    puts "Rdc=[format %.5f $Rdc] Cs_fF=[format %.3f [expr {$Cs*1e15}]] Cox_fF=[format %.3f [expr {$Cox*1e15}]] Rsi=[format %.2f $Rsi] Csi_fF=[format %.3f [expr {$Csi*1e15}]]"
    foreach f {2.4e9 4e9 5.9e9} { puts "f=$f Q=[format %.3f [Qse $f]] L_nH=[format %.4f [expr {[Leff $f]*1e9}]] R=[format %.4f [Reff $f]] R_series=[format %.4f [expr {$Rdc+[lindex [Zrungs $f] 0]}]] R_target=[format %.4f [Rtarget $f]] prox=[format %.3f [proxfac $f]]" }
    puts "srf_GHz=[expr {$srf eq "" ? "nan" : [format %.3f [expr {$srf/1e9}]]}] area_um2=[format %.1f $area_oct]"
} elseif {!$opt(-quiet)} {
    puts [format "%s: %s nr=%d w=%.2f s=%.2f dout=%.2f um (din=%.2f um, kit d)" $name $shape $nr $w $s $dout $din]
    puts [format "  L = %.4f nH (current sheet)   Wheeler %.4f nH   monomial %.4f nH" [expr {$L0*1e9}] [expr {$Lwh*1e9}] [expr {$Lmo*1e9}]]
    puts [format "  R_dc = %.4f ohm (TM2 %.4f, TM1 underpass %.4f, TV2+bridges %.4f; %d vias/array)" $Rdc $R_tm2 $R_u $R_v $nv]
    foreach f {2.4e9 4e9 5.9e9} {
        puts [format "  %4.1f GHz: Q = %5.2f  L_eff = %.4f nH  R_eff = %.4f ohm, series R %.4f (target %.4f, proximity x%.3f)" [expr {$f/1e9}] [Qse $f] [expr {[Leff $f]*1e9}] [Reff $f] [expr {$Rdc+[lindex [Zrungs $f] 0]}] [Rtarget $f] [proxfac $f]]
    }
    puts [format "  SRF (single-ended, lb grounded) = %s GHz   footprint %.0f um2" [expr {$srf eq "" ? ">200" : [format %.2f [expr {$srf/1e9}]]}] $area_oct]
    puts [format "  Cs=%.2f fF Cox=%.2f fF/side Rsi=%.1f ohm Csi=%.2f fF/side" [expr {$Cs*1e15}] [expr {$Cox*1e15}] $Rsi [expr {$Csi*1e15}]]
    if {$opt(-o) ne ""} { puts "  wrote $opt(-o)" }
}
