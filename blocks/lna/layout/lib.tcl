# lib.tcl -- Magic Tcl building blocks for the AGATE LNA layout (IHP SG13G2).
# Sourced by the generators in this folder (run inside magic -dnull with the kit magicrc).
# All coordinates in microns, snapped to the 0.005 um grid. Kit devices come from the kit's
# own generators (magic::gencell), never copied.
#
#   lay::rect LAYER x0 y0 x1 y1          paint a box
#   lay::via  LO HI x0 y0 x1 y1          via stack metalLO..metalHI over the box (metals painted too)
#   lay::pin  NAME LAYER x0 y0 x1 y1 IDX label + port on LAYER (paint is added under the label)
#   lay::gen  TYPE PARAMS                kit gencell -> cell definition name (instance removed)
#   lay::place CELLDEF x y ID            instance with its origin at (x,y)
#   lay::mos_info CELLDEF                dict: sd (x of the source/drain strips), gy (gate bar y),
#                                        ring {x0 y0 x1 y1} (outer edge of the device's p+ ring)
#   lay::nmos_array NAME w ng m l        own cell: m kit cells of ng fingers (each with its own
#                                        gate contact bars and p+ ring), drains/sources strapped on
#                                        metal2, gates on metal2 bars; ports D G S B
#   lay::ring x0 y0 x1 y1 ?w?            closed p+ substrate tap ring (psubdiff + contact + metal1)
namespace eval lay {
    variable g 0.005
    variable top ""
}
proc lay::s {v} { return [expr {round($v/0.005)*0.005}] }
proc lay::u {v} { return [format %.3fum [lay::s $v]] }
proc lay::bx {x0 y0 x1 y1} {
    set a [lay::s [expr {min($x0,$x1)}]]; set b [lay::s [expr {min($y0,$y1)}]]
    set c [lay::s [expr {max($x0,$x1)}]]; set d [lay::s [expr {max($y0,$y1)}]]
    box ${a}um ${b}um ${c}um ${d}um
}
proc lay::rect {layer x0 y0 x1 y1} { lay::bx $x0 $y0 $x1 $y1; paint $layer }
proc lay::erase_box {layer x0 y0 x1 y1} { lay::bx $x0 $y0 $x1 $y1; erase $layer }

# via stack between metal levels lo and hi (1..7). Box must fit the largest via's rules:
# via1-4 >= 0.2 um, via5 (TopVia1) >= 0.62 um with metal6 0.32 um around, via6 (TopVia2) >= 1.9 um.
proc lay::via {lo hi x0 y0 x1 y1} {
    # metals: TopMetal1/2 get a margin for the TopVia enclosures
    for {set k $lo} {$k <= $hi} {incr k} {
        lay::rect metal$k $x0 $y0 $x1 $y1
    }
    # vias: a grid of single-cut via boxes (Magic writes one cut per box): box size, pitch, inset
    array set sz {1 {0.2 0.5 0.1} 2 {0.2 0.5 0.1} 3 {0.2 0.5 0.1} 4 {0.2 0.5 0.1} 5 {0.62 1.3 0.45} 6 {1.9 2.6 0.5}}
    for {set k $lo} {$k < $hi} {incr k} {
        lassign $sz($k) a p in
        set nx [expr {int(floor(($x1-$x0-2*$in-$a)/$p))+1}]
        set ny [expr {int(floor(($y1-$y0-2*$in-$a)/$p))+1}]
        if {$nx < 1 || $ny < 1} { error "lay::via: box too small for via$k" }
        set ox [expr {($x0+$x1)/2.0 - (($nx-1)*$p + $a)/2.0}]
        set oy [expr {($y0+$y1)/2.0 - (($ny-1)*$p + $a)/2.0}]
        for {set i 0} {$i < $nx} {incr i} {
            for {set j 0} {$j < $ny} {incr j} {
                set xa [expr {$ox+$i*$p}]; set ya [expr {$oy+$j*$p}]
                lay::rect via$k $xa $ya [expr {$xa+$a}] [expr {$ya+$a}]
            }
        }
    }
}
proc lay::pin {name layer x0 y0 x1 y1 idx} {
    lay::bx $x0 $y0 $x1 $y1
    paint $layer
    label $name c $layer
    port make $idx
}
proc lay::gen {type params} {
    box 0 0 0 0
    magic::gencell sg13g2::$type LAYTMP {*}$params
    set cd [instance list celldef LAYTMP]
    select cell LAYTMP
    delete
    select clear
    return $cd
}
proc lay::place {cd x y id} {
    box 0 0 0 0
    getcell $cd child 0 0 parent [lay::u $x] [lay::u $y]
    identify $id
    select clear
}
# read a generated cell's .mag: dict labels -> list of {name x y}, bbox(LAYER) -> {x0 y0 x1 y1}
# (microns; the file's magscale decides the unit: 0.01 um, or 0.01*a/b with "magscale a b")
proc lay::mag_read {cd} {
    writeall force $cd
    set fh [open $cd.mag]; set t [read $fh]; close $fh
    set sc 0.01
    if {[regexp -line {^magscale (\d+) (\d+)} $t -> a b]} { set sc [expr {0.01*$a/$b}] }
    set labs {}
    foreach {- x y n} [regexp -all -inline -line {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)$} $t] {
        lappend labs [list $n [expr {$x*$sc}] [expr {$y*$sc}]]
    }
    set d [dict create labels $labs]
    foreach {- lay rs} [regexp -all -inline {<< (\w+) >>\n((?:rect[^\n]*\n)+)} $t] {
        set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
        foreach {- a b c e} [regexp -all -inline {rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $rs] {
            set x0 [expr {min($x0,$a*$sc)}]; set y0 [expr {min($y0,$b*$sc)}]
            set x1 [expr {max($x1,$c*$sc)}]; set y1 [expr {max($y1,$e*$sc)}]
        }
        dict set d bbox $lay [list $x0 $y0 $x1 $y1]
    }
    return $d
}
# geometry of a kit nmos cell: sd (x and D/S of each strip), gy (gate bar y), ring (p+ extent)
proc lay::mos_info {cd} {
    set m [lay::mag_read $cd]
    set sd {}; set gy {}
    foreach l [dict get $m labels] {
        lassign $l n x y
        if {[regexp {^G} $n]} { lappend gy $y } elseif {[regexp {^[DS]\d*$} $n]} { lappend sd [list $x [string index $n 0]] }
    }
    set rl [expr {[dict exists $m bbox psubdiff] ? "psubdiff" : "nsubdiff"}]
    # the kit generator leaves the last strip unlabelled for an even finger count: add it
    set sd [lsort -real -index 0 -unique $sd]
    if {[llength $sd] >= 2} {
        set p [expr {[lindex $sd 1 0] - [lindex $sd 0 0]}]
        set nfp [regexp -all -inline {\mnf (\d+)} [cellname property $cd parameters]]
        set nf [lindex $nfp 1]
        if {$nf ne "" && [llength $sd] == $nf} {
            set lt [lindex $sd end 1]
            lappend sd [list [expr {[lindex $sd end 0] + $p}] [expr {$lt eq "D" ? "S" : "D"}]]
        }
    }
    return [dict create sd $sd gy [lsort -real -unique $gy] ring [dict get $m bbox $rl]]
}

# closed p+ tap ring: outer box x0 y0 x1 y1, band width w (>= 0.36)
proc lay::ring {x0 y0 x1 y1 {w 0.5}} {
    set c [expr {($w - 0.16)/2.0}]
    foreach {a b c2 d} [list $x0 $y0 $x1 [expr {$y0+$w}]  $x0 [expr {$y1-$w}] $x1 $y1 \
                            $x0 $y0 [expr {$x0+$w}] $y1  [expr {$x1-$w}] $y0 $x1 $y1] {
        lay::rect psubdiff $a $b $c2 $d
    }
    # contacts and metal1 along the band centre
    set i [expr {$w/2.0 - 0.08}]
    foreach {a b c2 d} [list [expr {$x0+$i}] [expr {$y0+$i}] [expr {$x1-$i}] [expr {$y0+$i+0.16}] \
                            [expr {$x0+$i}] [expr {$y1-$i-0.16}] [expr {$x1-$i}] [expr {$y1-$i}] \
                            [expr {$x0+$i}] [expr {$y0+$i}] [expr {$x0+$i+0.16}] [expr {$y1-$i}] \
                            [expr {$x1-$i-0.16}] [expr {$y0+$i}] [expr {$x1-$i}] [expr {$y1-$i}]] {
        lay::rect metal1 [expr {$a-0.05}] [expr {$b-0.05}] [expr {$c2+0.05}] [expr {$d+0.05}]
    }
    foreach {a b c2 d} [list [expr {$x0+$i}] [expr {$y0+$i}] [expr {$x1-$i}] [expr {$y0+$i+0.16}] \
                            [expr {$x0+$i}] [expr {$y1-$i-0.16}] [expr {$x1-$i}] [expr {$y1-$i}] \
                            [expr {$x0+$i}] [expr {$y0+$i}] [expr {$x0+$i+0.16}] [expr {$y1-$i}] \
                            [expr {$x1-$i-0.16}] [expr {$y0+$i}] [expr {$x1-$i}] [expr {$y1-$i}]] {
        lay::rect psubdiffcont $a $b $c2 $d
    }
}

# RF NMOS array: m kit cells (w total per cell = ng fingers of w/ng) side by side sharing ring edges.
# Strap geometry (cell coordinates, origin = centre of the row):
#   the kit cell carries metal1+via1+metal2 along every source/drain strip;
#   drain strap metal3 at y = +w/4 (0.6 tall), source strap metal3 at y = -w/4,
#   via2 on every drain/source strip under its strap; the gate bars (metal1+metal2 at the top
#   and bottom of each kit cell) are joined by metal2 across the row.
# Outputs (returned dict, cell coordinates): xl xr (row extent), yd ys yg ygb (strap centres),
#   ring (outer p+ edge of the row).
proc lay::nmos_array {name w ng m l {cur ""} {type sg13_lv_nmos}} {
    # w is the total width of one cell (CDL convention); the kit generator takes the finger width
    set wf [lay::s [expr {double($w)/$ng}]]
    set cd [lay::gen $type [list w $wf l $l nf $ng guard 1 conn_gates 1]]
    set inf [lay::mos_info $cd]
    lassign [dict get $inf ring] rx0 ry0 rx1 ry1
    set sd [dict get $inf sd]
    set gy [dict get $inf gy]
    set pitch [expr {($rx1 - $rx0) - 0.30}]       ;# neighbours share the 0.3 um ring band
    load $name
    edit
    set xc0 [expr {-($m-1)*$pitch/2.0}]
    set yd [lay::s [expr {$wf/4.0}]]; set ys [lay::s [expr {-$wf/4.0}]]
    set xs {}
    for {set i 0} {$i < $m} {incr i} {
        set xc [expr {$xc0 + $i*$pitch}]
        lay::place $cd $xc 0 C$i
        foreach e $sd {
            lassign $e x t
            set xx [expr {$xc + $x}]
            lappend xs $xx
            set yy [expr {$t eq "D" ? $yd : $ys}]
            lay::rect via2 [expr {$xx-0.1}] [expr {$yy-0.1}] [expr {$xx+0.1}] [expr {$yy+0.1}]
        }
    }
    set xl [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]; set xr [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    lay::rect metal3 $xl [expr {$yd-0.3}] $xr [expr {$yd+0.3}]
    lay::rect metal3 $xl [expr {$ys-0.3}] $xr [expr {$ys+0.3}]
    set ygt [lindex $gy end]; set ygb [expr {-$ygt}]
    foreach y [list $ygt $ygb] {
        lay::rect metal2 $xl [expr {$y-0.1}] $xr [expr {$y+0.1}]
    }
    set ring [list [expr {$xc0+$rx0}] $ry0 [expr {$xc0+($m-1)*$pitch+$rx1}] $ry1]
    # ports (Magic port order D G S B)
    lay::pin D metal3 $xl [expr {$yd-0.3}] [expr {$xl+0.4}] [expr {$yd+0.3}] 1
    lay::pin G metal2 $xl [expr {$ygt-0.1}] [expr {$xl+0.4}] [expr {$ygt+0.1}] 2
    lay::pin S metal3 $xl [expr {$ys-0.3}] [expr {$xl+0.4}] [expr {$ys+0.3}] 3
    set b0 [expr {[lindex $ring 0]+0.1}]
    lay::pin B metal1 [expr {[lindex $ring 0]+0.06}] -0.5 [expr {[lindex $ring 0]+0.24}] 0.5 4
    save $name
    if {$cur ne ""} { load $cur; edit }
    return [dict create xl $xl xr $xr yd $yd ys $ys yg $ygt ygb $ygb ring $ring pitch $pitch cell $cd]
}

# kit rppd at (x,y), vertical body; returns the two head terminal boxes (metal2, parent coords)
proc lay::rppd {w l x y id {align centre}} {
    set cd [lay::gen rppd [list w $w l $l]]
    set m [lay::mag_read $cd]
    # align bottom: y is the lower edge of the resistor's own p+ ring
    if {$align eq "bottom"} { set y [expr {$y - [lindex [dict get $m bbox psubdiff] 1]}] }
    lay::place $cd $x $y $id
    set out [dict create cell $cd ring [lay::shift [dict get $m bbox psubdiff] $x $y]]
    foreach lb [dict get $m labels] {
        lassign $lb n lx ly
        if {$n in {R1 R2}} {
            # head box: the generator's via1/metal2 pad is 0.86 um wide; take 0.86 x 0.6 around the label
            dict set out $n [list [expr {$x+$lx-0.43}] [expr {$y+$ly-0.3}] [expr {$x+$lx+0.43}] [expr {$y+$ly+0.3}]]
            # CntB.h1 (kit deck): metal1 must enclose the head's contact bar by 0.05 um; the kit
            # generator leaves 0.025 at the outer end, so widen the head's metal1 here
            # (over the whole head: the bar is w - 0.14 wide)
            set hm [expr {max(0.48, $w/2.0 - 0.02)}]
            lay::rect metal1 [expr {$x+$lx-$hm}] [expr {$y+$ly-0.18}] [expr {$x+$lx+$hm}] [expr {$y+$ly+0.18}]
        }
    }
    return $out
}
# kit cap_cmim at (x,y); returns top (metal6 over the MIM) and bot (metal5 plate) boxes
proc lay::cap {w l x y id} {
    set cd [lay::gen cap_cmim [list w $w l $l]]
    set m [lay::mag_read $cd]
    lay::place $cd $x $y $id
    return [dict create cell $cd top [lay::shift [dict get $m bbox mimcapcontact] $x $y] \
                bot [lay::shift [dict get $m bbox metal5] $x $y]]
}
proc lay::shift {b x y} {
    lassign $b a c d e
    return [list [expr {$a+$x}] [expr {$c+$y}] [expr {$d+$x}] [expr {$e+$y}]]
}
# spiral drawn by blocks/spiral/spiral.tcl (cell NAME in DIR); origin at (x,y).
# Returns xL (lead ends, left), yLA/yLB (lead centre lines), wLA/wLB (lead widths, TopMetal2)
proc lay::spiral {dir name x y id} {
    set fh [open [file join $dir $name.geom]]; set t [read $fh]; close $fh
    regexp -line {^ind=(\S+) (\S+) (\S+) (\S+)} $t -> i0 i1 i2 i3
    regexp -line {^pinLA=\S+ (\S+) \S+ (\S+)} $t -> a0 a1
    regexp -line {^pinLB=\S+ (\S+) \S+ (\S+)} $t -> b0 b1
    regexp {wu=(\S+)} $t -> wu
    regexp {\sw=(\S+)} $t -> w
    addpath $dir
    lay::place $name $x $y $id
    set xL [expr {$x + $i0 - 2.0 - $wu - 3.0}]
    return [dict create xL $xL ind [list [expr {$x+$i0}] [expr {$y+$i1}] [expr {$x+$i2}] [expr {$y+$i3}]] \
                yLA [expr {$y+($a0+$a1)/2.0}] yLB [expr {$y+($b0+$b1)/2.0}] wLA $wu wLB $w]
}
# Manhattan wire of width wd between two points (one segment, horizontal or vertical)
proc lay::wire {layer x0 y0 x1 y1 wd} {
    set h [expr {$wd/2.0}]
    if {$y0 == $y1} {
        lay::rect $layer [expr {min($x0,$x1)-$h}] [expr {$y0-$h}] [expr {max($x0,$x1)+$h}] [expr {$y0+$h}]
    } else {
        lay::rect $layer [expr {$x0-$h}] [expr {min($y0,$y1)-$h}] [expr {$x0+$h}] [expr {max($y0,$y1)+$h}]
    }
}

# MOS cell for the routed LNA (own cell NAME): m kit cells of ng fingers (finger w/ng), drains on
# a metal3 strap leaving to the left, sources on a metal3 strap leaving to the right, the top gate
# bar (metal2) extended to the left. Returns (cell coordinates) pads: D G S [B for pmos], each a
# metal3 0.6 x 0.6 pad centre {x y} where the parent drops a via3 and a metal4 riser going up;
# ring {x0 y0 x1 y1}: outer edge of the kit p+/n+ rings; top: highest shape.
# decap {GL SL} (issue 14, long-gate supply decaps only: drain, source and body on one net): the gate and
# the drain/source side strapped along the whole device for a low-ohm feed from the supply bands (see
# lay::decap_straps); GL/SL the metal level of the gate and drain/source stripes (the levels of their bands)
proc lay::mos_cell {name type w ng m l {decap {}}} {
    set wf [lay::s [expr {double($w)/$ng}]]
    # short fingers (<= 1.2 um, single finger): the kit's full-length strip vias come within
    # 0.15 um of the gate bar's metal2 (M2.b); draw them without and add side pads instead
    set small [expr {$wf <= 1.2 && $ng == 1}]
    set extra [expr {$small ? {viasrc 0 viadrn 0} : {}}]
    # long gates (l > 0.2): the kit's gate-contact metal2 widens over the strip ends, 0.15 um
    # from full-length strip vias (M2.b inside the kit cell): shorten the strip via columns
    if {!$small && $l > 0.2} { set extra {viasrc 80 viadrn 80} }
    # short gates, fingers >= 2.4 um (the RF devices): drain via1/metal2 only on the upper part of
    # each drain strip (under the drain strap at +yd), source via1/metal2 only on the lower part
    # (under the source strap at -yd): drain and source metal2 no longer run side by side over the
    # full finger (drain-source coupling, e.g. x1-n1 inside M2); the kit's "-" anchor is the top end
    if {!$small && $l <= 0.2 && $wf >= 2.4} { set extra {viasrc +40 viadrn -40} }
    set cd [lay::gen $type [concat [list w $wf l $l nf $ng guard 1 conn_gates 1] $extra]]
    set inf [lay::mos_info $cd]
    lassign [dict get $inf ring] rx0 ry0 rx1 ry1
    set sd [dict get $inf sd]
    set ygt [lindex [dict get $inf gy] end]
    set pitch [expr {($rx1 - $rx0) - 0.30}]
    load $name
    edit
    set xc0 [expr {-($m-1)*$pitch/2.0}]
    set nD 0; set nS 0
    foreach e $sd { if {[lindex $e 1] eq "D"} { incr nD } else { incr nS } }
    if {$ng == 1 && $wf < 1.2} {
        set yd 0.0; set ys 0.0; set h 0.2
    } else {
        # two metal3 straps (0.2 tall) at +-yd; via2 keeps 0.05 um metal2 endcap inside the kit
        # strip (its metal2 ends wf/2 - 0.135 from the centre): yd <= wf/2 - 0.28; the straps
        # keep 0.21 um apart down to 0.97 um fingers
        if {$wf < 0.97} { error "mos_cell $name: finger $wf um too short for two straps" }
        set yd [lay::s [expr {min($wf/4.0, $wf/2.0 - 0.28)}]]; set ys [expr {-$yd}]
        set h [expr {$wf >= 2.4 ? 0.6 : 0.2}]
    }
    set xsD {}; set xsS {}
    for {set i 0} {$i < $m} {incr i} {
        set xc [expr {$xc0 + $i*$pitch}]
        lay::place $cd $xc 0 C$i
        foreach e $sd {
            lassign $e x t
            set xx [expr {$xc + $x}]
            set yy [expr {$t eq "D" ? $yd : $ys}]
            if {$t eq "D"} { lappend xsD $xx } else { lappend xsS $xx }
            if {$small} {
                # via1 on the strip, metal2 pad reaching outwards (area >= 0.144), via2 at its end
                set o [expr {$t eq "D" ? -1 : 1}]
                lay::rect via1 [expr {$xx-0.1}] [expr {$yy-0.1}] [expr {$xx+0.1}] [expr {$yy+0.1}]
                # pad 0.22 tall: the kit's gate-contact metal2 starts 0.325 um from the strip centre
                # for a 0.5 um finger, so +-0.11 keeps M2.b (0.21) with 0.005 um margin
                lay::rect metal2 [expr {min($xx-0.15*$o,$xx+0.75*$o)}] [expr {$yy-0.11}] [expr {max($xx-0.15*$o,$xx+0.75*$o)}] [expr {$yy+0.11}]
                set xv [expr {$xx+0.5*$o}]
                lay::rect via2 [expr {$xv-0.1}] [expr {$yy-0.1}] [expr {$xv+0.1}] [expr {$yy+0.1}]
                if {$t eq "D"} { set xsD [lreplace $xsD end end $xv] } else { set xsS [lreplace $xsS end end $xv] }
                continue
            }
            lay::rect via2 [expr {$xx-0.1}] [expr {$yy-0.1}] [expr {$xx+0.1}] [expr {$yy+0.1}]
        }
    }
    set xl [expr {min([tcl::mathfunc::min {*}$xsD],[tcl::mathfunc::min {*}$xsS]) - 0.2}]
    set xr [expr {max([tcl::mathfunc::max {*}$xsD],[tcl::mathfunc::max {*}$xsS]) + 0.2}]
    set hh [expr {$h/2.0}]
    # drain strap: from the rightmost drain strip to the left pad
    lay::rect metal3 [expr {$xl-1.2}] [expr {$yd-$hh}] [expr {[tcl::mathfunc::max {*}$xsD]+0.15}] [expr {$yd+$hh}]
    lay::rect metal3 [expr {$xl-1.2}] [expr {$yd-0.3}] [expr {$xl-0.6}] [expr {$yd+0.3}]
    # source strap: from the leftmost source strip to the right pad
    lay::rect metal3 [expr {[tcl::mathfunc::min {*}$xsS]-0.15}] [expr {$ys-$hh}] [expr {$xr+1.2}] [expr {$ys+$hh}]
    lay::rect metal3 [expr {$xr+0.6}] [expr {$ys-0.3}] [expr {$xr+1.2}] [expr {$ys+0.3}]
    # gate bars joined, top bar extended to the left pad
    foreach y [list $ygt [expr {-$ygt}]] { lay::rect metal2 $xl [expr {$y-0.1}] $xr [expr {$y+0.1}] }
    lay::rect metal2 [expr {$xl-2.4}] [expr {$ygt-0.1}] $xl [expr {$ygt+0.1}]
    if {!$small && $l <= 0.2 && $wf >= 2.4} {
        # RF devices (issue 14 re-centre): the gate pad is a 2 x 0.6 um metal2/metal3 plate with four via2
        # cuts (one cut and a 0.2 um metal2 extension put 19 ohm in series with M1's gate: about 0.3 dB of NF)
        lay::via 2 3 [expr {$xl-2.4}] [expr {$ygt-0.3}] [expr {$xl-0.4}] [expr {$ygt+0.3}]
        # and a metal3 strap over the top gate bar, joined to it by a via2 cut every 1 um: the 0.2 um metal2
        # bar alone (about 19 ohm end to end on M1's 43 um) left 6 ohm from the pad to the fingers. The bar's
        # metal2 grows upwards only (0.3 um tall; the drain strips' metal2 ends 0.255 um below it)
        lay::rect metal2 $xl [expr {$ygt-0.1}] $xr [expr {$ygt+0.2}]
        lay::rect metal3 [expr {$xl-0.4}] [expr {$ygt-0.1}] $xr [expr {$ygt+0.2}]
        for {set vx [expr {$xl+0.5}]} {$vx+0.3 < $xr} {set vx [expr {$vx+1.0}]} {
            lay::rect via2 $vx [expr {$ygt-0.05}] [expr {$vx+0.2}] [expr {$ygt+0.15}]
        }
    } else {
    lay::via 2 3 [expr {$xl-2.4}] [expr {$ygt-0.3}] [expr {$xl-1.8}] [expr {$ygt+0.3}]
    }
    set ring [list [expr {$xc0+$rx0}] $ry0 [expr {$xc0+($m-1)*$pitch+$rx1}] $ry1]
    set pads [dict create D [list [expr {$xl-0.9}] $yd] G [list [expr {$xl-2.1}] $ygt] S [list [expr {$xr+0.9}] $ys]]
    set top [expr {$ry1}]
    set bot $ry0
    set dcs {}
    if {[llength $decap]} {
        if {$small || $l <= 0.2 || $wf < 12.0} { error "mos_cell $name: decap straps need long gates and fingers >= 12 um" }
        set dcs [lay::decap_straps $xl $xr $ygt $yd [concat $xsD $xsS] {*}$decap]
        set top [expr {max($top, [dict get $dcs ytop])}]; set bot [expr {min($bot, [dict get $dcs ybot])}]
    }
    if {[string match *pmos* $type]} {
        # bulk: metal1 pad on the top band of the n+ ring, stacked to metal3
        set bx [expr {($xl+$xr)/2.0}]
        # the stack sits above the ring on a metal1 stub: on the ring band its metal2 came
        # within 0.15-0.19 um of the gate bars' metal2 (M2.b)
        set by0 [expr {$ry1 + 0.3}]
        lay::rect metal1 [expr {$bx-0.3}] [expr {$ry1 - 0.23}] [expr {$bx+0.3}] [expr {$by0+0.6}]
        lay::via 1 3 [expr {$bx-0.3}] $by0 [expr {$bx+0.3}] [expr {$by0+0.6}]
        dict set pads B [list $bx [expr {$by0+0.3}]]
        set top [expr {$by0+0.6}]
    }
    lay::pin D metal3 [expr {$xl-1.2}] [expr {$yd-0.3}] [expr {$xl-0.6}] [expr {$yd+0.3}] 1
    lay::pin G metal3 [expr {$xl-2.4}] [expr {$ygt-0.3}] [expr {$xl-1.8}] [expr {$ygt+0.3}] 2
    lay::pin S metal3 [expr {$xr+0.6}] [expr {$ys-0.3}] [expr {$xr+1.2}] [expr {$ys+0.3}] 3
    save $name
    set x0 [expr {min([lindex $ring 0], $xl-2.4)}]; set x1 [expr {max([lindex $ring 2], $xr+1.2)}]
    # sbox: the source strap (metal3) from the leftmost source strip to the right pad; h its height
    set sbox [list [expr {[tcl::mathfunc::min {*}$xsS]-0.15}] [expr {$ys-$hh}] [expr {$xr+1.2}] [expr {$ys+$hh}]]
    set dbox [list [expr {$xl-1.2}] [expr {$yd-$hh}] [expr {[tcl::mathfunc::max {*}$xsD]+0.15}] [expr {$yd+$hh}]]
    return [dict create pads $pads ring $ring bbox [list $x0 $bot $x1 $top] sbox $sbox dbox $dbox h $h decap $dcs]
}

# supply decap straps (issue 14, deliver 5/6: supply rejection after layout). A long-gate MOS decap (gate on
# the rail, drain/source/body on ground) fed from one end of the kit's gate bars (metal1 0.21 + metal2 0.29 um
# over the whole row: about 55 ohm end to end on 68 fingers of 5 um) and through one 0.6 um metal3 strap per
# side holds no rail in band: it must be fed along its whole length. Drawn here (cell coordinates):
#   gate: a 3 um metal3 strap over each gate bar (top and bottom), joined to the bar's metal2 by a via2 cut
#     every 0.5 um; at each gate stripe x a via stack 3..GL on both straps and a 6 um metal-GL stripe between
#     them over the device;
#   drain/source (one net): three 3 um metal3 straps across the fingers (at -yd, 0, +yd) with a column of five
#     via2 cuts on every strip (drains and sources alike); at each ground stripe x a via stack 3..SL on every
#     strap and a 6 um metal-SL stripe from the lowest to the highest strap;
#   gate and ground stripes alternate along the row (about 24 um a pair: 4.5-6 um between stripes, kit
#     TopMetal spacing 1.64/2.0 um); the parent extends each stripe straight down to its band on its own level.
# Stripes (not plates): the decaps sit in the spirals' columns, and no shape here is wider than 6 um (Slt.c).
# Returns dict: g / s (stripe centre x lists), wg ws (widths), gl sl (levels), gy0 sy0 (stripe bottoms),
#   ytop ybot (extent of the straps).
proc lay::decap_straps {xl xr ygt yd strips gl sl} {
    set sw 6.0
    # gate straps: 3 um tall, 1.4 um inside the bar's centre line, 1.6 um outside (over the kit ring)
    set gys [list [list [expr {$ygt-1.4}] [expr {$ygt+1.6}]] [list [expr {-$ygt-1.6}] [expr {-$ygt+1.4}]]]
    foreach gb $gys {
        lassign $gb a b
        lay::rect metal3 [expr {$xl-2.4}] $a $xr $b
    }
    foreach yc [list $ygt [expr {-$ygt}]] {
        for {set vx [expr {$xl+0.3}]} {$vx+0.2 <= $xr-0.3} {set vx [expr {$vx+0.5}]} {
            lay::rect via2 $vx [expr {$yc-0.1}] [expr {$vx+0.2}] [expr {$yc+0.1}]
        }
    }
    # drain/source straps: 3 um tall at -yd, 0, +yd (the kit strips' metal2 spans 80 % of the finger)
    set sys [list [expr {-$yd}] 0.0 $yd]
    foreach yc $sys {
        lay::rect metal3 [expr {$xl-1.2}] [expr {$yc-1.5}] [expr {$xr+1.2}] [expr {$yc+1.5}]
        foreach xx $strips {
            foreach dy {-1.0 -0.5 0.0 0.5 1.0} {
                set yy [expr {$yc+$dy}]
                lay::rect via2 [expr {$xx-0.1}] [expr {$yy-0.1}] [expr {$xx+0.1}] [expr {$yy+0.1}]
            }
        }
    }
    # stripes: np pairs (gate, ground) evenly over the row
    set np [expr {max(1, int(round(($xr-$xl)/24.0)))}]
    set p [expr {($xr-$xl)/double($np)}]
    set gx {}; set sx {}
    for {set k 0} {$k < $np} {incr k} {
        lappend gx [lay::s [expr {$xl + $p*($k+0.25)}]]
        lappend sx [lay::s [expr {$xl + $p*($k+0.75)}]]
    }
    set h [expr {$sw/2.0}]
    foreach x $gx {
        foreach gb $gys { lassign $gb a b; lay::via 3 $gl [expr {$x-$h}] $a [expr {$x+$h}] $b }
        lay::rect metal$gl [expr {$x-$h}] [lindex $gys 1 0] [expr {$x+$h}] [lindex $gys 0 1]
    }
    foreach x $sx {
        foreach yc $sys { lay::via 3 $sl [expr {$x-$h}] [expr {$yc-1.5}] [expr {$x+$h}] [expr {$yc+1.5}] }
        lay::rect metal$sl [expr {$x-$h}] [expr {-$yd-1.5}] [expr {$x+$h}] [expr {$yd+1.5}]
    }
    return [dict create g $gx s $sx wg $sw ws $sw gl $gl sl $sl gy0 [lindex $gys 1 0] sy0 [expr {-$yd-1.5}] \
                ytop [lindex $gys 0 1] ybot [lindex $gys 1 0]]
}

# antenna protection diode (issue 13; kit layout rules 7.1, Ant.b/e): an n+ Activ island in the
# p-substrate, 1.2 x 1.2 um (1.44 um2 > Ant.g 0.16 um2), contacted to metal1 and stacked to a metal3
# pad at its centre, inside its own closed p+ tap ring. The kit antenna deck counts any source/drain
# diffusion on a gate's net as the protection diode (antenna.drc: diode = nactiv_con + pactiv_con);
# the junction is reverse biased on every net it is used on (gate nets at or above ground).
# Returns the pad centre and the ring box.
proc lay::antdiode {cx cy} {
    lay::rect ndiff [expr {$cx-0.6}] [expr {$cy-0.6}] [expr {$cx+0.6}] [expr {$cy+0.6}]
    foreach dx {-0.3 0.3} { foreach dy {-0.3 0.3} {
        lay::rect ndiffc [expr {$cx+$dx-0.08}] [expr {$cy+$dy-0.08}] [expr {$cx+$dx+0.08}] [expr {$cy+$dy+0.08}]
    } }
    lay::rect metal1 [expr {$cx-0.5}] [expr {$cy-0.5}] [expr {$cx+0.5}] [expr {$cy+0.5}]
    lay::via 1 3 [expr {$cx-0.3}] [expr {$cy-0.3}] [expr {$cx+0.3}] [expr {$cy+0.3}]
    lay::ring [expr {$cx-2.2}] [expr {$cy-2.2}] [expr {$cx+2.2}] [expr {$cy+2.2}] 0.5
    return [dict create pad [list $cx $cy] ring [list [expr {$cx-2.2}] [expr {$cy-2.2}] [expr {$cx+2.2}] [expr {$cy+2.2}]]]
}
