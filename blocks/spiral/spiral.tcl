# spiral.tcl -- Magic Tcl generator of an octagonal (or square) TopMetal2 spiral with a
# TopMetal1 underpass through TopVia2 (IHP SG13G2).  Own drawing; the kit's inductor2
# generator is not used.
#
# run (parameters through the environment, Magic has no clean argv for scripts):
#   SPIRAL_ARGS="-name L3 -nr 3 -w 8 -s 2.1 -d 211.52 [-shape oct|square] [-wu 8] -outdir build/spiral" \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         blocks/spiral/spiral.tcl </dev/null
# writes OUTDIR/NAME.mag, OUTDIR/NAME_magic.gds (no markers; patch_markers.py adds them)
# and OUTDIR/NAME.geom (key=value: IND box, pin boxes, the numbers the patch and LVS need).
#
# Geometry (centre at 0,0): turn k has centre-line half-size R_k = (d - w)/2 - k*(w+s).
# Each turn runs clockwise: left flat up, top, right flat down, bottom flat; it steps to the
# next turn along the bottom-left 45-degree side. The LB lead leaves the outer turn at the left,
# the inner end drops through TopVia2 into a TopMetal1 underpass that runs left under all
# turns and rises again outside the spiral into the LA lead (lower; the kit's extractor orders
# the terminals by position, so LA must be the lower port). Both leads cross the IND edge
# at the left. Octagon diagonals are exact 45-degree edges on the 0.005 um grid.

set g 0.005
proc gsnap {v} { global g; return [expr {round($v/$g)*$g}] }
array set P {-name spiral -nr 2 -w 8 -s 2.1 -d 100 -shape oct -wu "" -outdir build/spiral -margin 5}
if {[info exists env(SPIRAL_ARGS)]} { array set P $env(SPIRAL_ARGS) }
if {$P(-wu) eq ""} { set P(-wu) $P(-w) }
set name $P(-name); set n $P(-nr); set w $P(-w); set s $P(-s); set d $P(-d); set wu $P(-wu)
set oct [expr {$P(-shape) eq "oct"}]
set p [expr {$w + $s}]
set hw [expr {$w/2.0}]
set R0 [gsnap [expr {($d - $w)/2.0}]]
proc R {k} { global R0 p; return [expr {$R0 - $k*$p}] }
proc H {k} { global oct; if {$oct} { return [gsnap [expr {tan(3.141592653589793/8.0)*[R $k]}]] } else { return [R $k] } }

set Rin [R [expr {$n-1}]]
if {$w < 2.0 || $s < 2.0} { puts stderr "spiral: w and s must be >= 2.0 um (TM2.a/TM2.b)"; exit 1 }
if {$n < 2 || !$oct} {
    if {$Rin - [H [expr {$n-1}]] < 2.0*$w + $s} { puts stderr "spiral: inner turn too small for the underpass via"; exit 1 }
} else {
    # octagon: the inner end pad (x from -H+1, bottom edge -Rin-w/2) must keep s from the arm
    # that steps into the inner turn (centre line x + y = -R(n-2) - H(n-2))
    set k2 [expr {$n-2}]
    set cg [expr {((-[H [expr {$n-1}]] + 1.0) + (-$Rin - $hw) + [R $k2] + [H $k2])/sqrt(2.0) - $hw}]
    if {$cg < $s} { puts stderr "spiral: inner turn too small for the underpass via (pad to arm [format %.2f $cg] um)"; exit 1 }
}

# ---- centre line
set indx0 [expr {-$R0 - $hw - $P(-margin)}]                 ;# left IND edge
set xL [expr {$indx0 - 2.0 - $wu - 3.0}]                     ;# cell left edge (lead ends)
set y_s [gsnap [expr {-[H 0] * 1.0 + 0.0}]]
# LA leaves the outer turn a little below the lower-left vertex of turn 0
set y_s [gsnap [expr {-[H 0] - $p}]]
if {!$oct} { set y_s [gsnap [expr {-$Rin + $wu/2.0 + $hw + 3.0}]] }
# few turns: the underpass (at -Rin) comes within 2 um of that lead; join the left flat higher
if {$oct && $y_s < -$Rin + $wu/2.0 + $hw + 2.0} { set y_s [expr {ceil((-$Rin + $wu/2.0 + $hw + 2.1)/$g)*$g}] }
set pts [list [list $xL $y_s] [list [expr {-$R0}] $y_s]]
for {set k 0} {$k < $n} {incr k} {
    set r [R $k]; set h [H $k]
    lappend pts [list [expr {-$r}] $h] [list [expr {-$h}] $r] [list $h $r] [list $r $h] \
                [list $r [expr {-$h}]] [list $h [expr {-$r}]]
    if {$k < $n-1} {
        set r1 [R [expr {$k+1}]]
        if {$oct} {
            lappend pts [list [expr {-$h}] [expr {-$r}]] [list [expr {-$r1}] [expr {-$r - $h + $r1}]]
        } else {
            lappend pts [list [expr {-$r1}] [expr {-$r}]]
        }
    } else {
        set xe [expr {($oct ? -$h : -$r + $p) + $w + 1.0}]
        lappend pts [list $xe [expr {-$r}]]
    }
}
# drop collinear/duplicate points (square: corners coincide)
set clean {}
foreach q $pts {
    if {[llength $clean] && [lindex $clean end] eq $q} continue
    lappend clean $q
}
set pts $clean

# ---- offset the centre line by +-w/2 with mitred joins; offset components snapped
# (symmetric snapping keeps 45-degree edges exact)
proc unit {a b} {
    set dx [expr {[lindex $b 0]-[lindex $a 0]}]; set dy [expr {[lindex $b 1]-[lindex $a 1]}]
    set l [expr {hypot($dx,$dy)}]; return [list [expr {$dx/$l}] [expr {$dy/$l}]]
}
proc offs {i} {
    global pts hw
    set np [llength $pts]
    set ns {}
    if {$i > 0} { lassign [unit [lindex $pts [expr {$i-1}]] [lindex $pts $i]] ux uy; lappend ns [list [expr {-$uy}] $ux] }
    if {$i < $np-1} { lassign [unit [lindex $pts $i] [lindex $pts [expr {$i+1}]]] ux uy; lappend ns [list [expr {-$uy}] $ux] }
    if {[llength $ns] == 1} { lassign [lindex $ns 0] mx my } else {
        lassign [lindex $ns 0] ax ay; lassign [lindex $ns 1] bx by
        set den [expr {1.0 + $ax*$bx + $ay*$by}]
        set mx [expr {($ax+$bx)/$den}]; set my [expr {($ay+$by)/$den}]
    }
    return [list [gsnap [expr {$mx*$hw}]] [gsnap [expr {$my*$hw}]]]
}
set left {}; set right {}
for {set i 0} {$i < [llength $pts]} {incr i} {
    lassign [lindex $pts $i] x y; lassign [offs $i] ox oy
    lappend left  [list [gsnap [expr {$x+$ox}]] [gsnap [expr {$y+$oy}]]]
    lappend right [list [gsnap [expr {$x-$ox}]] [gsnap [expr {$y-$oy}]]]
}

# ---- draw
units microns
snap internal
cellname rename (UNNAMED) $name
edit
proc poly {layer plist} {
    set args {}
    foreach q $plist { lappend args [format %.3f [lindex $q 0]] [format %.3f [lindex $q 1]] }
    eval polygon $layer $args
}
proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}
for {set i 0} {$i < [llength $pts]-1} {incr i} {
    set j [expr {$i+1}]
    set quad [list [lindex $left $i] [lindex $left $j] [lindex $right $j] [lindex $right $i]]
    # manhattan segments as boxes (exact), diagonal ones as polygons
    set xs {}; set ys {}
    foreach q $quad { lappend xs [lindex $q 0]; lappend ys [lindex $q 1] }
    lassign [lindex $pts $i] xa ya; lassign [lindex $pts $j] xb yb
    if {$xa == $xb || $ya == $yb} {
        rect metal7 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
    } else {
        poly metal7 $quad
    }
}
# TopVia2 array: Magic's contact style -- paint via6 over the whole pad; its GDS output
# writes the TopVia2 cuts (0.9 um, 1.06 um space) with the metal enclosure itself.
# Returns the number of cuts for the record (same rule as the kit's cut pitch 1.96 um).
proc vias {cx cy a} {
    set hv [expr {$a/2.0}]
    rect via6 [expr {$cx-$hv}] [expr {$cy-$hv}] [expr {$cx+$hv}] [expr {$cy+$hv}]
    set nv [expr {max(1, int(floor(($a - 1.0 + 1.06)/1.96)))}]
    return [expr {$nv*$nv}]
}
# inner end pad: the last w of the last bottom flat; the underpass runs at y = -Rin
set yu [expr {-$Rin}]
set pad_in_x1 $xe; set pad_in_x0 [expr {$xe - $w}]
set hu [expr {$wu/2.0}]
set a_in [expr {min($w,$wu)}]
# outer pad outside the IND box: inside IND only the spiral is TopMetal2 (the kit counts
# TopMetal2 polygons in the core); the LB lead crosses the IND edge in TopMetal1 and rises
# to TopMetal2 outside. The kit connects IND pins to TopMetal2 outside IND only.
set pad_out_x1 [expr {$indx0 - 2.0}]
set pad_out_x0 [expr {$pad_out_x1 - $wu}]
rect metal6 $pad_out_x0 [expr {$yu-$hu}] $pad_in_x1 [expr {$yu+$hu}]
rect metal7 $pad_out_x0 [expr {$yu-$hu}] $pad_out_x1 [expr {$yu+$hu}]
# LB lead in TopMetal2 from the cell edge over the outer pad up to the IND edge
rect metal7 $xL [expr {$yu-$hu}] $indx0 [expr {$yu+$hu}]
set nv1 [vias [expr {($pad_in_x0+$pad_in_x1)/2.0}] $yu $a_in]
set nv2 [vias [expr {($pad_out_x0+$pad_out_x1)/2.0}] $yu $wu]
if {$yu + $hu + 2.0 > $y_s - $hw} { puts stderr "spiral: leads too close (LB at $y_s, LA at $yu)"; exit 1 }

# cuts: every turn but the innermost is cut on its right flat at y = h/2 and bridged by
# TopMetal1 through two TopVia2 arrays. The kit's LVS extractor counts the TopMetal2 pieces in
# the IND core as nr_r, so n turns must be n pieces. The gap (s + 1 um) keeps the smallest
# TopMetal2 space equal to s, which the extractor reads as the spacing.
set gap [expr {$s + 1.0}]
set ncut 0
for {set k 0} {$k < $n-1} {incr k} {
    set r [R $k]; set h [H $k]
    set yc [gsnap [expr {$h/2.0}]]
    # short flats (few turns, small d): the bridge reaches the top of the flat; the gap stays
    # above y = 1 (count_turns.py reads the turns on the ray at y = 0)
    set top_al 0
    if {$yc - $gap/2.0 - $w < 1.0} { set yc [gsnap [expr {$h - $gap/2.0 - $w}]]; set top_al 1 }
    if {$top_al && $yc - $gap/2.0 < 1.0} { puts stderr "spiral: right flat of turn $k too short for the cut"; exit 1 }
    if {!$top_al && ($yc - $gap/2.0 - $w < 1.0 || $yc + $gap/2.0 + $w > $h)} { puts stderr "spiral: right flat of turn $k too short for the cut"; exit 1 }
    rect metal6 [expr {$r-$hw}] [expr {$yc-$gap/2.0-$w}] [expr {$r+$hw}] [expr {$yc+$gap/2.0+$w}]
    box [format %.3fum [expr {$r-$hw}]] [format %.3fum [expr {$yc-$gap/2.0}]] [format %.3fum [expr {$r+$hw}]] [format %.3fum [expr {$yc+$gap/2.0}]]
    erase metal7
    vias $r [expr {$yc+$gap/2.0+$w/2.0}] $w
    vias $r [expr {$yc-$gap/2.0-$w/2.0}] $w
    incr ncut
}

# labels on the lead ends (outside the IND box)
box [format %.3fum $xL] [format %.3fum [expr {$y_s-$hw}]] [format %.3fum [expr {$xL+1.0}]] [format %.3fum [expr {$y_s+$hw}]]
label LB c metal7
port make 2
box [format %.3fum $xL] [format %.3fum [expr {$yu-$hu}]] [format %.3fum [expr {$xL+1.0}]] [format %.3fum [expr {$yu+$hu}]]
label LA c metal7
port make 1

# ---- IND box and pins for the patch
set ext [expr {$R0 + $hw + $P(-margin)}]
file mkdir $P(-outdir)
set fh [open [file join $P(-outdir) $name.geom] w]
puts $fh "name=$name"
puts $fh "nr=$n w=$w s=$s d=$d wu=$wu shape=$P(-shape)"
puts $fh "ind=$indx0 [expr {-$ext}] $ext $ext"
puts $fh "pinLB=[expr {$indx0-1.0}] [expr {$y_s-$hw}] [expr {$indx0+1.0}] [expr {$y_s+$hw}]"
puts $fh "pinLA=[expr {$indx0-1.0}] [expr {$yu-$hu}] [expr {$indx0+1.0}] [expr {$yu+$hu}]"
puts $fh "vias=$nv1 $nv2 cuts=$ncut"
puts $fh "din=[expr {$d - 2.0*$n*$w - 2.0*($n-1)*$s}]"
close $fh

select top cell
drc check
drc catchup
set nerr [drc list count total]
puts "spiral: $name magic drc count: $nerr (informative; sign-off is the kit's KLayout deck)"
foreach e [drc listall why] { puts "  magic drc: [lindex $e 0]" ; break }
cd $P(-outdir)
save $name
gds write ${name}_magic
quit -noprompt
