#!/usr/bin/env tclsh
# stab_lowloss.tcl -- the stability row with the spirals' series R at the low-loss end of the model uncertainty
# (issue 25). The spec's stability row is measured with the spiral pi models' nominal R; the project's filament
# (PEEC) study (docs/spiral-peec.md) finds that R 1.8-3.5 times too high in band, and less loss is the worst
# case for stability. This bench runs the existing sp measurement (schematic: blocks/lna/bench/sp_bench.spice
# through flow/corners.tcl; extracted: blocks/lna/bench/pex_bench.tcl) with every spiral swapped for a
# lower-loss pi model, and writes the figures under corner names with a level suffix:
#   CORNER.LEVEL (schematic), rc.CORNER.LEVEL (extracted RC view)
# LEVEL (blocks/lna/bench/gen_spirals.tcl -> blocks/spiral/pi_model.tcl):
#   rpeec    -rmodel yue2: the winding's skin effect on both faces, no crowding term: the filament bound
#            (0-18 % above the filament R in band, docs/spiral-peec.md); underpass and vias as the default model
#   rdivF    -rscale 1/F: every series R of the default model (DC and the R(f) ladder) divided by F; the ladder's
#            L is re-balanced so that L at 4.15 GHz is unchanged (pi_model.tcl)
#   rnom     the default model through the same path (the known answer: equals the bench's nominal rows; held
#            where the nominal bench does not run, e.g. the extracted view beyond the CI corners)
# Only stability_min is held at these names (flow/check_spec.tcl -rows stability_min); the bench's other rows
# are written as informational x_ figures (x_s21_peak_db ...), their limits are held at the nominal model.
# The ladder's R(f) shape is kept at every level (the issue's own table used a flat series R at 4.15 GHz:
# docs/spiral-peec.md, "Stability over the spiral-loss uncertainty").
# Beside each figure a comment line gives K min, mu min and the frequency of the minimum (from the bench's own
# printed K(f), mu(f) table; the minimum read there must equal the bench's stability_min).
# usage (repo root): tclsh blocks/lna/bench/stab_lowloss.tcl -view sch|rc -corners LIST -levels LIST
#          -out FILE ?-raw FILE? ?-j N? ?-tag NAME?
#   -out  held file: stability_min LABEL VALUE, x_ rows, # comments
#   -raw  the bench's own lines with the suffixed labels (row names unchanged: flow/pex_compare.tcl reads them)
set root [file normalize [file dirname [info script]]/../../..]
cd $root
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(OMP_NUM_THREADS) 1
array set o {-view sch -corners tt -levels rpeec -out "" -raw "" -j 2 -tag stabll}
foreach {k v} $argv { if {![info exists o($k)]} { puts stderr "stab_lowloss: unknown option $k"; exit 2 }; set o($k) $v }
proc die {m} { puts stderr "stab_lowloss: ERROR: $m"; exit 1 }
if {$o(-view) ni {sch rc}} { die "-view sch|rc" }
if {$o(-out) eq ""} { die "-out FILE missing" }
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }

# ---- the spiral variants
set sdir build/lna/spirals/$o(-tag)
file mkdir $sdir
set sfile [dict create]
foreach l $o(-levels) {
    if {$l eq "rpeec"} { set opts {-rmodel yue2}
    } elseif {$l eq "rnom"} { set opts {}
    } elseif {[regexp {^rdiv([0-9]+(\.[0-9]+)?)$} $l -> f] && $f > 1} { set opts [list -rscale [format %.10g [expr {1.0/$f}]]]
    } else { die "unknown level '$l' (rpeec, rnom, rdivF with F > 1)" }
    set f $sdir/lna_spirals_$l.spice
    if {[catch {exec tclsh blocks/lna/bench/gen_spirals.tcl $f {*}$opts} m]} { die "gen_spirals $l: $m" }
    dict set sfile $l $f
}

# ---- runs
set raw ""; set stabf [dict create]
if {$o(-view) eq "sch"} {
    foreach l $o(-levels) {
        set d build/lna/$o(-tag)/sch_$l
        file delete -force $d
        foreach c [expr {$o(-corners) in {typ ci full} ? "tt" : $o(-corners)}] { file mkdir $d/$c/results }   ;# sp_bench writes its K/mu cross-check to ../results/
        set cmd [list tclsh flow/corners.tcl -j $o(-j) -root build/lna/sp -set $o(-corners) -out $d \
            -sub [list build/lna/spirals/lna_spirals.spice [dict get $sfile $l]] blocks/lna/bench/sp_bench.spice]
        if {[catch {exec {*}$cmd 2>@1} m]} { puts $m; die "corners.tcl failed at level $l" }
        set clist [string trim [slurp $d/corners.txt]]   ;# a set name (ci, full) expands here
        foreach line [split [slurp $d/results.txt] \n] {
            if {[regexp {^(\w+)\s+(\S+)\s+(\S+)\s*$} $line -> r c v]} { append raw "$r $c.$l $v\n" }
        }
        foreach c $clist { dict set stabf $c.$l $d/$c/sp_bench/sp_stab.txt }
    }
} else {
    set pairs {}
    foreach l $o(-levels) { lappend pairs .$l [dict get $sfile $l] }
    set tmp build/lna/results/$o(-tag)_rc_bench.txt
    set cmd [list tclsh blocks/lna/bench/pex_bench.tcl -views rc -corners $o(-corners) -spirals $pairs -tag $o(-tag) -j $o(-j) -out $tmp]
    if {[catch {exec {*}$cmd 2>@1} m]} { puts $m; die "pex_bench failed" }
    puts [join [lmap x [split $m \n] {expr {[string match "pex_bench rc.*one core*" $x] ? $x : [continue]}}] \n]
    foreach line [split [slurp $tmp] \n] {
        if {[regexp {^(\w+)\s+(\S+)\s+(\S+)\s*$} $line]} { append raw "$line\n" }
    }
    foreach c $o(-corners) { foreach l $o(-levels) { dict set stabf rc.$c.$l build/lna/$o(-tag)_rc_$c.$l/sp_stab.txt } }
}

# ---- K, mu and the frequency of the minimum from the bench's printed table (columns: index frequency K mu ...)
proc stab_table {f} {
    if {![file exists $f]} { die "no K/mu table $f" }
    set best {}
    foreach line [split [slurp $f] \n] {
        set t [regexp -all -inline {\S+} $line]
        if {[llength $t] < 4 || ![string is integer -strict [lindex $t 0]]} continue
        lassign $t i fr k mu
        if {![string is double -strict $fr] || ![string is double -strict $k] || ![string is double -strict $mu]} continue
        foreach {n v} [list K $k mu $mu] {
            if {![dict exists $best $n] || $v < [lindex [dict get $best $n] 0]} { dict set best $n [list $v $fr] }
        }
    }
    if {![dict exists $best K]} { die "no K/mu rows in $f" }
    return $best
}
set out "# blocks/lna/bench/stab_lowloss.tcl -view $o(-view): stability with the spirals at lower series R (levels: $o(-levels))\n"
set held ""; set tab {}
foreach line [split $raw \n] {
    if {![regexp {^(\w+) (\S+) (\S+)$} $line -> r lab v]} continue
    if {$r ne "stability_min"} { append held "[expr {[string match x_* $r] ? "" : "x_"}]$r $lab $v\n"; continue }
    set b [stab_table [dict get $stabf $lab]]
    lassign [dict get $b K] km kf; lassign [dict get $b mu] mm mf
    set mn [expr {min($km, $mm)}]
    if {abs($mn - $v) > 1e-4*max(1.0, abs($v))} { die "$lab: the table's min(K, mu) $mn differs from the bench's stability_min $v" }
    set at [expr {$km <= $mm ? [format "K at %.3f GHz" [expr {$kf/1e9}]] : [format "mu at %.3f GHz" [expr {$mf/1e9}]]}]
    append held "$line\n"
    append held [format "# %s: K min %.4f at %.3f GHz, mu min %.4f at %.3f GHz; min(K, mu) %.4f (%s)\n" $lab $km [expr {$kf/1e9}] $mm [expr {$mf/1e9}] $mn $at]
    lappend tab [format "%-46s %8.4f  %s" $lab $v $at]
}
# every corner at every level must have produced its figure (a run that failed leaves none)
set want [dict keys $stabf]
if {![llength $want]} { die "no runs (corners '$o(-corners)', levels '$o(-levels)')" }
foreach lab $want { if {[string first "\nstability_min $lab " "\n$raw"] < 0} { die "no stability figure at $lab" } }
spit $o(-out) "$out$held"
if {$o(-raw) ne ""} { spit $o(-raw) $raw }
puts "stab_lowloss: min(K, mu) over 10 MHz-20 GHz"
puts [join $tab \n]
puts "stab_lowloss: wrote $o(-out)"
