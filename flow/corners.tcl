#!/usr/bin/env tclsh
# Corner runner: one deck per (bench, corner), run in parallel through a generated Makefile.
# usage: tclsh flow/corners.tcl -set typ|ci|full|LIST -out DIR ?-j N? ?-root DIR? ?-results NAME? ?-resume|-gather? ?-first PATTERNS? DECK...
#   -set   typ | ci | full (57 + 12 reference-current corners) | mcSEEDxN (N Monte Carlo runs, seeds SEED..SEED+N-1), or an explicit Tcl list of corner names (see corner_parse)
#   -sub   {FROM TO ...}: replace text in every generated deck (a fault copy of a netlist for the design)
#   -resume  keep a finished run (done marker) whose generated deck text is unchanged: only within one design
#          state (the netlists a deck includes by path, e.g. build/lna/sch, are not compared)
#   -gather  run nothing: gather the finished runs of DIR (implies -resume); the others are listed as
#          unfinished (or failed) in DIR/run.txt and the exit status is 1 if any is missing
#   -first {PATTERN ...}: schedule the runs of corners matching these glob patterns first, in that order
#          (the results and corners.txt keep the set's order)
#   -out   run folder; DIR/<corner>/<bench>/ holds each deck, log and results
#   DECK   bench decks written for typical with these exact lines, which the runner rewrites:
#            .lib cornerMOSlv.lib mos_tt   .lib cornerRES.lib res_typ   .lib cornerCAP.lib cap_typ
#            .temp 27                      .param vdd=1.2
#          (in the deck or in project .inc files it includes, which are inlined; .temp may be absent,
#          `.param vsup=1.2` is accepted for vdd) and which write their figures ("ROW tt VALUE") to
#          NAME (default results.txt) in their cwd, or to the file named by `set res = ...`, which the
#          runner points at results.txt; `set corner = tt` gets the corner's name.
#          A `.include` line inside the .control section inlines control lines (flow/ngspice/*.inc: the
#          shared NF and DFT code), so these decks run only through this runner.
# Output: DIR/results.txt (every figure, corner field set to the corner's name), DIR/corners.txt.
set here [file dirname [file normalize [info script]]]
proc die {m} { puts stderr "corners: ERROR: $m"; exit 2 }

# Corner name: MOS_rRES_cCAP_TEMP_VDD, e.g. ss_rwcs_cwcs_125C_1.08V; 'tt' alone is typical.
# An optional suffix _iF scales the bench's reference current (the `iref_val=...u` .param of the LNA
# benches) by F: the +-10 % tolerance of the off-block reference, e.g. ss_rwcs_cwcs_125C_1.08V_i0.9.
proc corner_parse {name} {
    if {$name eq "tt"} { return {mos tt res typ cap typ temp 27 vdd 1.2 iref 1} }
    # mcN: Monte Carlo run N (seed N), process and mismatch together, 27 C, 1.2 V
    if {[regexp {^mc([0-9]+)$} $name -> seed]} { return [list mos stat_mm res typ_stat cap typ_stat temp 27 vdd 1.2 iref 1 seed $seed] }
    if {![regexp {^(tt|ss|ff|sf|fs)_r(typ|bcs|wcs)_c(typ|bcs|wcs)_(m?[0-9]+)C_([0-9.]+)V(?:_i([0-9]+\.[0-9]+))?$} $name -> m r c t v i]} {
        die "bad corner name '$name' (want e.g. ss_rwcs_cwcs_125C_1.08V, ss_rwcs_cwcs_125C_1.08V_i0.9 or tt)"
    }
    if {$i eq ""} { set i 1 } elseif {$i == 1.0} { die "bad corner name '$name': _i1.0 is the nominal reference, leave the suffix off" }
    return [list mos $m res $r cap $c temp [string map {m -} $t] vdd $v iref $i]
}
proc corner_name {m r c t v {i 1}} {
    set s [expr {$i == 1 ? "" : "_i$i"}]
    if {"$m$r$c$t$v" eq "tttyptyp271.2" && $s eq ""} { return tt }
    return "${m}_r${r}_c${c}_[string map {- m} $t]C_${v}V$s"
}
# Which corners, and why they bound the worst case: docs/corners.md.
proc corner_set {set} {
    switch -- $set {
        typ { return {tt} }
        ci  { return [list tt [corner_name ss wcs wcs 125 1.08] [corner_name ff bcs bcs -40 1.32]] }
        full {
            set l {}
            foreach m {tt ss ff sf fs} { foreach t {-40 27 125} { foreach v {1.08 1.2 1.32} {
                lappend l [corner_name $m typ typ $t $v] } } }
            foreach {m t v} {tt 27 1.2 ss 125 1.08 ff -40 1.32} { foreach r {bcs wcs} { foreach c {bcs wcs} {
                lappend l [corner_name $m $r $c $t $v] } } }
            # reference current +-10 % at the typical point, the two ci extremes and the three worst
            # corners of the 57 (S21, power, flatness/stability): 12 more, 69 in all
            foreach c {{tt typ typ 27 1.2} {ss wcs wcs 125 1.08} {ff bcs bcs -40 1.32}
                       {ss bcs wcs 125 1.08} {ff typ typ 125 1.32} {ff wcs bcs -40 1.32}} {
                foreach i {0.9 1.1} { lappend l [corner_name {*}$c $i] }
            }
            return [lsort -unique $l]
        }
        default {
            if {[regexp {^mc([0-9]+)x([0-9]+)$} $set -> s0 n]} {   ;# mcSEEDxN: N runs from seed SEED
                set l {}; for {set k 0} {$k < $n} {incr k} { lappend l mc[expr {$s0+$k}] }; return $l
            }
            foreach n $set { corner_parse $n }; return $set
        }
    }
}

set resume 0; set gather 0; set first {}; set nkept 0
proc prio {c} { set k 0; foreach p $::first { if {[string match $p $c]} { return $k }; incr k }; return $k }
set subs {}; set root ""; set cset typ; set out ""; set jobs [exec nproc]; set rname results.txt; set decks {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -set { set cset [lindex $argv [incr i]] }
        -out { set out [lindex $argv [incr i]] }
        -j   { set jobs [lindex $argv [incr i]] }
        -results { set rname [lindex $argv [incr i]] }
        -root { set root [file normalize [lindex $argv [incr i]]] }
        -sub  { lappend subs {*}[lindex $argv [incr i]] }
        -resume { set resume 1 }
        -gather { set gather 1; set resume 1 }
        -first { set first [lindex $argv [incr i]] }
        default { if {[string match -* $a]} { die "unknown option $a" }; lappend decks $a }
    }
}
if {$out eq "" || ![llength $decks]} { die "usage: corners.tcl -set typ|ci|full|LIST -out DIR ?-j N? DECK..." }
set corners [corner_set $cset]
file mkdir $out; set out [file normalize $out]; file delete -force $out/mos_stat_mm.lib

# Paths in a deck resolve against ROOT (-root; default the deck's folder), as ngspice resolves them
# against its working folder. Project files it includes are inlined, so the corner lines they hold are
# rewritten too; other paths are made absolute.
set repo [file normalize [file join $here ..]]
proc resolve {p root} {
    if {[file pathtype $p] ne "relative"} { return $p }
    return [file normalize [file join $root $p]]
}
proc inline {file root depth} {
    global repo
    if {$depth > 6} { die "$file: includes nested too deep" }
    set fh [open $file]; set txt [read $fh]; close $fh
    set lines {}
    foreach l [split $txt \n] {
        if {[regexp -nocase {^(\s*\.(?:include|inc|lib))\s+("?)([^"\s]+)("?)(.*)$} $l -> kw q1 p q2 rest]} {
            set a [resolve $p $root]
            # a nested include may also name its file relative to the including file's folder
            if {$depth > 0 && ![file exists $a] && [file exists [resolve $p [file dirname $file]]]} { set a [resolve $p [file dirname $file]] }
            foreach {from to} $::subs {   ;# a planted-fault copy in place of a design file
                if {[string first $from $a] >= 0} { set a [file normalize [string map [list $from $to] $a]]; set ::subused($from) 1 }
            }
            if {[file exists $a]} {
                set inrepo [string match $repo/* $a]
                set built  [string match $repo/build/* $a]
                if {[string match -nocase *.inc* $kw] && $inrepo && !$built && [string trim $rest] eq ""} {
                    lappend lines "* ---- inlined by flow/corners.tcl: $a" [inline $a $root [expr {$depth+1}]] "* ---- end $a"
                    continue
                }
                set l "$kw $q1$a$q2$rest"
            }
        }
        lappend lines $l
    }
    return [join $lines \n]
}
proc make_deck {src corner root} {
    set d [corner_parse $corner]
    set txt [inline $src $root 0]
    if {![regexp {(?m)^\.temp\s} $txt]} {   ;# ngspice's default is 27 C: make it explicit
        set txt "[lindex [split $txt \n] 0]\n.temp 27\n[join [lrange [split $txt \n] 1 end] \n]"
    }
    foreach {re key} {
        {(?m)^\.lib\s+cornerMOSlv\.lib\s+mos_tt\s*$} mos
        {(?m)^\.lib\s+cornerRES\.lib\s+res_typ\s*$}  res
        {(?m)^\.lib\s+cornerCAP\.lib\s+cap_typ\s*$}  cap
        {(?m)^\.temp\s+27\s*$}                       temp
        {(?m)^(\.param\s(?:.*\s)?)(vdd|vsup)\s*=\s*1\.2(?=\s|$)}   vdd
    } {
        if {![regexp $re $txt]} { die "$src: lacks the typical line for '$key' the runner rewrites (see flow/corners.tcl)" }
        set v [dict get $d $key]
        set new [dict get {mos ".lib cornerMOSlv.lib mos_%s" res ".lib cornerRES.lib res_%s"
            cap ".lib cornerCAP.lib cap_%s" temp ".temp %s" vdd "\\1\\2=%s"} $key]
        regsub -all $re $txt [format $new $v] txt
    }
    # reference-current tolerance: scale the bench's iref_val (a number in uA)
    if {[dict get $d iref] != 1} {
        set re {(?m)^(\.param\s(?:.*\s)?iref_val\s*=\s*)([0-9.]+)u(?=\s|$)}
        if {![regexp $re $txt -> pre v]} { die "$src: corner $corner scales iref but the deck has no '.param ... iref_val=NNNu' line" }
        regsub -all $re $txt "\\1[format %g [expr {$v*[dict get $d iref]}]]u" txt
    }
    # the bench's corner label and results file
    regsub -all {(?m)^(\s*set\s+corner\s*=\s*)tt\s*$} $txt "\\1$corner" txt
    regsub -all {(?m)^(\s*set\s+res\s*=\s*)\S+\s*$} $txt {\1results.txt} txt
    if {[dict exists $d seed]} {
        # process+mismatch MOS models: the project's wrapper around the kit's stat and mismatch files
        regsub {(?m)^\.lib cornerMOSlv\.lib mos_stat_mm$} $txt ".lib [mc_wrapper] mos_stat_mm" txt
        set txt "[lindex [split $txt \n] 0]\n.options seed=[dict get $d seed]\n[join [lrange [split $txt \n] 1 end] \n]"
    }
    return $txt
}

# The kit has no combined process+mismatch MOS section: write one that includes the kit's own
# stat and mismatch files where they lie; the *_norm centre values are read from cornerMOSlv.lib.
proc mc_wrapper {} {
    global out env
    set w $out/mos_stat_mm.lib
    if {[file exists $w]} { return $w }
    set m [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set fh [open $m/cornerMOSlv.lib]; set txt [read $fh]; close $fh
    if {![regexp {(?s)\.LIB mos_tt_stat\n(.*?)\.ENDL mos_tt_stat} $txt -> sec]} { die "no mos_tt_stat section in $m/cornerMOSlv.lib" }
    set o [open $w w]
    puts $o "* generated by flow/corners.tcl: kit MOS process statistics + instance mismatch\n.lib mos_stat_mm"
    foreach l [split $sec \n] { if {[regexp {^\s*\.param\s} $l]} { puts $o $l } }
    foreach f {sg13g2_moslv_stat.lib sg13g2_moslv_mismatch.lib sg13g2_moslv_mod_mismatch.lib} { puts $o ".include $m/$f" }
    puts $o ".endl mos_stat_mm"; close $o
    return $w
}
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set mk [open $out/Makefile w]
puts $mk "# generated by flow/corners.tcl: [llength $corners] corners x [llength $decks] benches"
set targets {}
foreach c $corners {
    foreach deck $decks {
        set b [file rootname [file tail $deck]]
        set dir $out/$c/$b
        file mkdir $dir
        set r [expr {$root eq "" ? [file dirname [file normalize $deck]] : $root}]
        set txt [make_deck $deck $c $r]
        foreach {from to} $subs {   ;# e.g. a planted-fault copy of a netlist in place of the design
            if {[string first $from $txt] >= 0} { set txt [string map [list $from $to] $txt]; set ::subused($from) 1 }
            if {![info exists ::subused($from)]} { die "$deck: -sub finds no '$from' to replace" }
        }
        set t $dir/done
        # -resume: a finished run of the very same deck text is kept (not re-run)
        set same 0
        if {$resume && [file exists $t] && [file exists $dir/$b.spice]} {
            set fh [open $dir/$b.spice]; set old [read $fh]; close $fh
            set same [expr {$old eq "$txt\n"}]
        }
        if {$same} { incr nkept } else {
            set fh [open $dir/$b.spice w]; puts $fh $txt; close $fh
            file delete -force $dir/$rname
        }
        lappend targets [list $t [prio $c]]
        puts $mk "$t:\n\t@tclsh $here/run_ngspice.tcl $dir/$b.spice $dir > $dir/runner.log 2>&1 && touch \$@ || { echo 'corners: $c/$b FAILED (see $dir)'; exit 1; }\n\t@echo 'corners: $c/$b done'"
        if {!$same} { file delete -force $t }
    }
}
# -first: the runs of corners matching these patterns are scheduled first (in the patterns' order)
set targets [lmap x [lsort -integer -index 1 $targets] {lindex $x 0}]
puts $mk "all: [join $targets { }]\n.PHONY: all"
close $mk
puts "corners: [llength $corners] corners x [llength $decks] benches on $jobs jobs -> $out[expr {$nkept ? " ($nkept finished runs of the same deck kept: -resume)" : ""}]"
set t0 [clock milliseconds]
if {$gather} {   ;# gather only: nothing runs; runs without a done marker are unfinished (or failed)
    set rc 0
    set tms [lmap t [glob -nocomplain $out/*/*/done] {file mtime $t}]
    set dt [expr {[llength $tms] ? [tcl::mathfunc::max {*}$tms] - [tcl::mathfunc::min {*}$tms] : 0}]
} else {
    set rc [catch {exec make -k -s -j $jobs -C $out -f $out/Makefile all >@ stdout 2>@ stderr}]
    set dt [expr {([clock milliseconds]-$t0)/1000.0}]
}
# gather the figures, corner field set to the corner name
set failed {}; set unfinished {}
set res [open $out/results.txt w]
puts $res "# gathered by flow/corners.tcl"
foreach c $corners {
    foreach deck $decks {
        set b [file rootname [file tail $deck]]
        set f $out/$c/$b/$rname
        if {$gather && ![file exists $out/$c/$b/done]} {
            set lg $out/$c/$b/runner.log; set t ""
            if {[file exists $lg]} { set fh [open $lg]; set t [read $fh]; close $fh }
            if {[string match *FAILED* $t]} { puts "corners: $c/$b FAILED"; lappend failed $c/$b } else { lappend unfinished $c/$b }
            continue
        }
        if {![file exists $f]} { puts "corners: $c/$b wrote no $rname"; lappend failed $c/$b; continue }
        # a failed run (its own validity check said ERROR) may have written figures first: drop them
        if {![file exists $out/$c/$b/done]} { puts "corners: $c/$b FAILED: its figures are not gathered"; lappend failed $c/$b; continue }
        set fh [open $f]
        while {[gets $fh l] >= 0} {
            set l [string trim [regsub {#.*$} $l ""]]
            if {$l eq ""} continue
            puts $res "[lindex $l 0] $c [lrange $l 2 end]"
        }
        close $fh
    }
}
close $res
set fh [open $out/corners.txt w]; puts $fh [join $corners \n]; close $fh
set n [expr {[llength $corners]*[llength $decks]}]
# the run's record (docs generated from the run read it): size, jobs, wall time, failed runs
set fh [open $out/run.txt w]
puts $fh "corners [llength $corners] benches [llength $decks] runs $n jobs $jobs wall_s [format %.0f $dt] date [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1]"
puts $fh "decks [join [lmap d $decks {file tail $d}] { }]"
puts $fh "failed [llength $failed] [join $failed { }]"
if {$gather} { puts $fh "unfinished [llength $unfinished] [join $unfinished { }]"; puts $fh "gathered only (-gather): wall_s spans the first to the last finished run" }
close $fh
if {[llength $unfinished]} { puts "corners: [llength $unfinished] runs not finished (-gather): [join $unfinished { }]"; set rc 1 }
puts "corners: $n runs in [format %.1f $dt] s ([format %.1f [expr {$dt > 0 ? 60.0*$n/$dt : 0}]] runs/min)[expr {$rc ? { with FAILURES} : {}}]"
exit [expr {$rc ? 1 : 0}]
