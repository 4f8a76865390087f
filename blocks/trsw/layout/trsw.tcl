# trsw.tcl -- Magic Tcl generator of the T/R switch (cell trsw) from its xschem netlist
# (build/trsw/sch/trsw.spice, every size read from it). Run inside Magic with the kit magicrc;
# parameters through env(LAYOUT_ARGS): -outdir DIR -sch NETLIST ?-fault none|gate_vss?
#   -fault gate_vss: planted fault, the RX shunt's gate pad routed to the vss track (LVS must fail).
# Floorplan (the LNA generator's method, blocks/lna/layout/lna_core.tcl):
#   bottom row : the devices in netlist order (= the order of blocks/trsw/sch/trsw.sch): RF devices in
#                signal order, each arm's bias resistors (kit rhigh) beside it (short high-impedance
#                nets), the rppd cells between the RF devices they join, the control CMOS at the end;
#                each sg13_lv_nmos whose body is an isolbox's p-well inside its own isolated p-well
#                (Magic dnwell + n-well ring with n+ tap, 1 um clear of the device's p+ ring)
#   channel    : one metal3 track per net above the row (1.0 um wide, 2.2 um pitch)
#   every device terminal is a metal3 pad; a metal4 riser goes up to its net's track (via3 at both
#   ends). External pins: the port tracks carry their labels at the channel's left end.
#   a closed p+ substrate ring around everything, tied to the vss track.
# The isolbox sizes are the drawn nBuLay boxes; the generator stops when a box differs from the
# schematic's isolbox l x w (the LVS would flag the area). Writes DIR/trsw.mag, DIR/trsw_magic.gds,
# DIR/isoboxes.txt (name l w of every drawn box).
set root [file normalize [file dirname [info script]]/../../..]
source $root/blocks/lna/layout/lib.tcl
array set P {-outdir . -sch "" -fault none -bandx 1.9 -dcl metal3 -dcw 1.0 -pb 0.0 -hzl metal3 -hzw 1.0}
array set P $env(LAYOUT_ARGS)
cd $P(-outdir)
units microns
snap internal
set top trsw
proc num {v} {
    set v [string tolower $v]
    array set sfx {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {[regexp {^([-+0-9.e]+)(meg|[fpnumkg])?$} $v -> a s]} {
        if {$s ne ""} { return [expr {$a*$sfx($s)}] }
        return [expr {double($a)}]
    }
    error "bad number $v"
}
# ---------------- schematic
set fh [open $P(-sch)]; set t [read $fh]; close $fh
regsub -all {\n\+} $t { } t
set devs {}; set ports {}; set in 0
foreach line [split $t \n] {
    set line [string trim $line]
    if {[regexp -nocase {^\.subckt\s+trsw\s+(.*)$} $line -> ps]} { set ports $ps; set in 1; continue }
    if {[regexp -nocase {^\.ends} $line]} { set in 0; continue }
    if {!$in || ![regexp {^[Xx]} $line]} continue
    set toks [regexp -all -inline {\S+} $line]
    set pars {}; set nodes {}
    foreach tk [lrange $toks 1 end] {
        if {[regexp {^(\w+)=(\S+)$} $tk -> k v]} { dict set pars $k $v } else { lappend nodes $tk }
    }
    set model [lindex $nodes end]; set nodes [lrange $nodes 0 end-1]
    lappend devs [list [string range [lindex $toks 0] 1 end] $model $nodes $pars]
}
if {![llength $devs]} { puts "trsw: ERROR no devices read from $P(-sch)"; exit 1 }
# isolated p-wells: body net -> {name l w nwell-net}
array set iso {}
foreach d $devs {
    lassign $d name model nodes pars
    if {$model eq "isolbox"} {
        set iso([lindex $nodes 0]) [list $name [expr {[num [dict get $pars l]]*1e6}] [expr {[num [dict get $pars w]]*1e6}] [lindex $nodes 1]]
    }
}
# nets that non-RF elements (bias resistors, control CMOS) reach through the channel
set chnets {}
foreach d $devs {
    lassign $d name model nodes pars
    if {$model in {isolbox rppd}} continue
    if {$model eq "sg13_lv_nmos" && [num [dict get $pars w]] >= 19e-6} continue
    foreach n [lrange $nodes 0 [expr {$model in {rhigh} ? 1 : 3}]] { if {$n ni $chnets} { lappend chnets $n } }
}
# ---------------- device cells
set pads {}
proc addpad {net x y} { global pads curmodel; lappend pads [list $net $x $y $curmodel] }
foreach d $devs {
    lassign $d name model nodes pars
    if {$model in {sg13_lv_nmos sg13_lv_pmos}} {
        set w [expr {[num [dict get $pars w]]*1e6}]; set l [expr {[num [dict get $pars l]]*1e6}]
        set ng [dict get $pars ng]
        # wide RF devices: cells of at most 20 fingers side by side (KLayout LVS merges them into one W)
        set m 1
        while {$ng/$m > 20 && $ng % ($m*2) == 0} { set m [expr {$m*2}] }
        set mos($name) [lay::mos_cell ${top}_$name $model [expr {$w/$m}] [expr {$ng/$m}] $m $l]
    }
}
# x of every drain (D) and source (S) strip of a device cell: its strap via2 cuts (cell file, 0.01 um
# units), drain straps at y > 0, source at y < 0; the gate pad's via2 (y beyond the strips) left out
proc strap_x {cell} {
    set fh [open $cell.mag]; set t [read $fh]; close $fh
    set out [dict create D {} S {}]
    set in 0
    foreach l [split $t \n] {
        if {[string match "<< *" $l]} { set in [expr {$l eq "<< via2 >>"}]; continue }
        if {$in && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d]} {
            set xc [expr {($a+$c)/200.0}]; set yc [expr {($b+$d)/200.0}]
            if {abs(abs($yc)-1.25) < 0.06} { dict lappend out [expr {$yc > 0 ? "D" : "S"}] $xc }
        }
    }
    return $out
}
# kit resistor (rhigh/rppd) at (x, y = lower edge of its p+ ring); returns head boxes R1 R2 and ring
proc res {type w l x y id} {
    set cd [lay::gen $type [list w $w l $l]]
    set m [lay::mag_read $cd]
    set y [expr {$y - [lindex [dict get $m bbox psubdiff] 1]}]
    lay::place $cd $x $y $id
    set out [dict create ring [lay::shift [dict get $m bbox psubdiff] $x $y]]
    foreach lb [dict get $m labels] {
        lassign $lb n lx ly
        if {$n in {R1 R2}} {
            set hw [expr {max(0.43, $w/2.0 - 0.1)}]
            dict set out $n [list [expr {$x+$lx-$hw}] [expr {$y+$ly-0.3}] [expr {$x+$lx+$hw}] [expr {$y+$ly+0.3}]]
            # CntB.h1 (kit deck): metal1 must enclose the head's contact bar (w - 0.14 wide) by 0.05 um;
            # the kit generator leaves 0.025 (as for the LNA's rppd, blocks/lna/layout/lib.tcl). rhigh:
            # 0.3 um half width keeps 0.18 um (M1.b) to its ring's metal1
            set hm [expr {$type eq "rhigh" ? 0.3 : max(0.48, $w/2.0 - 0.02)}]
            lay::rect metal1 [expr {$x+$lx-$hm}] [expr {$y+$ly-0.18}] [expr {$x+$lx+$hm}] [expr {$y+$ly+0.18}]
        }
    }
    return $out
}
load $top
edit
set gap 5.0
set x 0.0
set ymax 0.0
set isolog {}
set bad 0
set rfdevs {}
foreach d $devs {
    lassign $d name model nodes pars
    set curmodel $model
    switch -- $model {
        sg13_lv_nmos - sg13_lv_pmos {
            set info $mos($name)
            lassign [dict get $info bbox] b0 b1 b2 b3
            lassign [dict get $info ring] r0 r1 r2 r3
            lassign $nodes nd ng_ ns nb
            set isolated [expr {$model eq "sg13_lv_nmos" && [info exists iso($nb)]}]
            # body pad of an nmos: metal1 stub on the top band of its p+ ring, stacked to metal3
            # (0.9 um above the ring); the isolated well's n-well ring starts above it
            set extra_top [expr {$model eq "sg13_lv_nmos" ? 1.2 : 0.0}]
            if {$isolated} {
                lassign $iso($nb) iname il iw inw
                # n-well ring 1.2 um wide, its inner edge >= 0.95 um from the cell (pads included)
                set needx [expr {($b2-$b0) + 2*(0.95+1.2)}]
                set needy [expr {($r3+$extra_top-$b1) + 2*(0.95+1.2)}]
                if {$needx > $il + 1e-6 || $needy > $iw + 1e-6} {
                    puts "trsw: ERROR isolbox $iname: the device needs [format %.2f $needx] x [format %.2f $needy] um, schematic l x w = $il x $iw"
                    incr bad
                    set il [expr {max($il,$needx)}]; set iw [expr {max($iw,$needy)}]
                }
                set ox0 $x; set oy0 0.0; set ox1 [expr {$x+$il}]; set oy1 $iw
                # device centred in the box
                set cx [expr {($ox0+$ox1)/2.0 - ($b0+$b2)/2.0}]
                set cy [expr {($oy0+$oy1)/2.0 - ($b1+$r3+$extra_top)/2.0}]
                lappend isolog [list $iname [format %.3f $il] [format %.3f $iw]]
            } else {
                set cx [expr {$x - $b0}]; set cy [expr {-$b1}]
                set ox1 [expr {$cx + $b2}]; set oy1 [expr {$cy+$r3+$extra_top}]
            }
            lay::place ${top}_$name $cx $cy $name
            if {$model eq "sg13_lv_nmos" && [num [dict get $pars w]] >= 19e-6} {
                # RF device: its drain and source straps (metal3, device cell) in top coordinates
                # 5 um fingers (every RF device here): the cell's drain metal2 runs y = 0.32..2.265 um
                # on each drain strip (source mirrored); the cell puts one via2 per strip at the strap
                # (y = +-1.25). Two more via2 per strip (y 0.40-0.60 and 1.95-2.15) and the metal3 strap
                # widened to 0.35..2.20 cut the per-finger via2 from 9 to 3 ohm (kit extract tech)
                set wfin [expr {[num [dict get $pars w]]*1e6/[dict get $pars ng]}]
                set xs [strap_x ${top}_$name]
                foreach {k net bk} [list D $nd dbox S $ns sbox] {
                    lassign [dict get $info $bk] q0 q1 q2 q3
                    set sg [expr {$k eq "D" ? 1 : -1}]
                    if {abs($wfin-5.0) < 1e-6 && [llength [dict get $xs $k]]} {
                        foreach xx [dict get $xs $k] {
                            foreach {ya yb} {0.40 0.60 1.95 2.15} {
                                lay::rect via2 [expr {$cx+$xx-0.1}] [expr {$cy+$sg*$ya}] [expr {$cx+$xx+0.1}] [expr {$cy+$sg*$yb}]
                            }
                        }
                        if {$k eq "D"} { set q1 0.35; set q3 2.20 } else { set q1 -2.20; set q3 -0.35 }
                        lay::rect metal3 [expr {$cx+$q0}] [expr {$cy+$q1}] [expr {$cx+$q2}] [expr {$cy+$q3}]
                    } else {
                        puts "trsw: ERROR $name: finger [format %.2f $wfin] um, strap via2 not found"; incr bad
                    }
                    set rfterm($name,$k) [list $net [expr {$cx+$q0}] [expr {$cy+$q1}] [expr {$cx+$q2}] [expr {$cy+$q3}]]
                }
                lappend rfdevs $name
            }
            set isrf [expr {$model eq "sg13_lv_nmos" && [num [dict get $pars w]] >= 19e-6}]
            foreach {k net} [list D $nd G $ng_ S $ns] {
                if {$P(-fault) eq "gate_vss" && $name eq "MSH" && $k eq "G"} { set net vss; puts "trsw: PLANTED FAULT MSH gate on vss" }
                # RF drains and sources are joined by the RF routing below (metal5 / TopMetal1), not
                # through the channel (its single-via risers and long tracks: resistance and coupling);
                # only the shunt's ground (vss) also goes to the channel
                # (a net that other devices reach through the channel, e.g. m and nb1 with their 20 kohm
                # DC returns, keeps one riser from its first RF terminal: DC only)
                if {$isrf && $k in {D S}} {
                    if {$net ni $chnets || [info exists chanpad($net)]} continue
                    set chanpad($net) 1
                }
                lassign [dict get $info pads $k] px py
                addpad $net [expr {$cx+$px}] [expr {$cy+$py}]
            }
            if {$model eq "sg13_lv_pmos"} {
                lassign [dict get $info pads B] px py
                addpad $nb [expr {$cx+$px}] [expr {$cy+$py}]
            } else {
                set bx [expr {$cx + ($r0+$r2)/2.0}]
                set by0 [expr {$cy + $r3 + 0.3}]
                lay::rect metal1 [expr {$bx-0.3}] [expr {$cy+$r3-0.23}] [expr {$bx+0.3}] [expr {$by0+0.6}]
                lay::via 1 3 [expr {$bx-0.3}] $by0 [expr {$bx+0.3}] [expr {$by0+0.6}]
                addpad $nb $bx [expr {$by0+0.3}]
            }
            if {$isolated} {
                set nw 1.2
                set ix0 [expr {$ox0+$nw}]; set iy0 [expr {$oy0+$nw}]; set ix1 [expr {$ox1-$nw}]; set iy1 [expr {$oy1-$nw}]
                foreach {a b c e} [list $ox0 $oy0 $ox1 $iy0  $ox0 $iy1 $ox1 $oy1  $ox0 $oy0 $ix0 $oy1  $ix1 $oy0 $ox1 $oy1] {
                    lay::rect nwell $a $b $c $e
                }
                # n+ tap band (0.5 wide) in the ring centre; contacts on the bottom and top bands
                set t0 [expr {($nw-0.5)/2.0}]
                foreach {a b c e} [list [expr {$ox0+$t0}] [expr {$oy0+$t0}] [expr {$ox1-$t0}] [expr {$oy0+$t0+0.5}] \
                                       [expr {$ox0+$t0}] [expr {$oy1-$t0-0.5}] [expr {$ox1-$t0}] [expr {$oy1-$t0}] \
                                       [expr {$ox0+$t0}] [expr {$oy0+$t0}] [expr {$ox0+$t0+0.5}] [expr {$oy1-$t0}] \
                                       [expr {$ox1-$t0-0.5}] [expr {$oy0+$t0}] [expr {$ox1-$t0}] [expr {$oy1-$t0}]] {
                    lay::rect nsubdiff $a $b $c $e
                    lay::rect metal1 $a $b $c $e
                }
                foreach {a b c e} [list [expr {$ox0+$t0+0.17}] [expr {$oy0+$t0+0.17}] [expr {$ox1-$t0-0.17}] [expr {$oy0+$t0+0.33}] \
                                       [expr {$ox0+$t0+0.17}] [expr {$oy1-$t0-0.33}] [expr {$ox1-$t0-0.17}] [expr {$oy1-$t0-0.17}]] {
                    lay::rect nsubdiffcont $a $b $c $e
                }
                lay::rect dnwell $ox0 $oy0 $ox1 $oy1
                # n-well pad: metal1 stub up from the top band's right end, stacked to metal3
                set wx [expr {$ox1 - $t0 - 0.25}]
                lay::rect metal1 [expr {$wx-0.3}] [expr {$oy1-$t0-0.5}] [expr {$wx+0.3}] [expr {$oy1+1.2}]
                lay::via 1 3 [expr {$wx-0.3}] [expr {$oy1+0.6}] [expr {$wx+0.3}] [expr {$oy1+1.2}]
                addpad $inw $wx [expr {$oy1+0.9}]
                set oy1 [expr {$oy1+1.2}]
            }
            set ymax [expr {max($ymax, $oy1)}]
            set x [expr {$ox1 + $gap}]
        }
        rhigh - rppd {
            set w [expr {[num [dict get $pars w]]*1e6}]; set l [expr {[num [dict get $pars l]]*1e6}]
            lassign $nodes n1 n2
            set hw [expr {max(2.5, $w/2.0 + 1.0)}]
            set Rx [expr {$x + $hw}]
            set R [res $model $w $l $Rx 0.0 $name]
            if {$model eq "rppd"} { set rfres($name) [list $n1 [dict get $R R1] $n2 [dict get $R R2] $Rx] }
            foreach {hb net dx} [list [dict get $R R1] $n1 1.5 [dict get $R R2] $n2 -1.5] {
                lassign $hb h0 h1 h2 h3
                lay::via 2 3 $h0 $h1 $h2 $h3
                set px [expr {$Rx + $dx}]
                lay::rect metal3 [expr {min($px,($h0+$h2)/2.0)-0.3}] $h1 [expr {max($px,($h0+$h2)/2.0)+0.3}] $h3
                # an rppd (RF: the bypass arm RBY, the bypass shunt leg RBS): its heads join the RF
                # routing below; only a head on vss (RBS's ground end) goes to the channel
                if {$model eq "rppd" && $net ne "vss"} continue
                addpad $net $px [expr {($h1+$h3)/2.0}]
            }
            set ymax [expr {max($ymax, [lindex [dict get $R ring] 3])}]
            set x [expr {$Rx + $hw + $gap}]
        }
        isolbox { }
        default { puts "trsw: ERROR unknown model $model ($name)"; incr bad }
    }
}
# antenna protection (kit rules Ant.b): the control inputs txen and bypen run the full channel length
# to their left-end pins and reach only the small gates of the control CMOS; an n+ diode on each
# (lay::antdiode, the LNA's protection) -- without them the gate-divider tracks added in issue 16
# (gx, gd1..gd5) lengthened the channel enough for Ant.b on both (3 gates, every metal level)
foreach n {txen bypen} {
    set A [lay::antdiode [expr {$x + 2.2}] 2.2]
    lassign [dict get $A pad] px py
    addpad $n $px $py
    set ymax [expr {max($ymax, 4.4)}]
    set x [expr {$x + 4.4 + $gap}]
}
set fh [open isoboxes.txt w]; foreach i $isolog { puts $fh $i }; close $fh
# ---------------- RF routing (issue 16 post-layout fix)
# The channel alone (a single via3 at each terminal pad, a 0.6 um metal4 riser, a 1 um metal3 track)
# put about 17 ohm in series with every RF terminal: 82 ohm on the RX path (antenna -> rx) after
# extraction with wire R kept (docs/trsw.md, post-layout). Now every RF device strap (metal3) carries
# a metal4 plate (via3 row along the strap) and a metal5 band (via4 row), the band widened away from
# the device's other strap; neighbours in the row that share a net (source of one = drain of the
# next) are bridged on metal5 across the gap; groups of one net that are not neighbours (the antenna
# at MBY1) are joined by a TopMetal1 run (TopVia1 landings); a device's source feeding the next
# rppd head (nb) gets a metal5 plate onto the head (via3/via4 over the head). The RF ports (tx ant
# rx lout) are pinned at the device level (metal5 / metal3), no longer at the channel's left end.
set rfports {tx ant rx lout rxout vss}
set m5box {}
set m4x {}
proc m5 {x0 y0 x1 y1 net} { global m5box; lay::rect metal5 $x0 $y0 $x1 $y1; lappend m5box [list $x0 $y0 $x1 $y1 $net] }
set bandx $P(-bandx)
foreach name $rfdevs {
    foreach k {D S} {
        lassign $rfterm($name,$k) net q0 q1 q2 q3
        # via rows on the strap proper (the terminal pad's own via3 stays 0.4 um clear)
        if {$k eq "D"} { set v0 [expr {$q0+0.7}]; set v1 $q2 } else { set v0 $q0; set v1 [expr {$q2-0.7}] }
        # metal4 plate, metal5 band and their via rows pulled back by -pb from the edge facing the
        # device's other strap (drain-source coupling on metal4/metal5, docs/trsw.md)
        if {$k eq "D"} { set q1 [expr {$q1+$P(-pb)}] } else { set q3 [expr {$q3-$P(-pb)}] }
        lay::via 3 4 $v0 $q1 $v1 $q3
        lay::via 4 5 $v0 $q1 $v1 $q3
        lay::rect metal4 $q0 $q1 $q2 $q3
        set rfplate($name,$k) [list $q0 $q1 $q2 $q3]
        if {$k eq "D"} { m5 $q0 $q1 $q2 [expr {$q3+$bandx}] $net } else { m5 $q0 [expr {$q1-$bandx}] $q2 $q3 $net }
        set band($name,$k) [lindex $m5box end]
    }
}
set grp {}
for {set i 0} {$i < [llength $rfdevs]} {incr i} {
    set a [lindex $rfdevs $i]
    set netS [lindex $rfterm($a,S) 0]
    set b [lindex $rfdevs [expr {$i+1}]]
    if {$b ne "" && [lindex $rfterm($b,D) 0] eq $netS} {
        lassign $band($a,S) a0 a1 a2 a3; lassign $band($b,D) b0 b1 b2 b3
        set x0 [expr {$a2+0.6}]; set x1 [expr {$b0-0.6}]
        if {$x1 - $x0 < 3.0} { puts "trsw: ERROR bridge $a-$b: gap [format %.2f [expr {$x1-$x0}]] um"; incr bad }
        m5 $a2 $a1 $x0 $a3 $netS; m5 $x1 $b1 $b0 $b3 $netS
        m5 $x0 [expr {min($a1,$b1)}] $x1 [expr {max($a3,$b3)}] $netS
        set lx [expr {($x0+$x1)/2.0}]; set ly [expr {(max($a1,$b1)+min($a3,$b3))/2.0}]
        dict lappend grp $netS [list $lx $ly "$a.S-$b.D" [list $x0 [expr {min($a1,$b1)}] $x1 [expr {max($a3,$b3)}]]]
        if {$netS ni $ports} { lay::bx [expr {$lx-0.5}] [expr {$ly-0.5}] [expr {$lx+0.5}] [expr {$ly+0.5}]; label $netS c metal5 }
        set bridged($a,S) 1; set bridged($b,D) 1
    }
}
foreach name $rfdevs {
    foreach k {D S} {
        if {[info exists bridged($name,$k)]} continue
        lassign $band($name,$k) q0 q1 q2 q3 net
        if {$net ni {ant tx rx lout}} continue
        # a landing beside the band, outside the device: 3.2 um wide, 3.0 um tall
        if {$k eq "D"} { set x1 $q0; set x0 [expr {$q0-3.2}] } else { set x0 $q2; set x1 [expr {$q2+3.2}] }
        set y0 [expr {$k eq "D" ? $q1 : $q3-3.0}]; set y1 [expr {$y0+3.0}]
        m5 $x0 $y0 $x1 $y1 $net
        dict lappend grp $net [list [expr {($x0+$x1)/2.0}] [expr {($y0+$y1)/2.0}] "$name.$k" [list $x0 $y0 $x1 $y1]]
    }
}
# groups of one net joined on TopMetal1 (3 um run at the first group's landing height)
dict for {net gl} $grp {
    if {[llength $gl] < 2} continue
    set g0 [lindex $gl 0]
    set ty0 [lindex $g0 1]
    foreach g $gl {
        lassign $g lx ly
        lassign [lindex $g 3] p0 p1 p2 p3
        # the landing's metal5 reaches the run's height (it lies outside every device band)
        if {$ty0-1.5 < $p1 - 1e-6 || $ty0+1.5 > $p3 + 1e-6} { m5 $p0 [expr {min($p1,$ty0-1.5)}] $p2 [expr {max($p3,$ty0+1.5)}] $net }
        lay::via 5 6 [expr {$lx-1.5}] [expr {$ty0-1.5}] [expr {$lx+1.5}] [expr {$ty0+1.5}]
    }
    set xs [lmap g $gl {lindex $g 0}]
    lay::rect metal6 [expr {[tcl::mathfunc::min {*}$xs]-1.5}] [expr {$ty0-1.5}] [expr {[tcl::mathfunc::max {*}$xs]+1.5}] [expr {$ty0+1.5}]
    puts "trsw: $net groups [lmap g $gl {lindex $g 2}] joined on TopMetal1"
}
# a device source feeding an rppd head (next in the row): metal5 plate from the band onto the head
foreach r [array names rfres] {
    if {[string match *,* $r]} continue
    lassign $rfres($r) n1 h1 n2 h2 Rx
    foreach name $rfdevs {
        if {[lindex $rfterm($name,S) 0] ne $n1 || [info exists bridged($name,S)]} continue
        lassign $h1 h0 hy0 hx1 hy1
        # via3/via4 over the head, clear of the other head's metal4 riser (at Rx - 1.5, 0.6 wide)
        if {$Rx-2.35 - $h0 >= 0.5} { lay::via 3 5 $h0 $hy0 [expr {$Rx-2.35}] $hy1 }
        lay::via 3 5 [expr {$Rx-0.65}] $hy0 $hx1 $hy1
        lassign $band($name,S) a0 a1 a2 a3
        if {$h0 < $a2 + 1.0} { puts "trsw: ERROR $r head left of $name"; incr bad }
        m5 $a2 [expr {min($a1,$hy0)}] $hx1 [expr {max($a3,$hy1)}] $n1
        set bridged($name,S) 1
        set rfres($r,joined) 1
        lay::bx [expr {$a2-0.7}] [expr {($a1+$a3)/2.0-0.3}] [expr {$a2-0.1}] [expr {($a1+$a3)/2.0+0.3}]; label $n1 c metal5
        puts "trsw: $name.S -> $r head ($n1) on metal5: head [lmap v $h1 {format %.2f $v}], other head [lmap v $h2 {format %.2f $v}], band [lmap v $band($name,S) {expr {[string is double $v] ? [format %.2f $v] : $v}}]"
    }
    # the second head feeding the next RF device's source (RBY -> the output switch MSO's rxout
    # side): a metal4 bar along the head (via3 row over it) to the source strap's left end, with a
    # riser inside the device onto the strap's metal4 plate (below its gate bar: clear of the gate riser)
    foreach name $rfdevs {
        if {[lindex $rfterm($name,S) 0] ne $n2 || $n2 eq "vss"} continue
        lassign $h2 g0 gy0 gx1 gy1
        lassign $rfplate($name,S) q0 q1 q2 q3
        if {$q0 < $gx1 + 3.0} { puts "trsw: ERROR $r second head too close to $name"; incr bad }
        lay::via 3 4 [expr {$g0+0.3}] $gy0 [expr {$gx1-0.3}] $gy1
        set yb0 [expr {min($gy0,$q1)}]; set yb1 [expr {max($gy1,$q3)}]
        lay::rect metal4 [expr {$g0+0.3}] $gy0 [expr {$q0+1.0}] $gy1
        lay::rect metal4 $q0 $yb0 [expr {$q0+1.0}] $yb1
        lappend m4x [list [expr {$g0+0.3}] $gy0 [expr {$q0+1.0}] $gy1 $n2 "$r head 2 -> $name.S bar"]
        lappend m4x [list $q0 $yb0 [expr {$q0+1.0}] $yb1 $n2 "$r head 2 -> $name.S riser"]
        set rfres($r,joined2) 1
        puts "trsw: $r head 2 ($n2) -> $name.S on metal4: head [lmap v $h2 {format %.2f $v}], strap [lmap v [lrange $rfterm($name,S) 1 end] {format %.2f $v}]"
    }
}
foreach r [array names rfres] { if {![string match *,* $r] && ![info exists rfres($r,joined)]} { puts "trsw: ERROR rppd $r: its first head is not joined to a device source"; incr bad } }
foreach r [array names rfres] {
    if {[string match *,* $r] || [lindex $rfres($r) 2] eq "vss" || [info exists rfres($r,joined2)]} continue
    puts "trsw: ERROR rppd $r: its second head ([lindex $rfres($r) 2]) is not joined to a device source"; incr bad
}
# every RF device terminal (drain/source) off the channel must be joined: bridged, or on a landing of
# a TopMetal1 group, or a port landing (tx)
foreach name $rfdevs {
    foreach k {D S} {
        set net [lindex $rfterm($name,$k) 0]
        if {$net eq "vss" || [info exists bridged($name,$k)]} continue
        set ok 0
        if {[dict exists $grp $net]} { foreach g [dict get $grp $net] { if {[lindex $g 2] eq "$name.$k"} { set ok 1 } } }
        if {!$ok} { puts "trsw: ERROR RF terminal $name.$k ($net) not routed"; incr bad }
    }
}
# metal5 spacing among different nets (0.21 um, M5.b)
for {set a 0} {$a < [llength $m5box]} {incr a} {
    for {set b [expr {$a+1}]} {$b < [llength $m5box]} {incr b} {
        set ra [lindex $m5box $a]; set rb [lindex $m5box $b]
        if {[lindex $ra 4] eq [lindex $rb 4]} continue
        lassign $ra a0 a1 a2 a3; lassign $rb b0 b1 b2 b3
        set gx [expr {max($b0-$a2, $a0-$b2)}]; set gy [expr {max($b1-$a3, $a1-$b3)}]
        if {max($gx,$gy) < 0.21 - 1e-6} { puts "trsw: ERROR metal5 [lindex $ra 4]/[lindex $rb 4] gap [format %.3f [expr {max($gx,$gy)}]]"; incr bad }
    }
}
# RF port pins: tx on MTX's drain landing, lout on MSO's drain landing, ant, rx and rxout on their bridges
foreach p {tx ant rx lout rxout} {
    if {![dict exists $grp $p]} { puts "trsw: ERROR no RF landing for port $p"; incr bad; continue }
    lassign [lindex [dict get $grp $p] 0] lx ly
    set rfpin($p) [list metal5 [expr {$lx-0.5}] [expr {$ly-0.5}] [expr {$lx+0.5}] [expr {$ly+0.5}]]
}
# the ground pin at the shunt's source band (the RF ground of the isolation path; the substrate ring,
# the bias resistors and the control reach it through the channel's vss track and that device's riser)
foreach name $rfdevs {
    if {[lindex $rfterm($name,S) 0] eq "vss" && ![info exists rfpin(vss)]} {
        lassign $band($name,S) q0 q1 q2 q3
        set rfpin(vss) [list metal5 [expr {($q0+$q2)/2.0-0.5}] [expr {($q1+$q3)/2.0-0.5}] [expr {($q0+$q2)/2.0+0.5}] [expr {($q1+$q3)/2.0+0.5}]]
    }
}
if {![info exists rfpin(vss)]} { puts "trsw: ERROR no RF device source on vss for the ground pin"; incr bad }
# ---------------- channel: one metal3 track per net
# Tried and dropped: RF nets on the lowest tracks and on metal5 (RX S11 -9.52 against -9.50 dB
# post-layout: the RF nets' capacitance is mostly drain-source coupling inside the devices, not track
# capacitance; and the reordered tracks failed the kit's antenna rules Ant.b on the control nets)
set nets $ports
foreach pd $pads { if {[lindex $pd 0] ni $nets} { lappend nets [lindex $pd 0] } }
foreach n $nets { set trl($n) metal3; set tw($n) 1.0 }
# RF nets that reach the channel for DC only (m, nb1: their 20 kohm returns): their track's
# capacitance loads the RF node directly
foreach n [array names chanpad] { if {$n ne "vss"} { set trl($n) $P(-dcl); set tw($n) $P(-dcw) } }
# high-impedance bias nets on the RF devices' side of their 20 kohm resistors (gates, isolated bodies,
# deep n-wells): their track capacitance to the substrate loads the RF path through the devices' own
# gate and junction capacitance (docs/trsw.md, bypass S11 after layout): layer -hzl, width -hzw
foreach d $devs {
    lassign $d name model nodes pars
    if {$model ne "sg13_lv_nmos" || [num [dict get $pars w]] < 19e-6} continue
    set hz [list [lindex $nodes 1]]
    set b [lindex $nodes 3]
    if {$b ne "vss"} { lappend hz $b }
    if {[info exists iso($b)]} { lappend hz [lindex $iso($b) 3] }
    foreach n $hz { if {[info exists trl($n)]} { set trl($n) $P(-hzl); set tw($n) $P(-hzw) } }
}
set ch0 [expr {$ymax + 4.0}]
set tpitch 2.2
set i 0
foreach n $nets { set ty($n) [expr {$ch0 + $i*$tpitch}]; incr i }
foreach n $nets { set tx0($n) 1e9; set tx1($n) -1e9 }
set m4 $m4x
foreach pd $pads {
    lassign $pd n px py
    lay::rect via3 [expr {$px-0.1}] [expr {$py-0.1}] [expr {$px+0.1}] [expr {$py+0.1}]
    lay::rect metal4 [expr {$px-0.3}] [expr {$py-0.3}] [expr {$px+0.3}] [expr {$ty($n)+0.5}]
    lay::via 3 4 [expr {$px-0.5}] [expr {$ty($n)-0.5}] [expr {$px+0.5}] [expr {$ty($n)+0.5}]
    if {$trl($n) eq "metal5"} { lay::via 4 5 [expr {$px-0.5}] [expr {$ty($n)-0.5}] [expr {$px+0.5}] [expr {$ty($n)+0.5}] }
    set tx0($n) [expr {min($tx0($n),$px)}]; set tx1($n) [expr {max($tx1($n),$px)}]
    lappend m4 [list [expr {$px-0.3}] [expr {$py-0.3}] [expr {$px+0.3}] [expr {$ty($n)+0.5}] $n "riser $n x=$px"]
    lappend m4 [list [expr {$px-0.5}] [expr {$ty($n)-0.5}] [expr {$px+0.5}] [expr {$ty($n)+0.5}] $n "track pad $n x=$px"]
}
proc m4gap {a b} {
    lassign $a a0 a1 a2 a3; lassign $b b0 b1 b2 b3
    set gx [expr {max($b0-$a2, $a0-$b2)}]; set gy [expr {max($b1-$a3, $a1-$b3)}]
    if {$gx < 0 && $gy < 0} { return -1 }
    if {$gx >= 0 && $gy >= 0} { return [expr {hypot($gx,$gy)}] }
    return [expr {max($gx,$gy)}]
}
for {set a 0} {$a < [llength $m4]} {incr a} {
    set ra [lindex $m4 $a]
    for {set b [expr {$a+1}]} {$b < [llength $m4]} {incr b} {
        set rb [lindex $m4 $b]
        set g [m4gap $ra $rb]
        if {[lindex $ra 4] eq [lindex $rb 4]} {
            if {$g >= 0 && $g < 0.21 - 1e-6} {
                lassign $ra a0 a1 a2 a3; lassign $rb b0 b1 b2 b3
                lay::rect metal4 [expr {min($a0,$b0)}] [expr {min($a1,$b1)}] [expr {max($a2,$b2)}] [expr {max($a3,$b3)}]
            }
            continue
        }
        if {$g < 0.21 - 1e-6} {
            puts "trsw: ERROR metal4 [expr {$g < 0 ? {short} : [format {gap %.3f um} $g]}]: [lindex $ra 5] / [lindex $rb 5]"; incr bad
        }
    }
}
# substrate ring around everything, tied to the vss track
select top cell
lassign [box values] bx0 by0 bx1 by1
set sc [expr {[cif scale out]*1.0}]
set xleft -6.0
set sx0 [expr {$xleft - 3.0}]; set sy0 -4.0
set sx1 [expr {$x + 1.0}]
set sy1 [expr {$ch0 + ([llength $nets]-1)*$tpitch + 3.0}]
lay::ring $sx0 $sy0 $sx1 $sy1 0.6
set vx [expr {$sx1 - 0.3}]
lay::via 1 3 [expr {$vx-0.3}] [expr {$ty(vss)-0.5}] [expr {$vx+0.3}] [expr {$ty(vss)+0.5}]
set tx1(vss) [expr {max($tx1(vss), $vx)}]
# tracks; port tracks run to the left end and carry the labels
set k 0
foreach n $nets {
    set a $tx0($n); set b $tx1($n)
    if {$n in $ports && $n ni $rfports} { set a $xleft }
    if {$a > $b} { continue }
    lay::rect $trl($n) [expr {$a-0.5}] [expr {$ty($n)-$tw($n)/2.0}] [expr {$b+0.5}] [expr {$ty($n)+$tw($n)/2.0}]
    if {$n in $ports && $n ni $rfports} {
        incr k
        lay::pin $n $trl($n) [expr {$a-0.5}] [expr {$ty($n)-0.5}] [expr {$a+0.5}] [expr {$ty($n)+0.5}] [expr {[lsearch $ports $n]+1}]
    }
}
foreach n $rfports {
    lassign $rfpin($n) ly p0 p1 p2 p3
    lay::pin $n $ly $p0 $p1 $p2 $p3 [expr {[lsearch $ports $n]+1}]
}
# internal nets named by a label on one of their pads (Magic's extraction then keeps the schematic's
# names, which the post-layout netlist needs for the isolbox devices Magic cannot extract). A MOS pad
# first: pex_post.tcl attaches the isolbox (the isolated well's junctions) at the labelled node, which
# must be the device's body / n-well pad, not the far end of a track at its bias resistor
set mpads [concat [lsearch -all -inline -regexp $pads {sg13_lv_[np]mos$}] [lsearch -all -inline -not -regexp $pads {sg13_lv_[np]mos$}]]
foreach pd $mpads {
    lassign $pd n px py
    if {$n in $ports || [info exists named($n)]} continue
    # the gate divider's inner nodes (gd1..gd5) stay unnamed: KLayout LVS reduces the schematic's
    # series chain of six rhigh into one device and matches only if the layout's chain is unnamed too
    if {[regexp {^gd\d+$} $n]} continue
    set named($n) 1
    lay::bx [expr {$px-0.3}] [expr {$py-0.3}] [expr {$px+0.3}] [expr {$py+0.3}]
    label $n c metal3
}
puts "trsw: [llength $pads] pads, [llength $nets] nets, [llength $isolog] isolated wells; errors $bad"
if {$bad} { puts "trsw: ERROR generator found $bad problem(s)" }
writeall force
gds write ${top}_magic
quit -noprompt
