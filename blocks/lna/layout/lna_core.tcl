# lna_core.tcl -- Magic Tcl generator of the whole LNA core (cell lna_core) from the schematic
# netlist build/lna/sch/lna_core.spice (xschem's netlist of the drawn blocks/lna/sch/lna_core.sch):
# every device size is read from it (no sizes here).
# Run by build.tcl inside Magic; parameters through env(LAYOUT_ARGS):
#   -outdir DIR -spdir DIR -sch lna_core.spice -spinfo {name {name nr w s dout din} ...} -fault F
# Floorplan (one routing channel; second floorplan: signal-flow groups, see `set groups`):
#   bottom row  : the devices in netlist order, bottoms at y = 0; M1 and M2 side by side inside
#                 one closed p+ guard ring (metal1 on it, tied to vss)
#   channel     : one metal3 track per net (1.0 um wide, 2.2 um pitch)
#   top row     : the spirals (blocks/spiral/spiral.tcl), leads facing down-left
#                 (L4 and L6 mirrored, leads down-right: RF floorplan, issue 14; see `set spmirror`)
# Every device terminal is a metal3 pad; a metal4 riser goes up from it to its net's track
# (via3 at both ends). Spiral leads drop through TopVia2/TopVia1/Via4 to a metal5 riser down to
# the track. Crossings are always between different metals, so a wrong connection can only
# come from a via: the LVS checks them. External pins: the tracks of the subckt ports run to the
# channel's left end and carry the port labels on metal3 (port order = subckt order).
# Large MIM caps (side > 30 um, the generator's limit) are k x k tiles of side w/k, joined by
# metal5 (bottom) and metal6 (top) bars; the CDL lists the tiles as parallel devices.
# Writes DIR/lna_core.mag, DIR/lna_core_magic.gds, DIR/lna_core_drawn.cdl (what this generator drew, one line
# a drawn device: a diagnostic only; the sign-off LVS holds the layout against the xschem schematic's own LVS
# netlist, build.tcl, issue 20).
set here [file dirname [file normalize [info script]]]
source $here/lib.tcl
array set P {-outdir . -spdir . -sch "" -spinfo {} -fault none}
array set P $env(LAYOUT_ARGS)
array set SPI $P(-spinfo)
cd $P(-outdir)
units microns
snap internal
set top lna_core

# ---------------- schematic
proc num {v} {
    set v [string tolower $v]
    array set sfx {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {[regexp {^([-+0-9.e]+)(meg|[fpnumkg])?} $v -> a s]} {
        if {$s ne ""} { return [expr {$a*$sfx($s)}] }
        return [expr {double($a)}]
    }
    error "bad number $v"
}
set fh [open $P(-sch)]; set t [read $fh]; close $fh
regsub -all {\n\+} $t { } t
set devs {}; set ports {}
set in 0
foreach line [split $t \n] {
    set line [string trim $line]
    if {[regexp -nocase {^\.subckt\s+lna_core\s+(.*)$} $line -> ps]} { set ports $ps; set in 1; continue }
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
if {![llength $devs]} { puts "lna_core: no devices read from $P(-sch)"; exit 1 }
# supply and ground nets (RF floorplan, issue 14): no channel track; every terminal drops to its own
# top-metal band under the device row (vdd2, vdd1 on TopMetal1, vss on TopMetal2, vdd on TopMetal1,
# top to bottom); spiral leads on them drop to their band on TopMetal2
set sup {}
foreach n {vss vdd vdd1 vdd2} { if {[regexp "\\m$n\\M" $t]} { lappend sup $n } }

# ---------------- build device cells and the bottom row
set gap 5.0
set x 0.0
set pads {}        ;# list of {net x y kind}: kind dev (riser up from a metal3 pad)
set cdl {}
set mos_top 0.0
set ringM {}
set row {}
# order: M1 and M2 first (shared guard ring), then the netlist order
# signal-flow groups (second floorplan): each group is a column of the floorplan, its devices in
# the bottom row and its spirals in the top row starting at the same x, so that an RF net's track
# spans only its own group and the next one. Devices not named here go to the last group (bias,
# decaps). M2 must follow M1 (shared guard ring).
# RF floorplan (issue 14 deliver 5, step 4): L4 is mirrored (leads on its right), so that its x1 lead and
# L5's g3 lead meet at one x: M2 (x1), Cg and C3 (x1 / g3) and M3 (g3) sit there; M2 leaves M1 (n1, the
# cascode node, is a 5 um TopMetal1 run: its C is harmless at 1/gm2), Rf goes with x1 and Cf with g1
# (rf1, behind Rf, takes the long track)
set groups {
    {Cin Lsh}
    {L1 Rb1 Cex M1 Cf L2}
    {Cd1 Rg Msw Rfd1 L4}
    {M2 Rf Cg C3 L5 M3 Rb2 Cb2 Rcas Ccas}
    {Cd2 Men MB1 Moff MB1b MP1 MP2 MB2 Moff2 Mpi Mni Rfd2 L6}
    {M4 Co R2}
}
# area: the stage-1 decap Cd1 under L4 (beside its vdd1 drop and Rfd1), Cd2 under L6
# step 5: L6 mirrored too, at the right end of the bias/decap group, so that x3 (M4, L6's lead, Co) sits
# at the block's right end with rfout on the right edge; n3 (M3 to M4) is a TopMetal1 run like n1
set spmirror {L4 L6}
# guard rings: one around each of M1, M2, M3, M4 (drawn after these devices)
set ringend {M1 M2 M3 M4}
set order {}
set ng_ [llength $groups]
for {set gi 0} {$gi < $ng_} {incr gi} {
    foreach n [lindex $groups $gi] {
        set d [lsearch -inline -index 0 $devs $n]
        if {$d eq ""} { puts "lna_core: ERROR group device $n not in the schematic"; continue }
        lappend order $d; set grp($n) $gi
    }
}
foreach d $devs { if {![info exists grp([lindex $d 0])]} { lappend order $d; set grp([lindex $d 0]) $ng_ } }
# antenna protection diodes (issue 13): nets that reach only gates inside the block and carry more
# metal than the kit's Ant.b ratio allows (200 x gate area): g3 (M3's gates and the L5 spiral on
# TopMetal2) and bias_en (Mpi/Mni gates and the port track). Each diode goes right after the named
# device, in its group (g3's after M4 since issue 14: outside the M3/M4 guard ring, whose tap check
# takes the innermost p+ contact left of M4). Layout-only: no device in the CDL (the kit LVS extracts no device from a
# plain n+ island), about 1.4 um2 of n+ junction on the net.
# Issue 14 re-centre: g1 too (M1 at 10 cells with the larger L1 spiral on TopMetal2: Ant.b_TopMetal2 ratio 160
# on M1's gates without it), right after M1, outside its guard ring.
set antd {g3 M3 bias_en Mni g1 M1}
foreach {net after} $antd {
    set i [lsearch -index 0 $order $after]
    if {$i < 0} { puts "lna_core: ERROR antenna diode: no device $after"; continue }
    set order [linsert $order [expr {$i+1}] [list ANT_$net antdiode [list $net] {}]]
    set grp(ANT_$net) $grp($after)
}
# top-row width of each group's spirals (same advance as the spiral placement below)
# lead zone: x from the previous spiral's slot to this spiral's lead ends (xL = slot + zone); a
# spiral with a supply lead gets a wider zone for its top-metal drop to the supply bands (RF floorplan)
proc leadzone {nodes} {
    global sup
    foreach n [lrange $nodes 0 1] { if {$n in $sup} { return 26.0 } }
    return 10.0
}
proc spadv {model nodes} {
    global P
    set fh [open [file join $P(-spdir) $model.geom]]; set gt [read $fh]; close $fh
    regexp -line {^ind=(\S+) (\S+) (\S+) (\S+)} $gt -> i0 i1 i2 i3
    regexp {wu=(\S+)} $gt -> wu
    return [expr {[leadzone $nodes] - ($i0 - 2.0 - $wu - 3.0) + $i2 + 5.0}]
}
for {set gi 0} {$gi <= $ng_} {incr gi} { set spw($gi) 0.0 }
foreach d $order { if {[string match sp_* [lindex $d 1]]} { set spw($grp([lindex $d 0])) [expr {$spw($grp([lindex $d 0])) + [spadv [lindex $d 1] [lindex $d 2]]}] } }
set ymax 0.0
# a cap of more tiles than this goes to the decap block (Cin, 16 tiles, stays in the row)
set decap_min 16
set decaps {}
proc addpad {net x y} { global pads; lappend pads [list $net $x $y m3] }
# pads already on metal4 (cap terminals): the riser starts there without via3
proc addpad4 {net x y} { global pads; lappend pads [list $net $x $y m4] }
# a supply terminal with a metal3 box to strap with a via3 array and a riser of width rw (um)
proc addpadw {net x y box rw} { global pads; lappend pads [list $net $x $y wide $box $rw] }
set spl {}
set pexpins {}
set pexnets {}
set sdrops {}
# spiral leads that land on their device (not the channel): spiral -> device plate
# level: the TopMetal1 run's height in the channel (0 = top); s1 above x1 (the s1 drop at M1 lies left
# of the x1 run, the x1 drop at M2 under the s1 run)
array set rfland {L2 {0 la {{M1 S}} 10.0} L4 {1 lb {{M2 D} {cap Cg} {cap C3}} 2.0} L6 {0 lb {{M4 D} {cap Co}} 2.0}
                  L1 {1 lb {{M1 G}}} L5 {0 la {{M3 G}}}}
# a second landed lead (level 2 = below level 1): L1's g1a onto Cin's bottom plate
array set rfland2 {L1 {2 la {{capbot Cin}}}}
# caps whose top plate is reached by a landing: no channel pad for the top plate (the tank net's
# channel track then spans only what is not landed)
foreach {sp_ v} [array get rfland] { foreach tg [lindex $v 2] { if {[lindex $tg 0] eq "cap"} { set captgt([lindex $tg 1]) 1 } } }
# caps whose bottom plate is reached by a landing (Cin: g1a, in series with the input): an 8 um bottom-plate
# tab with a row of TopVia1 cuts instead of 2 um and one cut (issue 14 re-centre: 3.9 ohm from the L1 stub
# to Cin's tiles)
foreach {sp_ v} [array get rfland2] { foreach tg [lindex $v 2] { if {[lindex $tg 0] eq "capbot"} { set capbtgt([lindex $tg 1]) 1 } } }
# supply decaps (issue 14, deliver 5/6): a long-gate MOS with drain, source and body on one supply net and
# its gate on another is strapped along its whole length (lay::decap_straps) and joined to its two bands by
# stripes on the bands' own levels (drawn after the spirals, below); no pads or risers. The levels follow the
# band table under "supply bands" (vss TopMetal2, the others TopMetal1; checked when the stripes are drawn).
proc bandlevel {n} { return [expr {$n eq "vss" ? 7 : 6}] }
set dcdevs {}
foreach d $order {
    lassign $d name model nodes pars
    switch -glob -- $model {
        sg13_lv_nmos - sg13_lv_pmos {
            set w [expr {[num [dict get $pars w]]*1e6}]; set l [expr {[num [dict get $pars l]]*1e6}]
            set ng [expr {[dict exists $pars ng] ? [dict get $pars ng] : 1}]
            set m [expr {[dict exists $pars m] ? [dict get $pars m] : 1}]
            lassign $nodes dnd dng dns dnb
            set dcp {}
            if {$l > 0.2 && $dnd eq $dns && $dnd eq $dnb && $dnd in $sup && $dng in $sup && $dng ne $dnd} {
                set dcp [list [bandlevel $dng] [bandlevel $dnd]]
                lappend dcdevs $name
            }
            set info [lay::mos_cell ${top}_$name $model $w $ng $m $l $dcp]
            set mos($name) $info
            for {set i 0} {$i < $m} {incr i} {
                lappend cdl "M${name}_$i [join $nodes { }] $model w=[format %g $w]u l=[format %g $l]u ng=$ng m=1"
            }
        }
    }
}
load $top
edit
set x 0.0
set gcur -1
foreach d $order {
    lassign $d name model nodes pars
    if {$grp($name) != $gcur} {
        # new group: start after the previous group's devices and spirals
        if {$gcur >= 0} { set x [expr {max($x, $grx0($gcur) + $spw($gcur))}]; set gend($gcur) $x }
        set gcur $grp($name); set grx0($gcur) $x
    }
    switch -glob -- $model {
        sg13_lv_nmos - sg13_lv_pmos {
            set info $mos($name)
            lassign [dict get $info bbox] b0 b1 b2 b3
            if {$name in {M1 M3}} { set x [expr {$x + 4.0}] }
            set cx [expr {$x - $b0}]; set cy [expr {-$b1}]
            if {$model eq "sg13_lv_pmos"} { set cx [expr {$cx + 2.0}] }
            lay::place ${top}_$name $cx $cy $name
            set mpos($name) [list $cx $cy]
            lassign $nodes nd ng_ ns nb
            # supply decap: no pads (its stripes reach the bands, drawn after the spirals)
            set dkeys [expr {$name in $dcdevs ? {} : {D G S}}]
            foreach k $dkeys {
                set net [dict get [list D $nd G $ng_ S $ns] $k]
                lassign [dict get $info pads $k] px py
                if {$k eq "S" && $net in $sup && [dict get $info h] >= 0.6} {
                    lassign [dict get $info sbox] s0 s1_ s2 s3
                    set sb [list [expr {$cx+$s0}] [expr {$cy+$s1_}] [expr {$cx+$s2}] [expr {$cy+$s3}]]
                    # plate at most 20 um wide (kit Slt.c: 30 um without slits), centred on the strap;
                    # the via3 row spans the plate
                    set pw [expr {min($s2-$s0, 20.0)}]; set pc [expr {$cx+($s0+$s2)/2.0}]
                    set sb [list [expr {$pc-$pw/2.0}] [expr {$cy+$s1_}] [expr {$pc+$pw/2.0}] [expr {$cy+$s3}]]
                    addpadw $net $pc [expr {$cy+$py}] $sb $pw
                    set apad($name,$k) [list [expr {$cx+$px}] [expr {$cy+$py}]]
                    continue
                }
                addpad $net [expr {$cx+$px}] [expr {$cy+$py}]
                set apad($name,$k) [list [expr {$cx+$px}] [expr {$cy+$py}]]
            }
            if {[dict exists $info pads B]} {
                lassign [dict get $info pads B] px py
                addpad $nb [expr {$cx+$px}] [expr {$cy+$py}]
            }
            set ymax [expr {max($ymax, $cy+$b3)}]
            # guard rings: M1 + M2 (stage 1) and M3 + M4 (stage 2, issue 14; the g3 antenna diode between
            # them stays inside with its own ring)
            if {$name in {M1 M2 M3 M4}} {
                lassign [dict get $info ring] r0 r1 r2 r3
                lappend ringM [list [expr {$cx+$b0}] [expr {$cy+$r1}] [expr {$cx+$b2}] [expr {$cy+$r3}]]
            }
            set x [expr {$cx + $b2 + $gap + ($model eq "sg13_lv_pmos" ? 2.0 : 0.0)}]
            if {$name in $ringend} {
                # guard ring around M1 and M2 / M3 and M4 (3.5 um clear of the arrays and their pads)
                set gx0 1e9; set gy0 1e9; set gx1 -1e9; set gy1 -1e9
                foreach r $ringM { lassign $r a b c e; set gx0 [expr {min($gx0,$a)}]; set gy0 [expr {min($gy0,$b)}]; set gx1 [expr {max($gx1,$c)}]; set gy1 [expr {max($gy1,$e)}] }
                set gx0 [expr {$gx0-3.5}]; set gy0 [expr {$gy0-3.5}]; set gx1 [expr {$gx1+3.5}]; set gy1 [expr {$gy1+3.5}]
                if {$P(-fault) ne "noguard"} { lay::ring $gx0 $gy0 $gx1 $gy1 0.6 }
                lay::rect metal1 $gx0 [expr {$gy1-0.6}] $gx1 $gy1
                lay::rect metal1 $gx0 $gy0 $gx1 [expr {$gy0+0.6}]
                # vss tap of the ring: stack to metal3 on its bottom band (vss drops to its band below;
                # the planted ringnet tap (s1) stays on the top band, its riser going up)
                set vx [expr {$gx1-1.5}]
                set rnf [expr {$P(-fault) eq "ringnet" && $name eq "M1"}]
                set vty [expr {$rnf ? $gy1-0.3 : $gy0+0.3}]
                lay::via 1 3 [expr {$vx-0.3}] [expr {$vty-0.3}] [expr {$vx+0.3}] [expr {$vty+0.3}]
                # planted fault ringnet (issue 13): the ring tied to s1 (M1's source, L2 to vss) instead
                # of vss; Magic sees s1 and vss as one node (spirals are metal), the kit LVS does not
                addpad [expr {$rnf ? "s1" : "vss"}] $vx $vty
                set ymax [expr {max($ymax, $gy1)}]
                set x [expr {$gx1 + $gap}]
                set ringM {}
            }
        }
        rppd {
            set w [expr {[num [dict get $pars w]]*1e6}]; set l [expr {[num [dict get $pars l]]*1e6}]
            set m [expr {[dict exists $pars m] ? [dict get $pars m] : 1}]
            lassign $nodes n1 n2
            # m parallel resistors stacked in one column (rings share a band), each its own device
            # (as MOS m): same pad x for all, so the risers of one net merge; a wide head gets
            # via2 and a metal3 strap over its full width (low-ohm feeds)
            set hw [expr {max(2.5, $w/2.0 + 1.0)}]
            set Rx [expr {$x + $hw}]
            set ry 0.0
            for {set i 0} {$i < $m} {incr i} {
                set id [expr {$m > 1 ? "${name}_$i" : $name}]
                set R [lay::rppd $w $l $Rx $ry $id bottom]
                # R1 (upper head) -> stub right, R2 (lower head) -> stub left
                foreach {hb net dx} [list [dict get $R R1] $n1 1.5 [dict get $R R2] $n2 -1.5] {
                    lassign $hb h0 h1 h2 h3
                    if {$w > 2.0} {
                        set hc [expr {($h0+$h2)/2.0}]
                        set h0 [expr {$hc - $w/2.0 + 0.1}]; set h2 [expr {$hc + $w/2.0 - 0.1}]
                    }
                    lay::via 2 3 $h0 $h1 $h2 $h3
                    if {$w > 8.0 && $net in $sup} {
                        # wide supply head: riser w/2 - 2 um (max 8); the lower head's riser sits on the
                        # head's centre (the extracted device terminal: Magic models the head current as
                        # entering there, so an off-centre riser draws it sideways through the head's
                        # 0.36 um metal1), the upper head's a quarter width right, clear of it
                        set hc [expr {($h0+$h2)/2.0}]; set hy [expr {($h1+$h3)/2.0}]
                        set rw [expr {min(8.0, $w/2.0 - 2.0)}]
                        set px [expr {$dx > 0 ? $hc + $w/4.0 : $hc}]
                        lay::rect metal3 [expr {$px-$rw/2.0}] $h1 [expr {$px+$rw/2.0}] $h3
                        addpadw $net $px [expr {($h1+$h3)/2.0}] [list [expr {$px-$rw/2.0}] $h1 [expr {$px+$rw/2.0}] $h3] $rw
                        continue
                    }
                    set px [expr {$Rx + $dx}]
                    lay::rect metal3 [expr {min($px,($h0+$h2)/2.0)-0.3}] $h1 [expr {max($px,($h0+$h2)/2.0)+0.3}] $h3
                    addpad $net $px [expr {($h1+$h3)/2.0}]
                }
                lassign [dict get $R ring] r0 r1 r2 r3
                set ymax [expr {max($ymax, $r3)}]
                set ry [expr {$r3 - 0.3}]
                lappend cdl "R$id $n1 $n2 [format %g [expr {260.0*$l/$w}]] \$SUB=vss \$\[rppd\] w=[format %g $w]e-6 l=[format %g $l]e-6 b=0 m=1"
            }
            set x [expr {$Rx + $hw + $gap}]
        }
        cap_cmim {
            set w [expr {[num [dict get $pars w]]*1e6}]; set l [expr {[num [dict get $pars l]]*1e6}]
            lassign $nodes ntop nbot
            set k 1
            while {$w/$k > 30.0 || $l/$k > 30.0 || abs(round($w/$k/0.01)*0.01 - $w/$k) > 1e-9} { incr k; if {$k > 10} { error "cap $name: no tiling" } }
            set tw [expr {$w/$k}]; set tl [expr {$l/$k}]
            # planted fault capshrink (issue 20): Cin's tiles drawn at 0.8 of their side (36 % less area); the
            # drawn CDL follows, so only the LVS against the schematic can catch it
            if {$P(-fault) eq "capshrink" && $name eq "Cin"} {
                set tw [expr {round($tw*0.8/0.01)*0.01}]; set tl [expr {round($tl*0.8/0.01)*0.01}]
                puts "lna_core: planted fault capshrink: Cin tiles $tw x $tl um"
            }
            set m [expr {[dict exists $pars m] ? [dict get $pars m] : 1}]
            # many tiles (supply decaps): a 2-D array in the decap block under the device row
            if {$k*$k*$m > $decap_min} {
                lappend decaps [list $name $ntop $nbot $tw $tl [expr {$k*$k*$m}]]
                continue
            }
            # k*k*m tiles in one row (kx x ky = k*k*m x 1): a low device row keeps the risers to the
            # channel short
            set kx [expr {$k*$k*$m}]; set ky 1
            # area (issue 14 deliver 5): a cap of 16 or more tiles (Cin) in two rows: Cin's one row was
            # 450 um under the 250 um of Lsh
            if {$kx >= 16 && $kx % 2 == 0} { set kx [expr {$kx/2}]; set ky 2 }
            set tp [expr {$tw + 1.2 + 3.0}]         ;# tile pitch (plates + 3 um)
            set tq [expr {$tl + 1.2 + 3.0}]
            set x0 [expr {$x + 0.6}]
            set tiles {}
            for {set i 0} {$i < $kx} {incr i} {
                for {set j 0} {$j < $ky} {incr j} {
                    set cx [expr {$x0 + $tw/2.0 + 0.6 + $i*$tp}]
                    set cy [expr {$tl/2.0 + 0.6 + $j*$tq}]
                    set C [lay::cap $tw $tl $cx $cy ${name}_$i$j]
                    set tile($i,$j) $C
                    if {$i == 0 && $j == 0} { set captop($name) [dict get $C top] }
                    lappend cdl "C${name}_$i$j $ntop $nbot cap_cmim w=[format %g $tw]e-6 l=[format %g $tl]e-6 m=1"
                }
            }
            # join tiles: metal5 bars (bottom plates) and metal6 bars (top plates)
            for {set i 0} {$i < $kx} {incr i} {
                for {set j 0} {$j < $ky} {incr j} {
                    lassign [dict get $tile($i,$j) bot] p0 p1 p2 p3
                    lassign [dict get $tile($i,$j) top] q0 q1 q2 q3
                    set my [expr {($p1+$p3)/2.0}]; set mx [expr {($p0+$p2)/2.0}]
                    if {$i < $kx-1} {
                        lassign [dict get $tile([expr {$i+1}],$j) bot] n0 n1 n2 n3
                        # issue 14: full-height joins (a row of 16 tiles joined by 2 um bars put about 4 ohm
                        # of metal5 in series along Cin's bottom plate)
                        set bh [expr {$kx >= 4 ? ($p3-$p1)/2.0 - 0.5 : 1.0}]
                        lay::rect metal5 [expr {$p2-0.1}] [expr {$my-$bh}] [expr {$n0+0.1}] [expr {$my+$bh}]
                        lassign [dict get $tile([expr {$i+1}],$j) top] n0 n1 n2 n3
                        if {$kx >= 4} {
                            lay::rect metal6 [expr {$q2-0.2}] [expr {$q1+0.2}] [expr {$n0+0.2}] [expr {$q3-0.2}]
                        } else {
                            lay::rect metal6 [expr {$q2-0.2}] [expr {$q3-2.2}] [expr {$n0+0.2}] [expr {$q3-0.2}]
                        }
                    }
                    if {$j < $ky-1} {
                        lassign [dict get $tile($i,[expr {$j+1}]) bot] n0 n1 n2 n3
                        if {$kx >= 4} {
                            # full-width joins between the two rows (as along a row)
                            set bw [expr {($p2-$p0)/2.0 - 0.5}]
                            lay::rect metal5 [expr {$mx-$bw}] [expr {$p3-0.1}] [expr {$mx+$bw}] [expr {$n1+0.1}]
                            lassign [dict get $tile($i,[expr {$j+1}]) top] n0 n1 n2 n3
                            lay::rect metal6 [expr {$q0+0.2}] [expr {$q3-0.2}] [expr {$q2-0.2}] [expr {$n1+0.2}]
                        } else {
                        lay::rect metal5 [expr {$q0+0.5}] [expr {$p3-0.1}] [expr {$q0+2.5}] [expr {$n1+0.1}]
                        lassign [dict get $tile($i,[expr {$j+1}]) top] n0 n1 n2 n3
                        lay::rect metal6 [expr {$q2-2.2}] [expr {$q3-0.2}] [expr {$q2-0.2}] [expr {$n1+0.2}]
                        }
                    }
                }
            }
            # terminals from the top-left tile: top plate by a metal6 tab + stack to metal4,
            # bottom plate by a metal5 tab + via4 (on the top-right tile)
            set jt [expr {$ky-1}]
            lassign [dict get $tile(0,$jt) top] q0 q1 q2 q3
            lassign [dict get $tile(0,$jt) bot] p0 p1 p2 p3
            set ty0 [expr {$p3 + 2.0}]
            lay::rect metal6 [expr {$q0+0.5}] [expr {$q3-0.5}] [expr {$q0+2.5}] [expr {$ty0+2.0}]
            lay::via 4 6 [expr {$q0+0.5}] $ty0 [expr {$q0+2.5}] [expr {$ty0+2.0}]
            if {![info exists captgt($name)]} { addpad4 $ntop [expr {$q0+1.5}] [expr {$ty0+1.0}] }
            lassign [dict get $tile([expr {$kx-1}],$jt) bot] p0 p1 p2 p3
            if {$nbot in $sup} {
                # supply bottom plate: tab below the tile (its riser goes down to the band)
                set by0 [expr {$p1 - 4.0}]
                lay::rect metal5 [expr {$p2-2.5}] $by0 [expr {$p2-0.5}] [expr {$p1+0.5}]
                lay::via 4 5 [expr {$p2-2.5}] $by0 [expr {$p2-0.5}] [expr {$by0+2.0}]
                addpad4 $nbot [expr {$p2-1.5}] [expr {$by0+1.0}]
            } else {
            set tbw [expr {[info exists capbtgt($name)] ? 8.0 : 2.0}]
            lay::rect metal5 [expr {$p2-0.5-$tbw}] [expr {$p3-0.5}] [expr {$p2-0.5}] [expr {$ty0+2.0}]
            lay::via 4 5 [expr {$p2-2.5}] $ty0 [expr {$p2-0.5}] [expr {$ty0+2.0}]
            addpad4 $nbot [expr {$p2-1.5}] [expr {$ty0+1.0}]
            set capbot($name) [list [expr {$p2-0.5-$tbw}] $ty0 [expr {$p2-0.5}] [expr {$ty0+2.0}]]
            }
            set ymax [expr {max($ymax, $ty0+2.0)}]
            set x [expr {$x0 + $kx*$tp - 3.0 + $gap}]
        }
        antdiode {
            if {$P(-fault) eq "noant"} continue
            set A [lay::antdiode [expr {$x + 2.2}] 2.2]
            lassign [dict get $A pad] px py
            addpad [lindex $nodes 0] $px $py
            set ymax [expr {max($ymax, 4.4)}]
            set x [expr {$x + 4.4 + $gap}]
        }
        sp_* {
            lappend spl [list $name $model $nodes $grp($name)]
        }
        default { error "lna_core: unknown model $model ($name)" }
    }
}

# ---------------- RF devices: strap plates and cascode bridges (RF floorplan, issue 14 step 2)
# A metal4 plate over each RF device's drain strap (upper half) or source strap (lower half), joined to
# the strap by a via3 row: the strap current leaves through the plate, not along 0.6 um of metal3 to
# one pad. Cascode nets n1 (M1 drain - M2 source) and n3 (M3 drain - M4 source) are bridged on metal5
# between the two neighbouring plates (via4 arrays at the facing ends), not through the channel.
set m4 {}
select top cell
set rowbot0 [lindex [box values] 1]
proc mplate {name side net} {
    global mos mpos m4 plate
    lassign $mpos($name) cx cy
    set info $mos($name)
    if {[dict get $info h] < 0.6} { error "lna_core: mplate $name: no full-height straps" }
    lassign [dict get $info ring] r0 r1 r2 r3
    if {$side eq "D"} {
        lassign [dict get $info dbox] a b c d
        set vb [list [expr {$cx+$a+1.2}] [expr {$cy+$b}] [expr {$cx+$c}] [expr {$cy+$d}]]
        set box [list [expr {$cx+$a+1.2}] [expr {$cy+$b}] [expr {$cx+$c}] [expr {$cy+$r3-0.3}]]
    } else {
        lassign [dict get $info sbox] a b c d
        set vb [list [expr {$cx+$a}] [expr {$cy+$b}] [expr {$cx+$c-1.2}] [expr {$cy+$d}]]
        set box [list [expr {$cx+$a}] [expr {$cy+$r1+0.3}] [expr {$cx+$c-1.2}] [expr {$cy+$d}]]
    }
    lay::via 3 4 {*}$vb
    lay::rect metal4 {*}$box
    lappend m4 [list {*}$box $net "plate $name $side $net"]
    set plate($name,$side) $box
    puts [format "lna_core: plate %-4s %s %-4s x %7.2f .. %7.2f y %6.2f .. %6.2f" $name $side $net {*}[lmap v $box {expr {$v}}]]
    return $box
}
set br5 -1e9
proc mbridge {a b net} {
    lassign $a a0 a1 a2 a3; lassign $b b0 b1 b2 b3
    global br5
    set w 3.0
    set br5 [expr {$b0+$w}]
    lay::via 4 5 [expr {$a2-$w}] $a1 $a2 $a3
    lay::via 4 5 $b0 $b1 [expr {$b0+$w}] $b3
    lay::rect metal5 [expr {$a2-$w}] [expr {min($a1,$b1)}] [expr {$b0+$w}] [expr {max($a3,$b3)}]
    puts "lna_core: bridge $net metal5 x [format %.2f [expr {$a2-$w}]] .. [format %.2f [expr {$b0+$w}]]"
}
foreach {dev side} {M1 D M1 S M2 S M2 D M3 D M4 S M4 D} {
    if {![info exists mpos($dev)]} continue
    set nn [lindex [lsearch -inline -index 0 $devs $dev] 2]
    mplate $dev $side [lindex $nn [expr {$side eq "D" ? 0 : 2}]]
}
set plruns {}
foreach {a b} {M1 M2 M3 M4} {
    if {[info exists plate($a,D)] && [info exists plate($b,S)] && [lindex $plate($b,S) 0] - [lindex $plate($a,D) 2] > 30.0} {
        # not neighbours: a TopMetal1 run between the plates (drawn after the spirals' landings)
        lappend plruns [list $a $b [lindex [lsearch -inline -index 0 $devs $a] 2 0]]
        continue
    }
    if {[info exists plate($a,D)] && [info exists plate($b,S)]} { mbridge $plate($a,D) $plate($b,S) [lindex [lsearch -inline -index 0 $devs $a] 2 0]; set brend($b) $br5 }
}

# ---------------- channel tracks
# RF nets take the lowest tracks (nearest the device row: shortest metal4 risers)
set nets {}
# nets joined by a TopMetal1 plate run (n1, n3 when their devices are not neighbours) keep no channel
# track: their device pads stay on the plates (a 1100 um metal3 track in parallel added about 100 fF)
set runnets [lmap r $plruns {lindex $r 2}]
set pads [lsearch -all -inline -not -regexp $pads "^([join [concat $runnets __none__] |]) "]
# issue 14 re-centre: vb2 (L5's cold end to Cb2, in the interstage tank's loop), rfin (pin to Cin, in series
# with the source) and rfout (Co to the pin, in series with the load: 13 ohm before) take the lowest tracks after g1/s1 (shortest 0.6 um metal4 risers from their caps)
foreach n {g1 s1 vb2 rfin rfout n1 x1 g3 n3 x3 g1a rf1 gs1} { if {[lsearch -index 0 $pads $n] >= 0} { lappend nets $n } }
foreach p $ports { if {$p ni $nets && $p ni $sup} { lappend nets $p } }
foreach pd $pads { if {[lindex $pd 0] ni $nets && [lindex $pd 0] ni $sup} { lappend nets [lindex $pd 0] } }
foreach sp $spl { foreach n [lrange [lindex $sp 2] 0 1] { if {$n ni $nets && $n ni $sup} { lappend nets $n } } }
set ch0 [expr {$ymax + 4.0}]
set tpitch 2.2
set i 0
foreach n $nets { set ty($n) [expr {$ch0 + $i*$tpitch}]; incr i }
# track layer (x1 on metal3 since issue 14: the s1 riser of L2 now crosses it; its main path is the
# TopMetal1 landing): the interstage and output tank nets run on metal5 (higher above the substrate than
# metal3: less capacitance to ground on the nodes that set the high-band gain); device risers
# (metal4) join them through via3 + via4, spiral risers (metal5) directly. No other metal5 may
# cross these tracks (checked below with the metal4 boxes).
foreach n $nets { set trl($n) metal3 }
# track half-width (issue 14 re-centre): 0.8 um (1.6 um tracks, 0.6 um apart at the 2.2 um pitch) on the nets
# whose series resistance the post-layout attribution put in the signal path: g1 and s1 (Cex, Cf, Rb1 to M1),
# vb2 (L5's AC ground through Cb2), rfin (pin to Cin), rfout (Co to the pin); 0.5 um elsewhere. Cap terminals (metal4 pads) of these
# nets rise on 2 um metal4 where clear of every other net's metal4
set widenets {g1 s1 vb2 rfin rfout}
foreach n $nets { set thw($n) [expr {$n in $widenets ? 0.8 : 0.5}] }
foreach n {g3 x3} { if {[info exists ty($n)]} { set trl($n) metal5 } }
set m5 {}
set chtop [expr {$ch0 + ($i-1)*$tpitch + 0.5}]
set xspan(min) 1e9
foreach n $nets { set tx0($n) 1e9; set tx1($n) -1e9 }
set risers {}
set stk {}
# ---------------- supply bands under the device row (RF floorplan, issue 14)
# top to bottom: vdd2, vdd1 (TopMetal1), vss (TopMetal2), vdd (TopMetal1, on the block's bottom edge).
# Widths from the kit's maximum current density (SG13G2_os_process_spec.pdf 2.15: TopMetal1 15 mA/um,
# TopMetal2 16 mA/um at 105 C) are not what sets them (a 20 um TopMetal1 band carries 300 mA): the
# 12 mV IR budget does (20 um TopMetal1: 0.9 mohm/um; 28 um TopMetal2: 0.39 mohm/um), under the
# 30 um slit limit (Slt.c).
select top cell
set rowbot [lindex [box values] 1]
set bgap 5.0
set yt [expr {$rowbot - 6.0}]
foreach {n lyr h} {vdd2 metal6 20.0 vdd1 metal6 20.0 vss metal7 28.0 vdd metal6 12.0} {
    if {$n ni $sup} continue
    set band($n) [list [expr {$yt-$h}] $yt $lyr]
    set bx0($n) 1e9; set bx1($n) -1e9
    set yt [expr {$yt - $h - $bgap}]
}
# a supply terminal: metal4 riser (width rw) from the pad down into the band, via stack onto the band
proc supdrop {n px py kind {box {}} {rw 0.6}} {
    global band m4 bx0 bx1
    lassign $band($n) y0 y1 lyr
    set hi [expr {$lyr eq "metal7" ? 7 : 6}]
    set sw [expr {max($rw, $hi == 7 ? 3.0 : 2.0)}]
    switch -- $kind {
        m3 { lay::rect via3 [expr {$px-0.1}] [expr {$py-0.1}] [expr {$px+0.1}] [expr {$py+0.1}]; set ytop [expr {$py+0.3}] }
        m4 { set ytop [expr {$py+1.0}] }
        wide { lay::via 3 4 {*}$box; set ytop [lindex $box 3] }
    }
    set rb [list [expr {$px-$rw/2.0}] [expr {$y0+1.0}] [expr {$px+$rw/2.0}] $ytop]
    lay::rect metal4 {*}$rb
    lappend m4 [list {*}$rb $n "supply riser $n x=$px"]
    if {$kind eq "m4"} { lappend m4 [list [expr {$px-1.0}] [expr {$py-1.0}] [expr {$px+1.0}] [expr {$py+1.0}] $n "cap stack $n x=$px"] }
    global stk
    lappend stk [list $n $px $rw $sw $y0 $y1 $hi]
}
# second pass (every riser known): the via stack onto the band, centred on its riser or flush with
# either side of it, whichever keeps clear of the other nets' metal4
proc supstacks {} {
    global stk m4 bx0 bx1
    foreach s $stk {
        lassign $s n px rw sw y0 y1 hi
        set ok 0
        foreach c [list $px [expr {$px+$rw/2.0-$sw/2.0}] [expr {$px-$rw/2.0+$sw/2.0}]] {
            set sb [list [expr {$c-$sw/2.0}] [expr {$y0+1.0}] [expr {$c+$sw/2.0}] [expr {$y1-1.0}]]
            if {[m4free $sb $n]} { set ok 1; break }
        }
        lappend m4 [list {*}$sb $n "supply stack $n x=$px"]
        set bx0($n) [expr {min($bx0($n), [lindex $sb 0])}]; set bx1($n) [expr {max($bx1($n), [lindex $sb 2])}]
        lappend sbs($n) [list {*}$sb $hi]
    }
    # stacks of one net closer than 1 um are merged into one box (two via grids side by side would
    # break the via spacing rules)
    foreach n [array names sbs] {
        set bs [lsort -real -index 0 $sbs($n)]
        set out {}
        foreach b $bs {
            if {[llength $out] && [lindex $b 0] < [lindex $out end 2] + 1.0} {
                lset out end 2 [expr {max([lindex $out end 2], [lindex $b 2])}]
            } else { lappend out $b }
        }
        foreach b $out { lassign $b a0 a1 a2 a3 hi; lay::via 4 $hi $a0 $a1 $a2 $a3; lay::rect metal4 $a0 $a1 $a2 $a3 }
    }
}
# metal4 spacing (kit M4.b 0.21 um) between shapes of different nets: edge-to-edge gap of two
# boxes (negative on both axes = overlap = short); spacing margin 0.01 um for the grid
proc m4gap {a b} {
    lassign $a a0 a1 a2 a3; lassign $b b0 b1 b2 b3
    set gx [expr {max($b0-$a2, $a0-$b2)}]; set gy [expr {max($b1-$a3, $a1-$b3)}]
    if {$gx < 0 && $gy < 0} { return -1 }
    if {$gx >= 0 && $gy >= 0} { return [expr {hypot($gx,$gy)}] }
    return [expr {max($gx,$gy)}]
}
proc m4free {box net} {
    global m4
    foreach r $m4 {
        if {[lindex $r 4] ne $net && [m4gap $box $r] < 0.22} { return 0 }
    }
    return 1
}

foreach pd $pads {
    lassign $pd n px py kind box rw
    if {$n in $sup} { if {$kind eq "wide"} { supdrop $n $px $py wide $box $rw } else { supdrop $n $px $py $kind {} [expr {$kind eq "m4" ? 2.0 : 0.6}] }; continue }
    if {$kind eq "m3"} { lay::rect via3 [expr {$px-0.1}] [expr {$py-0.1}] [expr {$px+0.1}] [expr {$py+0.1}] }
    set h $thw($n)
    # riser half-width: 1.0 um for a cap terminal of a wide net when clear of every other net's metal4
    # (the narrow risers of all pads and what is drawn so far), else 0.3 um
    set rh 0.3; set ph 0.5
    if {$kind eq "m4" && $n in $widenets} {
        set wb [list [expr {$px-1.0}] [expr {$py-1.0}] [expr {$px+1.0}] [expr {$ty($n)+$h}]]
        set ok [m4free $wb $n]
        foreach q $pads {
            lassign $q qn qx qy
            if {$qn eq $n || $qn in $sup} continue
            if {[m4gap $wb [list [expr {$qx-0.5}] [expr {$qy-0.3}] [expr {$qx+0.5}] [expr {$ty($qn)+0.8}]]] < 0.25} { set ok 0; break }
        }
        if {$ok} { set rh 1.0; set ph 1.0 }
    }
    lay::rect metal4 [expr {$px-$rh}] [expr {$py-0.3}] [expr {$px+$rh}] [expr {$ty($n)+$h}]
    lay::via 3 4 [expr {$px-$ph}] [expr {$ty($n)-$h}] [expr {$px+$ph}] [expr {$ty($n)+$h}]
    if {$trl($n) eq "metal5"} { lay::via 4 5 [expr {$px-$ph}] [expr {$ty($n)-$h}] [expr {$px+$ph}] [expr {$ty($n)+$h}] }
    set tx0($n) [expr {min($tx0($n),$px)}]; set tx1($n) [expr {max($tx1($n),$px)}]
    lappend risers [list $px [expr {$py-0.3}] [expr {$ty($n)+$h}] $n $rh]
    lappend m4 [list [expr {$px-$rh}] [expr {$py-0.3}] [expr {$px+$rh}] [expr {$ty($n)+$h}] $n "riser $n x=$px"]
    lappend m4 [list [expr {$px-$ph}] [expr {$ty($n)-$h}] [expr {$px+$ph}] [expr {$ty($n)+$h}] $n "track pad $n x=$px"]
    # cap terminal stacks (via4-6, 2 x 2 um) are metal4 too
    if {$kind eq "m4"} { lappend m4 [list [expr {$px-1.0}] [expr {$py-1.0}] [expr {$px+1.0}] [expr {$py+1.0}] $n "cap stack $n x=$px"] }
}
# ---------------- decap block under the device row
# Each big decap is a 2-D array of tiles (rows x nc, the last row partial), side by side over the
# row's width. Tiles are meshed: metal5 bars join bottom plates, metal6 bars join top plates, along
# rows and columns. Terminals leave the top row upwards: metal6 tab + via4-6 stack (top plate),
# metal5 tab + via4 (bottom plate), each onto a 2 um metal4 riser straight up to the net's track,
# at x clear of every metal4 shape of the device row (the riser list `m4`, checked below).
if {[llength $decaps]} {
    set xrow $x
    foreach g [array names grx0] { set xrow [expr {max($xrow, $grx0($g) + $spw($g))}] }
    select top cell
    set ymin [lindex [box values] 1]
    set dgap 5.0
    set nd [llength $decaps]
    set dtop [expr {$ymin - 8.0}]     ;# top edge of the top row's bottom plates
    set xd 0.0
    foreach dc $decaps {
        lassign $dc name ntop nbot tw tl nt
        set tp [expr {$tw + 1.2 + 3.0}]; set tq [expr {$tl + 1.2 + 3.0}]
        set ncmax [expr {max(1, int(floor((($xrow + $dgap)/$nd - $dgap + 3.0)/$tp)))}]
        set rows [expr {int(ceil(double($nt)/$ncmax))}]
        set nc [expr {int(ceil(double($nt)/$rows))}]
        array unset tile
        set t 0
        for {set j 0} {$j < $rows} {incr j} {
            for {set i 0} {$i < $nc && $t < $nt} {incr i; incr t} {
                set cx [expr {$xd + 0.6 + $tw/2.0 + $i*$tp}]
                set cy [expr {$dtop - 0.6 - $tl/2.0 - $j*$tq}]
                set tile($i,$j) [lay::cap $tw $tl $cx $cy ${name}_${i}_$j]
                lappend cdl "C${name}_${i}_$j $ntop $nbot cap_cmim w=[format %g $tw]e-6 l=[format %g $tl]e-6 m=1"
            }
        }
        foreach key [array names tile] {
            lassign [split $key ,] i j
            lassign [dict get $tile($i,$j) bot] p0 p1 p2 p3
            lassign [dict get $tile($i,$j) top] q0 q1 q2 q3
            set my [expr {($p1+$p3)/2.0}]
            set r [expr {$i+1}]
            if {[info exists tile($r,$j)]} {
                lassign [dict get $tile($r,$j) bot] n0 n1 n2 n3
                lay::rect metal5 [expr {$p2-0.1}] [expr {$my-1.0}] [expr {$n0+0.1}] [expr {$my+1.0}]
                lassign [dict get $tile($r,$j) top] n0 n1 n2 n3
                lay::rect metal6 [expr {$q2-0.2}] [expr {$q3-2.2}] [expr {$n0+0.2}] [expr {$q3-0.2}]
            }
            set b [expr {$j+1}]
            if {[info exists tile($i,$b)]} {
                # tile (i,b) is the one below
                lassign [dict get $tile($i,$b) bot] n0 n1 n2 n3
                lay::rect metal5 [expr {$q0+0.5}] [expr {$n3-0.1}] [expr {$q0+2.5}] [expr {$p1+0.1}]
                lassign [dict get $tile($i,$b) top] n0 n1 n2 n3
                lay::rect metal6 [expr {$q2-2.2}] [expr {$n3-0.2}] [expr {$q2-0.2}] [expr {$q1+0.2}]
            }
        }
        # risers: up to nrs per net, spread over the top row, each where its metal4 is clear
        set nrs 6
        foreach {net side} [list $ntop top $nbot bot] {
            set got 0
            for {set s 0} {$s < $nc && $got < $nrs} {incr s} {
                # try tiles in a spread order: the nrs evenly spaced ones first
                set i [expr {($s % $nrs) * $nc / $nrs + $s / $nrs}]
                if {$i >= $nc || [info exists used($name,$i,$side)]} continue
                lassign [dict get $tile($i,0) top] q0 q1 q2 q3
                lassign [dict get $tile($i,0) bot] p0 p1 p2 p3
                set rx [expr {$side eq "top" ? $q0+1.5 : $p2-1.5}]
                set ty0 [expr {$p3 + 2.0}]
                set rb [list [expr {$rx-1.0}] $ty0 [expr {$rx+1.0}] [expr {$ty($net)+0.5}]]
                set clear 1
                foreach r $m4 { if {[m4gap $rb $r] < 0.5} { set clear 0; break } }
                if {!$clear} continue
                set used($name,$i,$side) 1
                if {$side eq "top"} {
                    lay::rect metal6 [expr {$rx-1.0}] [expr {$q3-0.5}] [expr {$rx+1.0}] [expr {$ty0+2.0}]
                    lay::via 4 6 [expr {$rx-1.0}] $ty0 [expr {$rx+1.0}] [expr {$ty0+2.0}]
                } else {
                    lay::rect metal5 [expr {$rx-1.0}] [expr {$p3-0.5}] [expr {$rx+1.0}] [expr {$ty0+2.0}]
                    lay::via 4 5 [expr {$rx-1.0}] $ty0 [expr {$rx+1.0}] [expr {$ty0+2.0}]
                }
                lay::rect metal4 {*}$rb
                lay::via 3 4 [expr {$rx-1.0}] [expr {$ty($net)-0.5}] [expr {$rx+1.0}] [expr {$ty($net)+0.5}]
                set tx0($net) [expr {min($tx0($net),$rx)}]; set tx1($net) [expr {max($tx1($net),$rx)}]
                lappend m4 [list {*}$rb $net "decap $name riser $net x=$rx"]
                incr got
            }
            if {$got == 0} { puts "lna_core: ERROR decap $name: no clear riser for $net" }
            puts "lna_core: decap $name: $rows x $nc tiles ($nt), $got risers on $net"
        }
        set xd [expr {$xd + $nc*$tp - 3.0 + $dgap}]
    }
}

# a landing drop (TopMetal1, centre x, half-width hw) crosses its own net's channel track on its way down to
# the device: a via stack 3-6 there joins the track to the landing (issue 14 re-centre: the devices on the
# track, Cex/Cf/Rb1 on g1 and s1, C3's bottom plate on g3, were reached through the device pad's 0.6 um
# metal4 riser and one via3 cut: 22.5 ohm from M1's source to Cex, 26 ohm from the L5 stub to C3)
proc landtap {net x hw} {
    global ty thw tx0 tx1 m4 nets
    if {$net ni $nets || ![info exists ty($net)]} return
    set h [expr {max($thw($net), 0.8)}]
    set x0 [expr {$x-$hw+0.3}]; set x1 [expr {$x+$hw-0.3}]
    set y0 [expr {$ty($net)-$h}]; set y1 [expr {$ty($net)+$h}]
    # clear of the net's own via grids at the track (a device riser's track pad): two grids side by side
    # would break the via spacing (V3.b, V4.b), so the tap is clipped 0.3 um short of them
    foreach r $m4 {
        lassign $r r0 r1 r2 r3 rn
        if {$rn ne $net || $r3 < $y0 || $r1 > $y1 || $r2 < $x0-0.3 || $r0 > $x1+0.3} continue
        if {($r0+$r2)/2.0 > $x} { set x1 [expr {min($x1, $r0-0.3)}] } else { set x0 [expr {max($x0, $r2+0.3)}] }
    }
    if {$x1 - $x0 < 1.6} { puts "lna_core: landing tap $net at x [format %.1f $x]: no room, not drawn"; return }
    set b [list $x0 $y0 $x1 $y1]
    lay::via 3 6 {*}$b
    lappend m4 [list {*}$b $net "landing tap $net x=[format %.1f $x]"]
    set tx0($net) [expr {min($tx0($net),$x)}]; set tx1($net) [expr {max($tx1($net),$x)}]
    puts "lna_core: landing tap $net onto its track at x [format %.1f $x]"
}
# ---------------- spirals, top row
# a riser x in the stack box [sx, sx+3] whose track pad is clear of other nets' metal4 risers
proc freex {net sx} {
    global risers ty m4
    foreach off {1.5 1.0 2.0 0.5 2.5} {
        set rx [expr {$sx + $off}]
        if {[m4free [list [expr {$rx-0.5}] [expr {$ty($net)-0.5}] [expr {$rx+0.5}] [expr {$ty($net)+0.5}]] $net]} { return $rx }
    }
    return ""
}
supstacks
set yb [expr {$chtop + 10.0}]
set xc 0.0
set gcur -1
foreach sp $spl {
    lassign $sp name model nodes g
    if {$g != $gcur} { set gcur $g; set xc $grx0($g) }
    lassign $nodes nla nlb nsub
    set fh [open [file join $P(-spdir) $model.geom]]; set gt [read $fh]; close $fh
    regexp -line {^ind=(\S+) (\S+) (\S+) (\S+)} $gt -> i0 i1 i2 i3
    regexp {wu=(\S+)} $gt -> wu
    set xLrel [expr {$i0 - 2.0 - $wu - 3.0}]
    set zone [leadzone $nodes]
    set mir [expr {$name in $spmirror}]
    # a mirrored spiral that is its group's last: its slot ends at the group's end (the next group's
    # devices then start at its leads)
    if {$mir && [info exists gend($g)] && [lindex $spl [expr {[lsearch -index 0 $spl $name]+1}] 3] != $g} {
        set xc [expr {max($xc, $gend($g) - [spadv $model $nodes])}]
    }
    set xcnext [expr {$xc + [spadv $model $nodes]}]
    set Sx [expr {$mir ? $xc + $i2 + 5.0 : $xc + $zone - $xLrel}]
    set Sy [expr {$yb - $i1}]
    set S [lay::spiral $P(-spdir) $model $Sx $Sy $name]
    set xL [dict get $S xL]
    if {$mir} {
        # mirrored spiral (RF floorplan, issue 14 deliver 5): leads on the right, the zone right of the
        # lead ends; the cell is flipped about its own origin (the spiral's centre)
        select cell $name
        lassign [box values] mb0 mb1 mb2 mb3
        sideways
        set dmv [expr {2.0*$Sx - $mb0 - $mb2}]
        if {abs($dmv) > 0.001} { move [expr {$dmv > 0 ? "e" : "w"}] [lay::u [expr {abs($dmv)}]] }
        select clear
        set xR [expr {2.0*$Sx - $xL}]
    }
    # LA: lead extended to the left, stack (TopVia2/TopVia1) at its end; LB: stack at or left of
    # the lead end. Each stack drops a metal5 riser to its net's track; the riser x is chosen
    # clear of the devices' metal4 risers that cross that track.
    set ya [dict get $S yLA]; set ha [expr {[dict get $S wLA]/2.0}]
    set yl [dict get $S yLB]; set hl [expr {[dict get $S wLB]/2.0}]
    set pick {}
    if {$mir} {
        # mirrored spiral with a supply lead: the supply drop at the zone's right end (6 um clear of
        # the next group), the other lead's stack between the lead ends and the drop
        if {!($nla in $sup || $nlb in $sup)} { error "lna_core: mirrored spiral $name without a supply lead" }
        set sn [expr {$nla in $sup ? "la" : "lb"}]
        set dx1 [expr {$xcnext - 6.0}]; set dx0 [expr {$dx1 - 10.0}]
        set on [expr {$sn eq "la" ? $nlb : $nla}]
        set s0 [expr {[info exists rfland($name)] ? $xR+3.0 : $xR}]
        for {set so $s0} {$so+3.0 <= $dx0-2.5} {set so [expr {$so+0.5}]} {
            set ro [freex $on $so]
            if {$ro ne ""} { set pick [list $so $ro]; break }
        }
        if {![llength $pick]} { error "lna_core: no free riser position for mirrored spiral $name" }
        lassign $pick so ro
        set snet [expr {$sn eq "la" ? $nla : $nlb}]
        set sy [expr {$sn eq "la" ? $ya : $yl}]; set sh [expr {$sn eq "la" ? $ha : $hl}]
        set oy [expr {$sn eq "la" ? $yl : $ya}]; set oh [expr {$sn eq "la" ? $hl : $ha}]
        lay::rect metal7 [expr {$xR-0.5}] [expr {$sy-$sh}] $dx1 [expr {$sy+$sh}]
        lassign $band($snet) y0 y1 lyr
        lay::rect metal7 $dx0 [expr {$y0+1.0}] $dx1 [expr {$sy+$sh}]
        if {$lyr eq "metal6"} { lay::via 6 7 $dx0 [expr {$y0+1.0}] $dx1 [expr {$y1-1.0}] }
        set bx0($snet) [expr {min($bx0($snet), $dx0)}]; set bx1($snet) [expr {max($bx1($snet), $dx1)}]
        lappend sdrops [list $snet $dx0 $dx1 $name]
        if {$snet ni $ports && $snet ni $pexnets} {
            lappend pexnets $snet
            lappend pexpins [list "${name}_$sn" metal7 {*}[lmap v [list $xR [expr {$sy-1.5}] [expr {$xR+3.0}] [expr {$sy+1.5}]] {format %.3f $v}] $snet]
        }
        if {$so+3.0 > $xR} { lay::rect metal7 [expr {$xR-0.5}] [expr {$oy-$oh}] [expr {$so+3.5}] [expr {$oy+$oh}] }
        set leadl [list $on $so $oy $ro]
    } elseif {$nla in $sup || $nlb in $sup} {
        # a supply lead: TopMetal2 drop (10 um) at the zone's left (11 um clear of the previous
        # spiral), the lead extended to it; the other lead's stack at least 2.5 um right of the drop
        set sn [expr {$nla in $sup ? "la" : "lb"}]
        set dx0 [expr {$xc + 6.0}]; set dx1 [expr {$dx0 + 10.0}]
        set on [expr {$sn eq "la" ? $nlb : $nla}]
        # a landed lead's TopMetal1 drop keeps 2 um left of the lead ends (the spiral's TopMetal1
        # underpass leaves there)
        set s0 [expr {[info exists rfland($name)] ? $xL-6.0 : $xL-3.0}]
        for {set so $s0} {$so >= $dx1+2.5} {set so [expr {$so-0.5}]} {
            set ro [freex $on $so]
            if {$ro ne ""} { set pick [list $so $ro]; break }
        }
        if {![llength $pick]} { error "lna_core: no free riser position for spiral $name" }
        lassign $pick so ro
        set snet [expr {$sn eq "la" ? $nla : $nlb}]
        set sy [expr {$sn eq "la" ? $ya : $yl}]; set sh [expr {$sn eq "la" ? $ha : $hl}]
        set oy [expr {$sn eq "la" ? $yl : $ya}]; set oh [expr {$sn eq "la" ? $hl : $ha}]
        lay::rect metal7 $dx0 [expr {$sy-$sh}] [expr {$xL+0.5}] [expr {$sy+$sh}]
        lassign $band($snet) y0 y1 lyr
        lay::rect metal7 $dx0 [expr {$y0+1.0}] $dx1 [expr {$sy+$sh}]
        if {$lyr eq "metal6"} { lay::via 6 7 $dx0 [expr {$y0+1.0}] $dx1 [expr {$y1-1.0}] }
        set bx0($snet) [expr {min($bx0($snet), $dx0)}]; set bx1($snet) [expr {max($bx1($snet), $dx1)}]
        lappend sdrops [list $snet $dx0 $dx1 $name]
        if {$snet ni $ports && $snet ni $pexnets} {
            lappend pexnets $snet
            lappend pexpins [list "${name}_$sn" metal7 {*}[lmap v [list [expr {$xL-3.0}] [expr {$sy-1.5}] $xL [expr {$sy+1.5}]] {format %.3f $v}] $snet]
        }
        if {$so < $xL} { lay::rect metal7 [expr {$so-0.5}] [expr {$oy-$oh}] [expr {$xL+0.5}] [expr {$oy+$oh}] }
        set leadl [list $on $so $oy $ro]
    } else {
    for {set sA [expr {$xL-7.0}]} {$sA > $xL-40.0 && ![llength $pick]} {set sA [expr {$sA-1.0}]} {
        set rA [freex $nla $sA]
        if {$rA eq ""} continue
        set dB [expr {[info exists rfland($name)] && [lindex $rfland($name) 1] eq "lb" ? 7.0 : 4.5}]
        set sB0 [expr {$dB > 5.0 ? $xL-6.0 : $xL+0.2}]
        for {set sB $sB0} {$sB >= $sA+$dB} {set sB [expr {$sB-1.0}]} {
            set rB [freex $nlb $sB]
            if {$rB ne ""} { set pick [list $sA $rA $sB $rB]; break }
        }
    }
    if {![llength $pick]} { error "lna_core: no free riser position for spiral $name" }
    lassign $pick sA rA sB rB
    lay::rect metal7 [expr {$sA-0.5}] [expr {$ya-$ha}] [expr {$xL+0.5}] [expr {$ya+$ha}]
    if {$sB < $xL} { lay::rect metal7 [expr {$sB-0.5}] [expr {$yl-$hl}] [expr {$xL+0.5}] [expr {$yl+$hl}] }
    set leadl [list $nla $sA $ya $rA $nlb $sB $yl $rB]
    }
    # the lead named in rfland lands on its devices (RF floorplan step 2): a 5 um TopMetal1 path from the lead
        # stack down to its level in the channel (no other TopMetal1 there), along it, and down onto each
        # target: a MOS plate (via stack 4-6; a source plate extended 5 um below the device row, a
        # drain plate 2 um above the device) or a MIM cap's top plate (TopMetal1 itself)
    foreach rfa {rfland rfland2} {
    if {[info exists ${rfa}($name)]} {
            lassign [set ${rfa}($name)] lvl lead targets lw
            if {$lw eq ""} { set lw 5.0 }
            set hw [expr {$lw/2.0}]
            set on [expr {$lead eq "la" ? $nla : $nlb}]
            foreach {net sx sy rx} $leadl { if {$net eq $on} { set so $sx; set oy $sy } }
            lappend landnet($name) $on
            # the run's lower edge is fixed per level (a wider run grows upwards)
            set yj [expr {$chtop - 6.5 - 8.0*$lvl + $hw}]
            # the drop from the lead stack: on the stack's side away from the lead ends (a mirrored
            # spiral's lead ends are on its right)
            set dl [expr {$mir ? $so-1.0 : $so+4.0-$lw}]
            set xs [list [expr {$dl+$hw}]]
            lay::rect metal6 $dl [expr {$yj-$hw}] [expr {$dl+$lw}] [expr {$oy+1.5}]
            foreach tg $targets {
                lassign $tg ldev lside
                if {$ldev eq "capbot"} {
                    # a MIM cap's bottom-plate tab (metal5, above the tile): TopVia1 stack on it
                    set sk $capbot($lside)
                    lay::via 5 6 {*}$sk
                    set qc [expr {([lindex $sk 0]+[lindex $sk 2])/2.0}]
                    lay::rect metal6 [expr {$qc-$hw}] [lindex $sk 1] [expr {$qc+$hw}] [expr {$yj+$hw}]
                    lappend xs $qc
                    puts "lna_core: lead $name $on lands on cap $lside bottom plate (x [format %.1f $qc])"
                    continue
                }
                if {$ldev eq "cap"} {
                    lassign $captop($lside) q0 q1 q2 q3
                    set qc [expr {($q0+$q2)/2.0}]
                    lay::rect metal6 [expr {$qc-$hw}] [expr {$q1+1.0}] [expr {$qc+$hw}] [expr {$yj+$hw}]
                    lappend xs $qc
                    puts "lna_core: lead $name $on lands on cap $lside top plate (TopMetal1, x [format %.1f $qc])"
                    continue
                }
                if {$lside eq "G"} {
                    # gate: a 3.4 um stack 3-6 left of the gate pad, joined to it on metal3
                    lassign $apad($ldev,G) gx gy
                    set sk [list [expr {$gx-4.0}] [expr {$gy-1.7}] [expr {$gx-0.2}] [expr {$gy+1.7}]]
                    lay::via 3 6 {*}$sk
                    lappend m4 [list {*}$sk $on "gate stack $ldev"]
                    set kc [expr {([lindex $sk 0]+[lindex $sk 2])/2.0}]
                    lay::rect metal6 [expr {$kc-$hw}] [lindex $sk 1] [expr {$kc+$hw}] [expr {$yj+$hw}]
                    lappend xs $kc
                    puts "lna_core: lead $name $on lands on $ldev G (TopMetal1 at y [format %.1f $yj], x [format %.1f $kc])"
                    landtap $on $kc $hw
                    continue
                }
                lassign $plate($ldev,$lside) p0 p1 p2 p3
                if {$lside eq "S"} {
                    set e [list $p0 [expr {$rowbot0 - 5.0}] [expr {$p0+10.0}] $p3]
                    set sk [list [expr {$p0+1.0}] [expr {$rowbot0 - 4.9}] [expr {$p0+9.0}] [expr {$p3-0.1}]]
                } else {
                    set e [list [expr {$p2-9.0}] $p1 $p2 [expr {$p3+2.0}]]
                    # clear of the cascode bridge's metal5 on the device's left (1 um)
                    set k0 [expr {$p2-8.5}]
                    if {[info exists brend($ldev)]} { set k0 [expr {max($k0, $brend($ldev)+1.0)}] }
                    set sk [list $k0 [expr {$p1+0.1}] [expr {$p2-0.5}] [expr {$p3+1.9}]]
                }
                lay::rect metal4 {*}$e
                lappend m4 [list {*}$e $on "plate $ldev $lside extension"]
                lay::via 4 6 {*}$sk
                set kc [expr {([lindex $sk 0]+[lindex $sk 2])/2.0}]
                lay::rect metal6 [expr {$kc-$hw}] [lindex $sk 1] [expr {$kc+$hw}] [expr {$yj+$hw}]
                lappend xs $kc
                puts "lna_core: lead $name $on lands on $ldev $lside (TopMetal1 at y [format %.1f $yj], x [format %.1f $kc])"
                if {$ldev in {M1 M3}} { landtap $on $kc $hw }
            }
            lay::rect metal6 [expr {[tcl::mathfunc::min {*}$xs]-$hw}] [expr {$yj-$hw}] [expr {[tcl::mathfunc::max {*}$xs]+$hw}] [expr {$yj+$hw}]
            puts [format "lna_core: landing %s %s: run x %.1f .. %.1f (%.1f um)" $name $on [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [expr {[tcl::mathfunc::max {*}$xs]-[tcl::mathfunc::min {*}$xs]}]]
        }
    }
    foreach {net sx sy rx} $leadl {
        lay::via 5 7 $sx [expr {$sy-1.5}] [expr {$sx+3.0}] [expr {$sy+1.5}]
        # where the spiral's lead meets the routing: flow/run_pex.tcl makes a port here
        # (only on nets that are no subckt port and no other spiral's: Magic's resistance extraction
        # stops on ports shorted together; those spirals attach at the port in the bench)
        if {$net ni $ports && $net ni $pexnets} {
            lappend pexnets $net
            lappend pexpins [list "${name}_[expr {$net eq $nla ? {la} : {lb}}]" metal7 {*}[lmap v [list $sx [expr {$sy-1.5}] [expr {$sx+3.0}] [expr {$sy+1.5}]] {format %.3f $v}] $net]
        }
        # a landed lead (TopMetal1 onto its devices) keeps no riser to the channel
        if {[info exists landnet($name)] && $net in $landnet($name)} continue
        # 3 um metal5 riser (issue 14: a 1 um riser of about 100 um was 9 ohm in series with the lead)
        lay::rect metal5 [expr {$rx-1.5}] [expr {$ty($net)-0.5}] [expr {$rx+1.5}] $sy
        lappend m5 [list [expr {$rx-1.5}] [expr {$ty($net)-0.5}] [expr {$rx+1.5}] $sy $net "spiral $name riser $net x=$rx"]
        lay::via 3 5 [expr {$rx-0.5}] [expr {$ty($net)-0.5}] [expr {$rx+0.5}] [expr {$ty($net)+0.5}]
        set tx0($net) [expr {min($tx0($net),$rx)}]; set tx1($net) [expr {max($tx1($net),$rx)}]
        lappend risers [list $rx [expr {$ty($net)-0.5}] [expr {$ty($net)+0.5}] $net 0.5]
        lappend m4 [list [expr {$rx-0.5}] [expr {$ty($net)-0.5}] [expr {$rx+0.5}] [expr {$ty($net)+0.5}] $net "spiral $name pad $net x=$rx"]
    }
    set xc $xcnext
    regexp {nr=(\S+) w=(\S+) s=(\S+)} $gt -> nr sw ss
    regexp -line {^din=(\S+)} $gt -> din
    # the schematic instance carries the kit inductor's w s d(inner) nr_r: the drawn spiral must be it
    set ipars [lindex [lsearch -inline -index 0 $devs $name] 3]
    foreach {k v} [list w $sw s $ss d $din nr_r $nr] {
        if {[dict exists $ipars $k]} {
            set sv [dict get $ipars $k]; if {$k ne "nr_r"} { set sv [expr {[num $sv]*1e6}] }
            if {abs($sv - $v) > 0.006} { puts "lna_core: ERROR spiral $name drawn $k=$v, schematic $k=$sv"; set spbad 1 }
        }
    }
    lappend cdl "L$name $nla $nlb vss inductor w=${sw}e-6 s=${ss}e-6 d=[format %.4f $din]e-6 nr_r=$nr"
}
# cascode nodes between devices that are not neighbours (RF floorplan, issue 14 deliver 5: n1 from M1's
# drain plate to M2's source plate): a 5 um TopMetal1 run at channel level 3 (below every landing run, so
# that no landing drop crosses it), a via stack 4-6 onto each plate (drain: right part, 2 um above the
# device; source: left 5.5 um, extended 5 um below the device row, clear of a drain landing on the same
# device)
# planted fault open: the n3 run (M3 drain to M4 source), else the first run, is cut
set opennet [expr {"n3" in $runnets ? "n3" : [lindex $runnets 0]}]
if {$P(-fault) eq "open" && $opennet eq ""} { puts "lna_core: ERROR fault open: no TopMetal1 run to cut" }
foreach pr $plruns {
    lassign $pr a b net
    set lw 5.0; set hw [expr {$lw/2.0}]
    set yj [expr {$chtop - 6.5 - 8.0*3 + $hw}]
    lassign $plate($a,D) p0 p1 p2 p3
    set e [list [expr {$p2-9.0}] $p1 $p2 [expr {$p3+2.0}]]
    set sk [list [expr {$p2-8.5}] [expr {$p1+0.1}] [expr {$p2-0.5}] [expr {$p3+1.9}]]
    lay::rect metal4 {*}$e
    lappend m4 [list {*}$e $net "plate $a D extension"]
    lay::via 4 6 {*}$sk
    set xa [expr {([lindex $sk 0]+[lindex $sk 2])/2.0}]
    lay::rect metal6 [expr {$xa-$hw}] [lindex $sk 1] [expr {$xa+$hw}] [expr {$yj+$hw}]
    lassign $plate($b,S) p0 p1 p2 p3
    set e [list $p0 [expr {$rowbot0 - 5.0}] [expr {$p0+6.0}] $p3]
    set sk [list [expr {$p0+0.5}] [expr {$rowbot0 - 4.9}] [expr {$p0+5.5}] [expr {$p3-0.1}]]
    if {$p2 - $p0 < 16.0} {
        # a narrow device (M4: 9.5 um): the drain landing's stack takes the plate's width, so the source
        # is reached by a metal5 tab at the source plate's height (below the ring's probed contact and the
        # drain stack) from a TopMetal1 drop 8-13 um left of the plate, outside the guard ring
        lay::via 4 5 [expr {$p0+0.2}] [expr {$p1+0.1}] [expr {$p0+3.0}] [expr {$p3-0.1}]
        lay::rect metal5 [expr {$p0-13.0}] $p1 [expr {$p0+3.0}] $p3
        set sk [list [expr {$p0-13.0}] [expr {$p1-3.0}] [expr {$p0-8.0}] $p3]
        lay::rect metal5 {*}$sk
        lay::via 5 6 {*}$sk
    } else {
    lay::rect metal4 {*}$e
    lappend m4 [list {*}$e $net "plate $b S extension"]
    lay::via 4 6 {*}$sk
    }
    set xb [expr {([lindex $sk 0]+[lindex $sk 2])/2.0}]
    lay::rect metal6 [expr {$xb-$hw}] [lindex $sk 1] [expr {$xb+$hw}] [expr {$yj+$hw}]
    if {$P(-fault) eq "open" && $net eq $opennet} {
        # planted fault open (issue 33): the run drawn with a 10 um gap at its middle (the net opened in the layout)
        set xm [expr {($xa+$xb)/2.0}]
        lay::rect metal6 [expr {min($xa,$xb)-$hw}] [expr {$yj-$hw}] [expr {$xm-5.0}] [expr {$yj+$hw}]
        lay::rect metal6 [expr {$xm+5.0}] [expr {$yj-$hw}] [expr {max($xa,$xb)+$hw}] [expr {$yj+$hw}]
        puts "lna_core: planted fault open: the $net TopMetal1 run cut at x [format %.1f [expr {$xm-5.0}]] .. [format %.1f [expr {$xm+5.0}]]"
    } else {
    lay::rect metal6 [expr {$xa-$hw}] [expr {$yj-$hw}] [expr {$xb+$hw}] [expr {$yj+$hw}]
    }
    # the net's name on the run (it has no channel track to carry it)
    lay::bx [expr {$xa-$hw}] [expr {$yj-$hw}] [expr {$xa+$hw}] [expr {$yj+$hw}]
    label $net c metal6
    puts "lna_core: run $net TopMetal1 $a D -> $b S at y [format %.1f $yj], x [format %.1f $xa] .. [format %.1f $xb] ([format %.1f [expr {abs($xb-$xa)}]] um)"
}
# ---------------- supply decap stripes (issue 14, deliver 5/6)
# Each gate stripe (TopMetal1 for vdd1/vdd2) and each ground stripe (TopMetal2 for vss) of a decap cell
# (lay::decap_straps) runs straight down to its own band, merging with it. Checked: the band is on the stripe's
# level, and no band of another net on that level, no spiral supply drop (TopMetal2) of another net, lies in
# the way (kit TopMetal1/TopMetal2 spacing 1.64/2.0 um, 2.5 um kept).
set dcstripes {}
foreach name $dcdevs {
    lassign $mpos($name) cx cy
    set dc [dict get $mos($name) decap]
    lassign [lrange [lindex [lsearch -inline -index 0 $devs $name] 2] 0 2] dnd dng dns
    foreach {net key w lv y0k} [list $dng g [dict get $dc wg] [dict get $dc gl] gy0 $dnd s [dict get $dc ws] [dict get $dc sl] sy0] {
        lassign $band($net) b0 b1 blyr
        if {$blyr ne "metal$lv"} { puts "lna_core: ERROR decap $name: $net band on $blyr, stripes on metal$lv"; continue }
        set ytop [expr {$cy + [dict get $dc $y0k] + 0.5}]
        foreach x [dict get $dc $key] {
            set xa [expr {$cx+$x-$w/2.0}]; set xb [expr {$cx+$x+$w/2.0}]
            lay::rect metal$lv $xa $b0 $xb $ytop
            lappend dcstripes [list $xa $b0 $xb $ytop $net metal$lv "decap $name stripe $net x=[format %.2f [expr {$cx+$x}]]"]
            set bx0($net) [expr {min($bx0($net), $xa)}]; set bx1($net) [expr {max($bx1($net), $xb)}]
        }
        puts [format "lna_core: decap %s: %d %s stripes (metal%d, %.1f um) from y %.1f down to its band (y %.1f)" $name [llength [dict get $dc $key]] $net $lv $w $ytop $b0]
    }
}
# planted fault for this check (dcross): another band on a gate stripe's level widened under the first decap
# (as if that band's connections spanned it): the check must stop the build
if {$P(-fault) eq "dcross"} {
    set pl 0
    foreach st $dcstripes {
        lassign $st xa ya xb yb net lyr what
        foreach n $sup {
            lassign $band($n) c0 c1 clyr
            if {$n eq $net || $clyr ne $lyr || $c1 <= $ya || $c0 >= $yb} continue
            set bx0($n) [expr {min($bx0($n), $xa)}]; set bx1($n) [expr {max($bx1($n), $xb)}]
            puts "lna_core: planted fault dcross: the $n band widened under $what"
            set pl 1; break
        }
        if {$pl} break
    }
}
foreach st $dcstripes {
    lassign $st xa ya xb yb net lyr what
    foreach n $sup {
        if {$n eq $net} continue
        lassign $band($n) c0 c1 clyr
        if {$clyr ne $lyr || $c1 <= $ya || $c0 >= $yb} continue
        if {$bx0($n)-1.0 < $xb+2.5 && $bx1($n)+1.0 > $xa-2.5} { puts "lna_core: ERROR $what crosses the $n band ($lyr)" }
    }
    if {$lyr eq "metal7"} {
        foreach dr $sdrops {
            lassign $dr dn d0 d1 dsp
            if {$dn ne $net && $d0 < $xb+2.5 && $d1 > $xa-2.5} { puts "lna_core: ERROR $what meets the $dsp supply drop ($dn)" }
        }
    }
}
# riser clearance check (metal4 pads and risers of different nets)
# planted fault for this check: a metal4 stub of another net 0.15 um right of the first riser
if {$P(-fault) eq "m4gap"} {
    lassign [lindex $m4 0] a0 a1 a2 a3
    lay::rect metal4 [expr {$a2+0.15}] $a1 [expr {$a2+0.75}] [expr {$a1+1.0}]
    lappend m4 [list [expr {$a2+0.15}] $a1 [expr {$a2+0.75}] [expr {$a1+1.0}] fault_net "planted stub"]
}
# every metal4 box (device risers, their track pads, spiral track pads) against every other of
# a different net: the boxes are exactly what is painted on metal4 in the top cell
set bad 0
for {set a 0} {$a < [llength $m4]} {incr a} {
    set ra [lindex $m4 $a]
    for {set b [expr {$a+1}]} {$b < [llength $m4]} {incr b} {
        set rb [lindex $m4 $b]
        set g [m4gap $ra $rb]
        if {[lindex $ra 4] eq [lindex $rb 4]} {
            # same net: a gap under 0.21 um is still an M4.b error (the deck is geometric); two
            # pads on one track are merged by a metal4 bridge, anything else is reported
            if {$g >= 0 && $g < 0.21 - 1e-6} {
                lassign $ra a0 a1 a2 a3; lassign $rb b0 b1 b2 b3
                if {abs($a1-$b1) < 1e-6 && abs($a3-$b3) < 1e-6} {
                    lay::rect metal4 [expr {min($a0,$b0)}] $a1 [expr {max($a2,$b2)}] $a3
                    puts "lna_core: note metal4 bridge (same net, gap [format %.3f $g] um): [lindex $ra 5] / [lindex $rb 5]"
                } else {
                    puts "lna_core: ERROR metal4 gap [format %.3f $g] um (same net): [lindex $ra 5] / [lindex $rb 5]"; incr bad
                }
            }
            continue
        }
        if {$g < 0.21 - 1e-6} {
            puts "lna_core: ERROR metal4 [expr {$g < 0 ? {short} : [format {gap %.3f um} $g]}]: [lindex $ra 5] / [lindex $rb 5]"; incr bad
        }
    }
}
# metal5 tracks against every metal5 spiral riser of another net (kit M5.b 0.21 um)
foreach n $nets {
    if {$trl($n) ne "metal5" || $tx0($n) > $tx1($n)} continue
    set tb [list [expr {$tx0($n)-0.5}] [expr {$ty($n)-0.5}] [expr {$tx1($n)+0.5}] [expr {$ty($n)+0.5}]]
    foreach r $m5 {
        if {[lindex $r 4] eq $n} continue
        set g [m4gap $tb $r]
        if {$g < 0.21 - 1e-6} { puts "lna_core: ERROR metal5 [expr {$g < 0 ? {short} : [format {gap %.3f um} $g]}]: track $n / [lindex $r 5]"; incr bad }
    }
}
# supply bands (after every riser and drop is known: each spans its connections)
set ylow 1e9
foreach n $sup {
    lassign $band($n) y0 y1 lyr
    if {$bx0($n) > $bx1($n)} { puts "lna_core: ERROR supply $n: no connection"; continue }
    lay::rect $lyr [expr {$bx0($n)-1.0}] $y0 [expr {$bx1($n)+1.0}] $y1
    set ylow [expr {min($ylow, $y0)}]
    puts [format "lna_core: band %-5s %s y %7.1f .. %7.1f x %7.1f .. %7.1f" $n $lyr $y0 $y1 $bx0($n) $bx1($n)]
}
# tracks; ports run to the left end of the channel and carry the labels
set xleft -10.0
# RF ports keep short tracks: their pin sits on the track's own left end
set rfports {rfin rfout}
set pi 1
foreach n $nets {
    if {$tx0($n) > $tx1($n)} continue
    set a [expr {$n in $ports && $n ni $rfports ? $xleft : $tx0($n)-0.5}]
    lay::rect $trl($n) $a [expr {$ty($n)-$thw($n)}] [expr {$tx1($n)+0.5}] [expr {$ty($n)+$thw($n)}]
}
# track report (each net's channel track: y, x span, length in um; informative)
foreach n $nets { if {$tx0($n) <= $tx1($n)} { puts [format "lna_core: track %-8s y %6.1f x %7.1f .. %7.1f len %6.1f" $n $ty($n) $tx0($n) $tx1($n) [expr {$tx1($n)-$tx0($n)}]] } }
# internal nets carry their schematic name on the track's left end (the extraction then names
# its nodes after the schematic; LVS matches by topology either way)
foreach n $nets {
    if {$n in $ports || $tx0($n) > $tx1($n)} continue
    lay::bx [expr {$tx0($n)-0.5}] [expr {$ty($n)-0.5}] [expr {$tx0($n)+0.5}] [expr {$ty($n)+0.5}]
    label $n c $trl($n)
}
# supply pins on the block's bottom edge: vdd under the middle of its band (between the feed
# resistors), vss on a TopMetal2 tab from its band down to the edge, between the stage-1 ground lead
# (L2) and the stage-2 source (M3)
if {"vss" in $sup} {
    set xs {}
    foreach d $sdrops { if {[lindex $d 0] eq "vss" && [lindex $d 3] eq "L2"} { lappend xs [expr {([lindex $d 1]+[lindex $d 2])/2.0}] } }
    if {[info exists apad(M3,S)]} { lappend xs [lindex $apad(M3,S) 0] }
    set vsx [expr {[llength $xs] ? ([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs])/2.0 : ($bx0(vss)+$bx1(vss))/2.0}]
    # the tab crosses the vdd band's y range: keep it clear of the vdd band's x span (the pin must not lie
    # over another supply's metal)
    if {"vdd" in $sup && $vsx > $bx0(vdd)-8.0 && $vsx < $bx1(vdd)+8.0} { set vsx [expr {$bx0(vdd) - 8.0}] }
    lay::rect metal7 [expr {$vsx-5.0}] $ylow [expr {$vsx+5.0}] [expr {[lindex $band(vss) 0]+1.0}]
}
select top cell
set xright [lindex [box values] 2]
foreach n $ports {
    if {$n in $sup} {
        if {$n eq "vss"} {
            lay::pin $n metal7 [expr {$vsx-5.0}] $ylow [expr {$vsx+5.0}] [expr {$ylow+2.0}] $pi
        } else {
            lassign $band($n) y0 y1 lyr
            set vx [expr {($bx0($n)+$bx1($n))/2.0}]
            lay::pin $n $lyr [expr {$vx-5.0}] $y0 [expr {$vx+5.0}] [expr {$y0+2.0}] $pi
        }
        incr pi
        continue
    }
    if {$n eq "rfout"} {
        # rfout on the block's right edge (rfin on the left): the track runs on to the edge
        lay::rect $trl($n) [expr {$tx1($n)-0.5}] [expr {$ty($n)-$thw($n)}] $xright [expr {$ty($n)+$thw($n)}]
        lay::pin $n $trl($n) [expr {$xright-1.0}] [expr {$ty($n)-0.5}] $xright [expr {$ty($n)+0.5}] $pi
        incr pi
        continue
    }
    set a [expr {$n eq "rfin" ? $xleft : ($n in $rfports ? $tx0($n)-0.5 : $xleft)}]
    if {$n eq "rfin"} { lay::rect $trl($n) $xleft [expr {$ty($n)-$thw($n)}] [expr {$tx0($n)+0.5}] [expr {$ty($n)+$thw($n)}] }
    lay::pin $n $trl($n) $a [expr {$ty($n)-0.5}] [expr {$a+1.0}] [expr {$ty($n)+0.5}] $pi
    incr pi
}
# planted faults
if {$P(-fault) eq "short"} {
    # a drawn short: M2 drain riser to M2 gate riser, a metal4 bar just above both pads
    lassign $apad(M2,D) dx dy; lassign $apad(M2,G) gx gy
    set y [expr {max($dy,$gy) + 1.0}]
    lay::rect metal4 [expr {min($dx,$gx)-0.3}] [expr {$y-0.3}] [expr {max($dx,$gx)+0.3}] [expr {$y+0.3}]
}
if {$P(-fault) eq "spacing"} {
    # a spacing cut: a metal3 bar 0.15 um below the first track (M3.b 0.21)
    set n [lindex $nets 0]
    lay::rect metal3 $tx0($n) [expr {$ty($n)-$thw($n)-0.15-0.6}] [expr {$tx0($n)+5.0}] [expr {$ty($n)-$thw($n)-0.15}]
}
select top cell
drc check; drc catchup
puts "lna_core: magic drc count [drc list count total] (informative); metal4 spacing errors $bad"
select top cell
lassign [box values] a b c e
puts "lna_core: bbox [format %.1f [expr {$c-$a}]] x [format %.1f [expr {$e-$b}]] um = [format %.4f [expr {($c-$a)*($e-$b)*1e-6}]] mm2"
writeall force
gds write ${top}_magic
# spiral terminals for the post-layout bench: NAME LAYER x0 y0 x1 y1 NET (um), one a line
# (flow/run_pex.tcl: the port names the net; the net's own track label is dropped there)
set fh [open $top.pexpins w]
foreach p $pexpins { puts $fh [join $p { }] }
close $fh
set fh [open ${top}_drawn.cdl w]
puts $fh "* lna_core: the devices as drawn, written by blocks/lna/layout/lna_core.tcl from $P(-sch) (diagnostic; not the LVS reference)"
puts $fh "* (instance multipliers expanded, MIM caps over 30 um as parallel tiles, spirals as the kit inductor)"
puts $fh ".SUBCKT $top [join $ports { }]"
foreach c $cdl { puts $fh $c }
puts $fh ".ENDS"
close $fh
quit -noprompt
