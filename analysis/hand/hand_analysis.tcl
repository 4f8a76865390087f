#!/usr/bin/env tclsh
# AGATE hand analysis as code: kit device sweep (ngspice) -> first-cut LNA sizing -> docs/hand-analysis.md
# usage: tclsh analysis/hand/hand_analysis.tcl ?--no-sim? ?--out FILE?
# Hand equations set the values; a small complex nodal solve of the same lumped model
# (ideal L/C/R, VCCS transistors) checks S11, S21, NF and IIP3 across the band.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
set rundir [file join $root build analysis hand]
set out [file join $root docs hand-analysis.md]
set sim 1
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        --no-sim { set sim 0 }
        --out { incr i; set out [lindex $argv $i] }
        default { puts stderr "hand_analysis: unknown argument [lindex $argv $i]"; exit 2 }
    }
}
set t0 [clock milliseconds]
if {$sim} {
    if {[catch {exec tclsh [file join $root flow run_ngspice.tcl] [file join $here device_sweep.spice] $rundir} msg]} {
        puts stderr "hand_analysis: device sweep failed: $msg"; exit 1
    }
}
set pi [expr {acos(-1)}]
set kB 1.380649e-23
set T0 290.0

# ---------------------------------------------------------------- device table
set sweep [file join $rundir device_sweep.txt]
if {![file exists $sweep]} { puts stderr "hand_analysis: no $sweep"; exit 1 }
set fh [open $sweep]; set rows {}
foreach line [split [read $fh] \n] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
    lappend rows [lrange $line 0 11]
}
close $fh
if {[llength $rows] < 20} { puts stderr "hand_analysis: sweep too short ([llength $rows] rows)"; exit 1 }
set WREF 10.0   ;# um, the swept device
# columns: 0 vgs 1 gmid 2 idw 3 ft 4 cgs/um 5 id 6 gm 7 gds 8 cgg 9 cgs 10 cgd 11 cjd
proc col {c} { global rows; set l {}; foreach r $rows { lappend l [expr {double([lindex $r $c])}] }; return $l }

# Interpolate every column at a given gm/Id (gm/Id falls monotonically with Vgs above threshold).
proc at_gmid {target} {
    global rows
    for {set i 0} {$i < [llength $rows]-1} {incr i} {
        set a [lindex $rows $i]; set b [lindex $rows [expr {$i+1}]]
        set ga [lindex $a 1]; set gb [lindex $b 1]
        if {($ga - $target)*($gb - $target) <= 0 && $ga != $gb} {
            set t [expr {($target-$ga)/double($gb-$ga)}]
            set r {}
            foreach x $a y $b { lappend r [expr {$x + $t*($y-$x)}] }
            return [list $i $t $r]
        }
    }
    error "gm/Id $target outside the sweep"
}
# Taylor coefficients of Id(Vgs) (per swept device) at a sweep point, by central differences of gm.
proc taylor {i t} {
    global rows
    set h [expr {[lindex $rows 1 0]-[lindex $rows 0 0]}]
    set res {}
    foreach k [list $i [expr {$i+1}]] {
        set gm0 [lindex $rows $k 6]; set gmm [lindex $rows [expr {$k-1}] 6]; set gmp [lindex $rows [expr {$k+1}] 6]
        lappend res [list $gm0 [expr {($gmp-$gmm)/(2*$h)/2.0}] [expr {($gmp-2*$gm0+$gmm)/($h*$h)/6.0}]]
    }
    set out {}
    foreach a [lindex $res 0] b [lindex $res 1] { lappend out [expr {$a+$t*($b-$a)}] }
    return $out
}

# ---------------------------------------------------------------- complex helpers {re im}
proc c {re {im 0.0}} { list [expr {double($re)}] [expr {double($im)}] }
proc cadd {a b} { list [expr {[lindex $a 0]+[lindex $b 0]}] [expr {[lindex $a 1]+[lindex $b 1]}] }
proc csub {a b} { list [expr {[lindex $a 0]-[lindex $b 0]}] [expr {[lindex $a 1]-[lindex $b 1]}] }
proc cmul {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar*$br-$ai*$bi}] [expr {$ar*$bi+$ai*$br}] }
proc cdiv {a b} { lassign $a ar ai; lassign $b br bi; set d [expr {$br*$br+$bi*$bi}]
    list [expr {($ar*$br+$ai*$bi)/$d}] [expr {($ai*$br-$ar*$bi)/$d}] }
proc cinv {a} { cdiv {1.0 0.0} $a }
proc cabs {a} { expr {hypot([lindex $a 0],[lindex $a 1])} }
proc db20 {x} { expr {20.0*log10($x)} }
proc db10 {x} { expr {10.0*log10($x)} }

# ---------------------------------------------------------------- nodal solver
# Node 0 is ground. Y is a dict {r,c} -> complex; solve for several right-hand sides at once.
proc ystamp {Yv a b y} {
    upvar $Yv Y
    foreach {p q s} [list $a $a 1 $b $b 1 $a $b -1 $b $a -1] {
        if {$p == 0 || $q == 0} continue
        set k $p,$q
        set old [expr {[dict exists $Y $k] ? [dict get $Y $k] : {0.0 0.0}}]
        dict set Y $k [cadd $old [cmul [c $s] $y]]
    }
}
# drain current g*(v(cp)-v(cn)) flows from node np through the device to node nn
proc gstamp {Yv np nn cp cn g} {
    upvar $Yv Y
    foreach {r cc s} [list $np $cp 1 $np $cn -1 $nn $cp -1 $nn $cn 1] {
        if {$r == 0 || $cc == 0} continue
        set k $r,$cc
        set old [expr {[dict exists $Y $k] ? [dict get $Y $k] : {0.0 0.0}}]
        dict set Y $k [cadd $old [c [expr {$s*$g}]]]
    }
}
proc solve {N Y rhsl} {
    # dense Gauss-Jordan with partial pivoting; rhsl: list of RHS (each list of N complex)
    for {set r 1} {$r <= $N} {incr r} {
        for {set cc 1} {$cc <= $N} {incr cc} {
            set A($r,$cc) [expr {[dict exists $Y $r,$cc] ? [dict get $Y $r,$cc] : {0.0 0.0}}]
        }
        set j 0
        foreach b $rhsl { set B($r,$j) [lindex $b [expr {$r-1}]]; incr j }
    }
    set nr [llength $rhsl]
    for {set k 1} {$k <= $N} {incr k} {
        set p $k; set best [cabs $A($k,$k)]
        for {set r [expr {$k+1}]} {$r <= $N} {incr r} { if {[cabs $A($r,$k)] > $best} { set best [cabs $A($r,$k)]; set p $r } }
        if {$p != $k} {
            for {set cc 1} {$cc <= $N} {incr cc} { set t $A($k,$cc); set A($k,$cc) $A($p,$cc); set A($p,$cc) $t }
            for {set j 0} {$j < $nr} {incr j} { set t $B($k,$j); set B($k,$j) $B($p,$j); set B($p,$j) $t }
        }
        set piv [cinv $A($k,$k)]
        for {set r 1} {$r <= $N} {incr r} {
            if {$r == $k} continue
            set f [cmul $A($r,$k) $piv]
            if {[lindex $f 0] == 0.0 && [lindex $f 1] == 0.0} continue
            for {set cc $k} {$cc <= $N} {incr cc} { set A($r,$cc) [csub $A($r,$cc) [cmul $f $A($k,$cc)]] }
            for {set j 0} {$j < $nr} {incr j} { set B($r,$j) [csub $B($r,$j) [cmul $f $B($k,$j)]] }
        }
    }
    set sols {}
    for {set j 0} {$j < $nr} {incr j} {
        set x {}
        for {set r 1} {$r <= $N} {incr r} { lappend x [cdiv $B($r,$j) $A($r,$r)] }
        lappend sols $x
    }
    return $sols
}

# ---------------------------------------------------------------- fixed choices (the why is in the report)
set VDD 1.2
set PMAX 12e-3
set I1 5.0e-3          ;# stage 1 carries the noise: the larger share
set I2 4.5e-3
set MIRROR 50.0        ;# bias reference current = I/50 per stage
set GMID1 10.0         ;# moderate inversion: fT ~5x the top band edge, still ~10 /V
set GMID3 10.0
set WF 1.0             ;# um finger width as swept; the finger-width study refines it
set UNITW 10.0         ;# um per RF cell (w=10u ng=10), m cells in parallel
set RS 50.0
set QIND 8.0           ;# spiral Q, taken at 4 GHz; series R held at that value
set FQ 4.0e9
set CLPAR 30e-15       ;# assumed spiral-to-substrate capacitance per spiral end node
set RGO 40.0           ;# rfmode=1 gate-resistance floor per cell (flow-facts), divided by m
set GAMMA 1.0          ;# channel-noise factor assumed for 0.13 um (not from the model)
set R2 8.2e3           ;# the original's output shunt resistor
set RB3 5.0e3          ;# rppd bias feed to the M3 gate
set CF 1.0e-12         ;# feedback DC block: |Z| << Rf in band
set FLO 2.4e9; set FHI 5.9e9
set LMAX 8.0e-9

# ---------------------------------------------------------------- bias and devices
proc g {d k} { dict get $d $k }
proc device {name I gmid} {
    global WREF UNITW WF
    lassign [at_gmid $gmid] i t r
    lassign $r vgs gmidx idw ft cgsu id gm gds cgg cgs cgd cjd
    set W [expr {$I/$idw}]                      ;# idw is A/um
    set m [expr {max(1,int(round($W/$UNITW)))}]
    set W [expr {$m*$UNITW}]
    set s [expr {$W/$WREF}]
    lassign [taylor $i $t] a1 a2 a3
    return [dict create name $name I [expr {$idw*$W}] vgs $vgs gmid $gmidx W $W m $m ng [expr {int($UNITW/$WF)}] \
        gm [expr {$gm*$s}] gds [expr {$gds*$s}] cgs [expr {$cgs*$s}] cgd [expr {$cgd*$s}] cjd [expr {$cjd*$s}] \
        cgg [expr {$cgg*$s}] ft $ft a1 [expr {$a1*$s}] a3 [expr {$a3*$s}] idw $idw]
}
# stage 1 is re-sized inside the search (gm/Id trades input-match bandwidth against fT and NF)
proc set_stage1 {gmid} {
    global M1 M2 I1 GMID1 CGSE LS LG QIN RG1 RS FC pi RGO CD0 CLPAR
    set GMID1 $gmid
    set M1 [device M1 $I1 $gmid]
    set M2 [device M2 $I1 $gmid]     ;# same density: same Vgs, no extra bias line
    set gm1 [g $M1 gm]
    set CGSE [expr {[g $M1 cgs]+[g $M1 cgd]*(1.0+$gm1/[g $M2 gm])}]   ;# Miller on Cgd, cascode gain ~gm1/gm2
    set LS [expr {$RS*$CGSE/$gm1}]                                    ;# Re{Zin} = gm Ls/Cgs = 50
    set LG [expr {1.0/((2*$pi*$FC)**2*$CGSE)-$LS}]
    set QIN [expr {1.0/(2*$pi*$FC*2*$RS*$CGSE)}]
    set RG1 [expr {$RGO/[g $M1 m]}]
    set CD0 [expr {[g $M2 cgd]+[g $M2 cjd]+$CLPAR}]
}
set FC [expr {sqrt($FLO*$FHI)}]
set_stage1 $GMID1
set M3 [device M3 $I2 $GMID3]
set M4 [device M4 $I2 $GMID3]

# ---------------------------------------------------------------- input match (inductive degeneration)
# ---------------------------------------------------------------- interstage dual resonance
# lossless drain node: Cd || L4 || (C3 + L5 + Cin3): w^4 L4Cd L5Cs - w^2 (L4Cd+L5Cs+L4Cs) + 1 = 0, Cs = C3 series Cin3
set CIN3 [expr {[g $M3 cgs]+[g $M3 cgd]*(1.0+[g $M3 gm]/[g $M4 gm])}]
proc dualres {f1 f2 cd c3} {
    global pi CIN3
    set x1 [expr {(2*$pi*$f1)**2}]; set x2 [expr {(2*$pi*$f2)**2}]
    set S [expr {$x1+$x2}]; set P [expr {1.0/($x1*$x2)}]
    set cs [expr {$c3*$CIN3/($c3+$CIN3)}]; set r [expr {$cs/$cd}]
    set disc [expr {($S*$P)**2-4*(1+$r)*$P}]
    if {$disc < 0} { return {} }
    set best {}
    foreach sg {1 -1} {
        set a [expr {($S*$P+$sg*sqrt($disc))/(2*(1+$r))}]
        set L4 [expr {$a/$cd}]; set L5 [expr {$P/($a*$cs)}]
        if {$best eq "" || max($L4,$L5) < max([lindex $best 0],[lindex $best 1])} { set best [list $L4 $L5] }
    }
    return $best
}
# pick C3 and an added drain MIM so both spirals are as small as possible (area) and <= LMAX
proc place_load {f1 f2} {
    global CD0 LMAX
    set best {}
    for {set c3 0.15e-12} {$c3 <= 2.0e-12} {set c3 [expr {$c3+0.05e-12}]} {
        for {set ca 0.0} {$ca <= 0.6e-12} {set ca [expr {$ca+0.025e-12}]} {
            set r [dualres $f1 $f2 [expr {$CD0+$ca}] $c3]
            if {$r eq ""} continue
            lassign $r L4 L5
            if {$L4 > $LMAX || $L5 > $LMAX} continue
            set cost [expr {$L4+$L5}]
            if {$best eq "" || $cost < [lindex $best 0]} { set best [list $cost $L4 $L5 $c3 $ca] }
        }
    }
    return $best
}

# ---------------------------------------------------------------- output L-section (shunt L6, series Co)
proc place_out {f0 r2} {
    global pi M3 M4 QIND FQ
    set w [expr {2*$pi*$f0}]
    set cout [expr {[g $M4 cgd]+[g $M4 cjd]+$::CLPAR+50e-15}]   ;# + 50 fF output pad/trace allowance
    set rcasc [expr {1.0/[g $M4 gds]*([g $M4 gm]/[g $M3 gds])}]
    set L6 3e-9
    for {set it 0} {$it < 30} {incr it} {
        set Rp [expr {$QIND*2*$pi*$FQ*$L6*($w/(2*$pi*$FQ))**2}]  ;# parallel R of series-R spiral at f0
        set Gd [expr {1.0/$Rp+1.0/$rcasc+($r2 > 0 ? 1.0/$r2 : 0.0)}]
        set X [expr {sqrt(max(1.0,50.0/$Gd-2500.0))}]
        set Bp [expr {$X/(2500.0+$X*$X)}]
        set L6 [expr {1.0/($w*($w*$cout+$Bp))}]
    }
    return [list $L6 [expr {1.0/($w*$X)}] $cout [expr {1.0/$Gd}] $rcasc]
}

# ---------------------------------------------------------------- lumped LNA model
# nodes: 1 in 2 g1 3 s1 4 d1 5 d2 6 x 7 g3 8 d3 9 d4 10 out 11 gate-side of Lg (rg)
proc Rq {L} { global QIND FQ pi; expr {2*$pi*$FQ*$L/$QIND} }
proc yL {w L} { cinv [c [Rq $L] [expr {$w*$L}]] }
proc yC {w C} { c 0.0 [expr {$w*$C}] }
proc yR {R} { c [expr {1.0/$R}] }
# returns dict: s11 s21 nf vgs1 (per 1 V source EMF) vgs3 av1 for design D at f
proc lna {D f} {
    global pi RS M1 M2 M3 M4 GAMMA kB T0
    set w [expr {2*$pi*$f}]
    set Y {}; set N 11
    # element list for noise: {a b admittance psd-factor}
    set nz {}
    ystamp Y 1 0 [yR $RS]
    set yLg [cinv [cadd [cinv [yL $w [dict get $D Lg]]] [c [dict get $D Rg1]]]]
    ystamp Y 1 2 $yLg;                            lappend nz [list 1 2 [lindex $yLg 0]]
    ystamp Y 2 3 [yC $w [g $M1 cgs]]
    ystamp Y 2 4 [yC $w [g $M1 cgd]]
    gstamp Y 4 3 2 3 [g $M1 gm];                  lappend nz [list 4 3 [expr {$GAMMA*[g $M1 gm]}]]
    ystamp Y 4 3 [yR [expr {1.0/[g $M1 gds]}]]
    set yLs [yL $w [dict get $D Ls]]
    ystamp Y 3 0 $yLs;                            lappend nz [list 3 0 [lindex $yLs 0]]
    ystamp Y 4 0 [yC $w [expr {[g $M2 cgs]+[g $M1 cjd]}]]
    gstamp Y 5 4 0 4 [g $M2 gm];                  lappend nz [list 5 4 [expr {$GAMMA*[g $M2 gm]}]]
    ystamp Y 5 4 [yR [expr {1.0/[g $M2 gds]}]]
    ystamp Y 5 0 [yC $w [expr {[g $M2 cgd]+[g $M2 cjd]+$::CLPAR+[dict get $D Cadd]}]]
    set yL4 [yL $w [dict get $D L4]]
    ystamp Y 5 0 $yL4;                            lappend nz [list 5 0 [lindex $yL4 0]]
    if {[dict get $D Rf] > 0} {
        set yf [cinv [c [dict get $D Rf] [expr {-1.0/($w*[dict get $D Cf])}]]]
        ystamp Y 1 5 $yf;                         lappend nz [list 1 5 [lindex $yf 0]]
    }
    ystamp Y 5 6 [yC $w [dict get $D C3]]
    set yL5 [yL $w [dict get $D L5]]
    ystamp Y 6 7 $yL5;                            lappend nz [list 6 7 [lindex $yL5 0]]
    ystamp Y 6 0 [yC $w $::CLPAR]
    ystamp Y 7 0 [yR $::RB3];                     lappend nz [list 7 0 [expr {1.0/$::RB3}]]
    ystamp Y 7 0 [yC $w [g $M3 cgs]]
    ystamp Y 7 8 [yC $w [g $M3 cgd]]
    gstamp Y 8 0 7 0 [g $M3 gm];                  lappend nz [list 8 0 [expr {$GAMMA*[g $M3 gm]}]]
    ystamp Y 8 0 [yR [expr {1.0/[g $M3 gds]}]]
    ystamp Y 8 0 [yC $w [expr {[g $M4 cgs]+[g $M3 cjd]}]]
    gstamp Y 9 8 0 8 [g $M4 gm];                  lappend nz [list 9 8 [expr {$GAMMA*[g $M4 gm]}]]
    ystamp Y 9 8 [yR [expr {1.0/[g $M4 gds]}]]
    ystamp Y 9 0 [yC $w [dict get $D Cout]]
    set yL6 [yL $w [dict get $D L6]]
    ystamp Y 9 0 $yL6;                            lappend nz [list 9 0 [lindex $yL6 0]]
    if {[dict get $D R2] > 0} { ystamp Y 9 0 [yR [dict get $D R2]]; lappend nz [list 9 0 [expr {1.0/[dict get $D R2]}]] }
    ystamp Y 9 10 [yC $w [dict get $D Co]]
    ystamp Y 10 0 [yR $RS]                        ;# load: noiseless, as in sp NF
    ystamp Y 11 0 [c 1e-12]                       ;# node 11 unused spare
    # RHS 0: 1 V EMF behind RS; then one unit current per noise source
    set zero {}; for {set i 0} {$i < $N} {incr i} { lappend zero {0.0 0.0} }
    set rhs [list [lreplace $zero 0 0 [c [expr {1.0/$RS}]]]]
    lappend rhs [lreplace $zero 0 0 {1.0 0.0}]   ;# source-resistor noise current
    foreach e $nz {
        lassign $e a b gr
        set v $zero
        if {$a} { lset v [expr {$a-1}] {1.0 0.0} }
        if {$b} { lset v [expr {$b-1}] {-1.0 0.0} }
        lappend rhs $v
    }
    set sol [solve $N $Y $rhs]
    set x [lindex $sol 0]
    set v {}; foreach i {1 2 3 4 5 6 7 8 9 10} { dict set v $i [lindex $x [expr {$i-1}]] }
    set s21 [cmul {2.0 0.0} [dict get $v 10]]
    set s11 [csub [cmul {2.0 0.0} [dict get $v 1]] {1.0 0.0}]
    # noise: output PSD ratio, all sources at the same temperature
    set Hs [cabs [lindex $sol 1 9]]
    set nsrc [expr {(1.0/$RS)*$Hs*$Hs}]
    set ntot $nsrc; set parts {}
    foreach e $nz s [lrange $sol 2 end] {
        set H [cabs [lindex $s 9]]
        set p [expr {[lindex $e 2]*$H*$H}]
        set ntot [expr {$ntot+$p}]
        lappend parts [expr {$p/$nsrc}]
    }
    set vgs1 [csub [dict get $v 2] [dict get $v 3]]
    return [dict create s11 [cabs $s11] s21 [cabs $s21] nf [db10 [expr {$ntot/$nsrc}]] \
        vgs1 [cabs $vgs1] vg3 [cabs [dict get $v 7]] vin [cabs [dict get $v 1]] \
        av1 [expr {[cabs [dict get $v 5]]/[cabs [dict get $v 1]]}] parts $parts nznames {Lg+rg M1 Ls M2 L4 Rf L5 Rb3 M3 M4 L6 R2} \
        zin [cdiv [dict get $v 1] [cmul [c [expr {1.0/$RS}]] [csub {1.0 0.0} [dict get $v 1]]]]]
}
set FGRID {}; for {set f 2.0e9} {$f <= 7.0001e9} {set f [expr {$f+0.25e9}]} { lappend FGRID $f }
set FBAND {}; foreach f $FGRID { if {$f >= $FLO-1 && $f <= $FHI+1} { lappend FBAND $f } }
lappend FBAND $FLO $FHI
set FBAND [lsort -real -unique $FBAND]
proc band_stats {D flist} {
    set mn 1e9; set mx -1e9; set s11 -1e9; set nf -1e9
    foreach f $flist {
        set r [lna $D $f]
        set g [db20 [dict get $r s21]]
        set mn [expr {min($mn,$g)}]; set mx [expr {max($mx,$g)}]
        set s11 [expr {max($s11,[db20 [dict get $r s11]])}]
        set nf [expr {max($nf,[dict get $r nf])}]
    }
    return [list $mn $mx $s11 $nf]
}
proc build {gmid f1 f2 f0 Rf} {
    global LG LS RG1 CF R2
    set_stage1 $gmid
    set ld [place_load $f1 $f2]
    if {$ld eq ""} { return {} }
    lassign $ld cost L4 L5 C3 Cadd
    lassign [place_out $f0 $R2] L6 Co Cout Rd Rcasc
    return [dict create gmid $gmid f1 $f1 f2 $f2 f0 $f0 Lg $LG Ls $LS Rg1 $RG1 L4 $L4 L5 $L5 C3 $C3 Cadd $Cadd \
        L6 $L6 Co $Co Cout $Cout Rd $Rd Rcasc $Rcasc Rf $Rf Cf $CF R2 $R2]
}

# ---------------------------------------------------------------- search: peaks, trough, Rf
# coarse grid on the stage-1 peaks, the stage-2 peak and Rf; score = flatness, with S11 and NF as penalties
set FS {}; foreach f $FBAND { if {abs($f/0.5e9-round($f/0.5e9)) < 1e-6 || $f == $FLO || $f == $FHI} { lappend FS $f } }
set best {}
foreach gmid {10.0 12.0 14.0} {
foreach f1 {2.3e9 2.6e9} {
    foreach f2 {5.9e9 6.3e9} {
        foreach f0 {3.9e9 4.2e9} {
            foreach Rf {300.0 500.0 800.0} {
                set D [build $gmid $f1 $f2 $f0 $Rf]
                if {$D eq ""} continue
                lassign [band_stats $D $FS] mn mx s11 nf
                set score [expr {($mx-$mn) + 2.0*max(0.0,$s11+12.0) + 2.0*max(0.0,$nf-3.5) + 0.5*max(0.0,17.0-$mn)}]
                if {$best eq "" || $score < [lindex $best 0]} { set best [list $score $D] }
            }
        }
    }
}
}
if {$best eq ""} { puts stderr "hand_analysis: no interstage placement within $LMAX H"; exit 1 }
set D [lindex $best 1]
set_stage1 [dict get $D gmid]
set gm1 [g $M1 gm]
set I1r [g $M1 I]; set I2r [g $M3 I]
set Itot [expr {$I1r+$I2r+($I1r+$I2r)/$MIRROR}]
set PDC [expr {$VDD*$Itot}]
# cascode gate at VDD: M1 keeps Vds = VDD - Vgs2
set VDS1 [expr {$VDD-[g $M2 vgs]}]
set VDS3 [expr {$VDD-[g $M4 vgs]}]

# ---------------------------------------------------------------- evaluate the chosen design
set tab {}
foreach f $FGRID { lappend tab [list $f [lna $D $f]] }
lassign [band_stats $D $FBAND] gmin gmax s11max nfmax
set D0 [dict replace $D Rf 0]            ;# no feedback, for the S11 comparison
set DR [dict replace $D R2 0]            ;# no output shunt
lassign [band_stats $D0 $FBAND] g0min g0max s110 nf0
lassign [band_stats $DR $FBAND] grmin grmax s11r nfr
set dR2 {}
foreach f $FBAND { lappend dR2 [expr {[db20 [dict get [lna $DR $f] s21]]-[db20 [dict get [lna $D $f] s21]]}] }
set dR2max [tcl::mathfunc::max {*}$dR2]
# R2 at low frequency (where the original needed it): the drain sees L6 ~ short, so R2 matters little in band
# hand S11: core Zin plus Miller feedback Rf/(1+|Av1|)
proc zin_hand {D f av1} {
    global pi M1 CGSE
    set w [expr {2*$pi*$f}]
    set zc [c [expr {[Rq [dict get $D Lg]]+[Rq [dict get $D Ls]]+[dict get $D Rg1]+[g $M1 gm]*[dict get $D Ls]/$CGSE}] \
              [expr {$w*([dict get $D Lg]+[dict get $D Ls])-1.0/($w*$CGSE)}]]
    if {[dict get $D Rf] <= 0} { return $zc }
    set zf [cdiv [c [dict get $D Rf] [expr {-1.0/($w*[dict get $D Cf])}]] [c [expr {1.0+$av1}]]]
    return [cdiv [cmul $zc $zf] [cadd $zc $zf]]
}
proc s11_of {z} { cabs [cdiv [csub $z {50.0 0.0}] [cadd $z {50.0 0.0}]] }

# stage-1 transfer to the M3 gate: find peaks and trough
set h1 {}
for {set f 1.5e9} {$f <= 8.0e9} {set f [expr {$f+0.05e9}]} {
    set r [lna $D $f]; lappend h1 [list $f [expr {[dict get $r vg3]/[dict get $r vin]}]]
}
set pk {}; set tr {}
for {set i 1} {$i < [llength $h1]-1} {incr i} {
    set a [lindex $h1 [expr {$i-1}] 1]; set b [lindex $h1 $i 1]; set cc [lindex $h1 [expr {$i+1}] 1]
    if {$b > $a && $b >= $cc} { lappend pk [lindex $h1 $i] }
    if {$b < $a && $b <= $cc} { lappend tr [lindex $h1 $i] }
}

# IIP3: amplitude IIP3 at each gate from the kit's Id(Vgs) Taylor terms, referred to available input power
proc a_iip3 {d} { expr {sqrt(4.0/3.0*abs([g $d a1]/[g $d a3]))} }
set fI 5.5e9
set rI [lna $D $fI]
set A1 [a_iip3 $M1]; set A3 [a_iip3 $M3]
# source EMF amplitude E: available power E^2/(8 Rs)
set P1 [expr {($A1/[dict get $rI vgs1])**2/(8*$RS)}]
set P3 [expr {($A3/[dict get $rI vg3])**2/(8*$RS)}]
set PI [expr {1.0/(1.0/$P1+1.0/$P3)}]
set IIP3 [expr {10*log10($PI/1e-3)}]
set IP1 [expr {$IIP3-9.6}]

# ---------------------------------------------------------------- spiral footprint estimate (modified Wheeler, square)
set SPW 8.0; set SPS 3.0; set KEEP 40.0   ;# um: trace width, spacing, keep-out each side
proc spiral {L} {
    global SPW SPS
    set mu0 [expr {4e-7*acos(-1)}]
    set best {}
    foreach n {1.5 2.5 3.5 4.5 5.5} {
        set lo 20.0; set hi 600.0
        for {set k 0} {$k < 60} {incr k} {
            set d [expr {($lo+$hi)/2}]
            set din [expr {$d-2*$n*$SPW-2*($n-1)*$SPS}]
            if {$din <= 0} { set lo $d; continue }
            set rho [expr {($d-$din)/($d+$din)}]
            set Lx [expr {2.34*$mu0*$n*$n*(($d+$din)/2*1e-6)/(1+2.75*$rho)}]
            if {$Lx < $L} { set lo $d } else { set hi $d }
        }
        set din [expr {$hi-2*$n*$SPW-2*($n-1)*$SPS}]
        if {$din < 0.4*$hi} continue   ;# hollow spirals: inner turns add loss, little L
        if {$best eq "" || $hi < [lindex $best 1]} { set best [list $n $hi $din] }
    }
    return $best
}
set spirals {}
set area_sp 0.0
foreach {nm L} [list Lg [dict get $D Lg] L4 [dict get $D L4] L5 [dict get $D L5] L6 [dict get $D L6]] {
    lassign [spiral $L] n dout din
    lappend spirals [list $nm $L $n $dout $din]
    set area_sp [expr {$area_sp+($dout+2*$KEEP)**2*1e-12*1e6}]   ;# mm2
}
set AREA_ACT 0.05   ;# mm2 allowance: devices, MIM, rppd, guard rings, bias, decap routing

# ---------------------------------------------------------------- report
set dt [expr {([clock milliseconds]-$t0)/1000.0}]
proc f3 {x} { format %.3g $x }
proc n {x {d 2}} { format %.${d}f $x }
set o {}
proc P {args} { global o; append o [join $args " "] \n }
P "# AGATE hand analysis (generated)"
P ""
P "Generated by \`tclsh analysis/hand/hand_analysis.tcl\` from the kit's sg13_lv_nmos model (ngspice deck"
P "\`analysis/hand/device_sweep.spice\`, data in \`build/analysis/hand/device_sweep.txt\`). Do not edit by hand."
P "Every number below comes from that script. Lumped, ideal-element hand model: first cut only;"
P "the xschem benches with kit devices are the measure."
P ""
P "## 1. Device data: sg13_lv_nmos, L = 0.13 um, Vds = 0.6 V, W = 10 um (ng = 10), mos_tt, 27 C, rfmode=0"
P ""
P "Cgg from Im(Y11)/w at 1 GHz (includes overlap); Cgs, Cgd from the op point incl. overlap."
P ""
P "| Vgs (V) | gm/Id (1/V) | Id/W (uA/um) | fT (GHz) | Cgg (fF/um) | Cgs (fF/um) | Cgd (fF/um) |"
P "|---|---|---|---|---|---|---|"
foreach r $rows {
    lassign $r vgs gmid idw ft cgsu id gm gds cgg cgs cgd cjd
    if {$vgs < 0.399 || abs($vgs/0.05-round($vgs/0.05)) > 1e-6} continue
    P "| [n $vgs 3] | [n $gmid 1] | [n [expr {$idw*1e6}] 1] | [n [expr {$ft/1e9}] 1] | [n [expr {$cgg/$WREF*1e15}] 3] | [n [expr {$cgs/$WREF*1e15}] 3] | [n [expr {$cgd/$WREF*1e15}] 3] |"
}
P ""
P "## 2. Bias and gm (budget [n [expr {$PMAX*1e3}] 1] mW from [n $VDD 1] V)"
P ""
P "Two NMOS per stack; the cascode gates sit at VDD, so each lower device gets Vds = VDD - Vgs(cascode)."
P "Stage 1 gm/Id = [n $GMID1 1] /V (searched over 10, 12, 14: a larger, lower-density M1 widens the input match),\nfT [n [expr {[g $M1 ft]/$FHI}] 1]x the top band edge. Stage 2 gm/Id = [n $GMID3 1] /V (fT [n [expr {[g $M3 ft]/$FHI}] 1]x)."
P ""
P "| Device | role | Id (mA) | Vgs (V) | gm/Id (1/V) | gm (mS) | fT (GHz) | W (um) | cells w=10u ng=10 | Cgs (fF) | Cgd (fF) |"
P "|---|---|---|---|---|---|---|---|---|---|---|"
foreach {d role} [list $M1 "stage-1 input" $M2 "stage-1 cascode" $M3 "stage-2 input" $M4 "stage-2 cascode"] {
    P "| [g $d name] | $role | [n [expr {[g $d I]*1e3}] 2] | [n [g $d vgs] 3] | [n [g $d gmid] 1] | [n [expr {[g $d gm]*1e3}] 1] | [n [expr {[g $d ft]/1e9}] 1] | [n [g $d W] 0] | m=[g $d m] | [n [expr {[g $d cgs]*1e15}] 0] | [n [expr {[g $d cgd]*1e15}] 0] |"
}
P ""
P "- Vds(M1) = [n $VDS1 3] V, Vds(M3) = [n $VDS3 3] V (all near the 0.6 V of the sweep)."
P "- Bias references: 1:[n $MIRROR 0] mirrors, [n [expr {($I1r+$I2r)/$MIRROR*1e3}] 3] mA together."
P "- Total current [n [expr {$Itot*1e3}] 2] mA, **P_DC = [n [expr {$PDC*1e3}] 2] mW** (limit [n [expr {$PMAX*1e3}] 1] mW, margin [n [expr {($PMAX-$PDC)*1e3}] 2] mW)."
P ""
P "## 3. Input impedance of the degenerated first stage"
P ""
P "Cgs,eff = Cgs1 + Cgd1(1 + gm1/gm2) = [n [expr {$CGSE*1e15}] 0] fF (Miller on Cgd1, cascode gain about gm1/gm2)."
P "Zin = s(Lg+Ls) + 1/(sCgs,eff) + gm1 Ls/Cgs,eff (+ spiral series R and gate resistance)."
P ""
P "- Ls = Rs Cgs,eff / gm1 = **[n [expr {$LS*1e9}] 3] nH** (Re Zin = 50 ohm; effective fT = [n [expr {$gm1/(2*$pi*$CGSE)/1e9}] 1] GHz)"
P "- Lg = 1/(w0^2 Cgs,eff) - Ls = **[n [expr {$LG*1e9}] 2] nH** at f0 = sqrt(2.4*5.9) GHz = [n [expr {$FC/1e9}] 2] GHz"
P "- Input network Q = 1/(w0 2Rs Cgs,eff) = [n $QIN 2] (low Q: the match is inherently wide)"
P "- Gate resistance: [n $RGO 0] ohm rgo floor / m=[g $M1 m] cells = [n $RG1 2] ohm"
P ""
P "Feedback Rf = [n [dict get $D Rf] 0] ohm with Cf = [n [expr {$CF*1e12}] 2] pF from the stage-1 drain to the RF input;"
P "it appears at the input as (Rf + 1/sCf)/(1+|Av1|) in parallel with Zin (Av1 = v(d2)/v(in) from the nodal model)."
P ""
P "| f (GHz) | |Av1| | S11 hand, no Rf (dB) | S11 hand, with Rf (dB) | S11 nodal model (dB) |"
P "|---|---|---|---|---|"
foreach fr $tab {
    lassign $fr f r
    set av [dict get $r av1]
    set s0 [s11_of [zin_hand [dict replace $D Rf 0] $f 0]]
    set s1 [s11_of [zin_hand $D $f $av]]
    P "| [n [expr {$f/1e9}] 2] | [n $av 2] | [n [db20 $s0] 1] | [n [db20 $s1] 1] | [n [db20 [dict get $r s11]] 1] |"
}
P ""
P "Worst in-band (2.4-5.9 GHz) S11 of the nodal model: [n $s11max 1] dB with Rf, [n $s110 1] dB without Rf."
P ""
P "## 4. Dual-resonance first-stage load and second-stage L-section"
P ""
P "Drain node d2: Cd || L4 || (C3 + L5 + Cin3). Lossless poles from"
P "w^4 L4 Cd L5 Cs - w^2 (L4 Cd + L5 Cs + L4 Cs) + 1 = 0, Cs = C3 in series with Cin3; each f = 1/(2 pi sqrt(LC)) of that pair."
P "C3 and an added drain MIM were searched so that L4 + L5 is smallest with both <= [n [expr {$LMAX*1e9}] 1] nH."
P ""
P "- Cd (M2 Cgd + Cdb + spiral [n [expr {$CLPAR*1e15}] 0] fF) = [n [expr {$CD0*1e15}] 0] fF, added MIM Cadd = [n [expr {[dict get $D Cadd]*1e15}] 0] fF"
P "- Cin3 = Cgs3 + Cgd3(1+gm3/gm4) = [n [expr {$CIN3*1e15}] 0] fF"
P "- Placed lossless peaks: f1 = [n [expr {[dict get $D f1]/1e9}] 2] GHz, f2 = [n [expr {[dict get $D f2]/1e9}] 2] GHz (chosen by the flatness search below)"
P "- **L4 = [n [expr {[dict get $D L4]*1e9}] 2] nH, C3 = [n [expr {[dict get $D C3]*1e12}] 3] pF, L5 = [n [expr {[dict get $D L5]*1e9}] 2] nH**"
set ps {}; foreach p $pk { lappend ps "[n [expr {[lindex $p 0]/1e9}] 2] GHz ([n [db20 [lindex $p 1]] 1] dB)" }
set ts {}; foreach p $tr { lappend ts "[n [expr {[lindex $p 0]/1e9}] 2] GHz ([n [db20 [lindex $p 1]] 1] dB)" }
P "- Lossy stage-1 transfer v(g3)/v(in): peaks at [join $ps {, }]; trough at [join $ts {, }]"
P ""
P "Second stage: shunt L6 to VDD at the M4 drain, series Co to the 50 ohm output (L-section), matched at"
P "f0 = [n [expr {[dict get $D f0]/1e9}] 2] GHz, in the stage-1 trough."
P "Drain R = spiral loss || cascode rout ([n [expr {[dict get $D Rcasc]/1e3}] 1] kohm) || R2 = [n [dict get $D Rd] 0] ohm; Cout = [n [expr {[dict get $D Cout]*1e15}] 0] fF (incl. 50 fF pad/trace)."
P ""
P "- **L6 = [n [expr {[dict get $D L6]*1e9}] 2] nH, Co = [n [expr {[dict get $D Co]*1e12}] 3] pF**"
P ""
P "## 5. Output shunt resistor R2"
P ""
P "R2 = [n [expr {$R2/1e3}] 1] kohm (the original's value) from the output node to AC ground. In band its conductance"
P "adds to the spiral loss conductance at the M4 drain: peak S21 [n $grmax 2] dB without R2, [n $gmax 2] dB with it;"
P "largest in-band S21 drop [n $dR2max 3] dB. NF change [n [expr {$nfmax-$nfr}] 3] dB, S11 change [n [expr {$s11max-$s11r}] 3] dB."
P "Its purpose (low-frequency stability, below ~100 MHz) is for the K/mu bench; keep it, cost is small."
P ""
P "## 6. Gain, NF and S11 across the band (nodal model)"
P ""
P "Spirals Q = [n $QIND 0] at [n [expr {$FQ/1e9}] 0] GHz, series R = wL/Q held at its 4 GHz value. Channel noise"
P "gamma = [n $GAMMA 1] (assumed), no induced gate noise, no substrate loss. Noise sources: every resistor and"
P "lossy spiral as 4kT Re(Y), drains as 4kT gamma gm; F = total output noise / source share (load noiseless)."
P "A series spiral loss R in Lg adds about R/Rs to F directly, ahead of any gain: it is the largest loss term."
P ""
P "| f (GHz) | S21 (dB) | S11 (dB) | NF (dB) | Lg+rg | M1 | Ls | M2 | L4 | Rf | L5 | Rb3 | M3 | M4 | L6 | R2 |"
P "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
foreach fr $tab {
    lassign $fr f r
    set pp {}; foreach x [dict get $r parts] { lappend pp [n $x 3] }
    P "| [n [expr {$f/1e9}] 2] | [n [db20 [dict get $r s21]] 2] | [n [db20 [dict get $r s11]] 1] | [n [dict get $r nf] 2] | [join $pp { | }] |"
}
P ""
P "Per-source columns are that source's added noise factor (F-1 share)."
P ""
P "- In band 2.4-5.9 GHz: S21 [n $gmin 2] to [n $gmax 2] dB (flatness [n [expr {$gmax-$gmin}] 2] dB), worst S11 [n $s11max 1] dB, worst NF [n $nfmax 2] dB."
P "- Without Rf: S21 [n $g0min 2] to [n $g0max 2] dB, worst S11 [n $s110 1] dB, worst NF [n $nf0 2] dB."
P ""
P "## 7. Linearity at 5.5 GHz"
P ""
P "IIP3 amplitude at each gate from the kit's Id(Vgs): A = sqrt(4/3 |a1/a3|), a1, a3 from central differences of gm."
P "Referred to available source power through the nodal |vgs/E| (E = source EMF, P = E^2/8Rs), stages cascaded."
P ""
P "- M1: A = [n [expr {$A1*1e3}] 0] mV at vgs, |vgs1/E| = [n [dict get $rI vgs1] 3] -> [n [expr {10*log10($P1/1e-3)}] 1] dBm"
P "- M3: A = [n [expr {$A3*1e3}] 0] mV at vgs, |vg3/E| = [n [dict get $rI vg3] 3] -> [n [expr {10*log10($P3/1e-3)}] 1] dBm"
P "- **IIP3 estimate [n $IIP3 1] dBm** (limit -10 dBm); IP1dB estimate IIP3 - 9.6 dB = [n $IP1 1] dBm (limit -20 dBm)."
P "  Memoryless third-order estimate: ignores the output swing limit of stage 2 and second-order interaction."
P ""
P "## 8. First-cut values"
P ""
P "| Element | value | note |"
P "|---|---|---|"
foreach d [list $M1 $M2 $M3 $M4] {
    P "| [g $d name] | sg13_lv_nmos w=10u l=0.13u ng=10 m=[g $d m] (W=[n [g $d W] 0] um, Wf=1 um) | Id [n [expr {[g $d I]*1e3}] 2] mA, Vgs [n [g $d vgs] 3] V |"
}
P "| Lg | [n [expr {[dict get $D Lg]*1e9}] 2] nH | top-metal spiral; input series |"
P "| Ls | [n [expr {[dict get $D Ls]*1e9}] 3] nH | source degeneration; a short top-metal line/1-turn loop |"
P "| L4 | [n [expr {[dict get $D L4]*1e9}] 2] nH | stage-1 load to VDD, lower peak |"
P "| C3 | [n [expr {[dict get $D C3]*1e12}] 3] pF | cap_cmim, interstage series |"
P "| L5 | [n [expr {[dict get $D L5]*1e9}] 2] nH | interstage series to M3 gate, upper peak |"
P "| Cadd | [n [expr {[dict get $D Cadd]*1e15}] 0] fF | cap_cmim at the stage-1 drain (0 = not needed) |"
P "| Rf | [n [dict get $D Rf] 0] ohm | rppd, feedback stage-1 drain to RF input |"
P "| Cf | [n [expr {$CF*1e12}] 2] pF | cap_cmim, in series with Rf |"
P "| Rb3 | [n [expr {$RB3/1e3}] 1] kohm | rppd, M3 gate bias feed |"
P "| L6 | [n [expr {[dict get $D L6]*1e9}] 2] nH | output shunt to VDD (L-section) |"
P "| Co | [n [expr {[dict get $D Co]*1e12}] 3] pF | cap_cmim, output series (L-section, DC block) |"
P "| R2 | [n [expr {$R2/1e3}] 1] kohm | rppd, output shunt (stability) |"
P "| Cin_dc | 2 pF (not in model) | cap_cmim input DC block, |Z| = [n [expr {1.0/(2*$pi*$FLO*2e-12)}] 0] ohm at 2.4 GHz: to be absorbed in Lg |"
P "| I1, I2 | [n [expr {$I1r*1e3}] 2] mA, [n [expr {$I2r*1e3}] 2] mA | + references [n [expr {($I1r+$I2r)/$MIRROR*1e3}] 3] mA |"
P ""
P "## 9. Spirals for the layout team"
P ""
P "Square spiral, top metal, trace [n $SPW 0] um, space [n $SPS 0] um, modified-Wheeler estimate only (no field solver);"
P "footprint counted with [n $KEEP 0] um keep-out each side. Ls is drawn as a line, not a spiral."
P ""
P "| Spiral | L (nH) | turns | d_out (um) | d_in (um) |"
P "|---|---|---|---|---|"
foreach s $spirals { lassign $s nm L nn dout din; P "| $nm | [n [expr {$L*1e9}] 2] | $nn | [n $dout 0] | [n $din 0] |" }
P ""
P "Spiral footprints [n $area_sp 3] mm2 + [n $AREA_ACT 2] mm2 allowance for devices, MIM, rppd, guard rings ="
P "**[n [expr {$area_sp+$AREA_ACT}] 3] mm2** against the 1.2 mm2 core-area row (before routing and placement slack)."
P ""
P "## 10. Summary against the specification"
P ""
P "| Row | hand estimate | limit |"
P "|---|---|---|"
P "| Band flatness 2.4-5.9 GHz | [n [expr {$gmax-$gmin}] 2] dB | <= 3 dB |"
P "| Peak S21 | [n $gmax 2] dB | >= 15 dB |"
P "| NF (max in band) | [n $nfmax 2] dB | <= 4 dB |"
P "| S11 (max in band) | [n $s11max 1] dB | <= -10 dB |"
P "| IIP3 at 5.5 GHz | [n $IIP3 1] dBm | >= -10 dBm |"
P "| IP1dB | [n $IP1 1] dBm (IIP3 - 9.6) | >= -20 dBm |"
P "| Power | [n [expr {$PDC*1e3}] 2] mW | <= 12 mW |"
P "| Core area | [n [expr {$area_sp+$AREA_ACT}] 3] mm2 (estimate) | <= 1.2 mm2 |"
P ""
P "Run time [n $dt 1] s."
set fh [open $out w]; puts -nonewline $fh $o; close $fh
puts "hand_analysis: wrote $out in [n $dt 1] s"
puts "  P_DC [n [expr {$PDC*1e3}] 2] mW  S21 [n $gmin 2]..[n $gmax 2] dB  S11<= [n $s11max 1] dB  NF<= [n $nfmax 2] dB  IIP3 [n $IIP3 1] dBm"
