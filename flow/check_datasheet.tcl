#!/usr/bin/env tclsh
# check_datasheet.tcl -- hold the committed datasheet against this commit (issue 22).
# usage: tclsh flow/check_datasheet.tcl -ds docs/datasheet.md -unmet unmet-figures.txt -hash MD5
#            ?-hold {SECTION-REGEXP ROWS CORNERS {RESULTS ...}}? ...
#   -hash    the design fingerprint of this commit (flow/design_hash.tcl); the datasheet must record the same
#            (it stands for every figure no CI bench reproduces: full-form two-tone, corners, Monte Carlo)
#   -unmet   the one list: the datasheet's "Unmet figures" section must hold exactly its rows (row, corner,
#            value, reason)
#   -hold    one section (its "## " title matched by SECTION-REGEXP, exactly one section): every figure of
#            ROWS (a list, or all) in its corner columns CORNERS (a list, or all) must equal this commit's figure
#            in RESULTS (ROW CORNER VALUE files of the CI benches), as flow/check_spec.tcl prints it (%.4g); a
#            figure the datasheet gives and the bench did not produce fails, and so does the reverse; a table of
#            many corners (one "corners" cell) is held by its corner count and its worst figure at its corner
#            A figure the datasheet gives that no CI bench produced passes only where the unmet list records that
#            row and corner `unmeasured` (a make-only figure, e.g. the post-layout two-tone: issue 29), and then its
#            row's verdict must say "not measured in CI" (a bare PASS on it fails)
#   -byhash  SECTION-REGEXP (exactly one section): a section whose figures stand on the design fingerprint alone
#            (schematic full forms, corner sets, Monte Carlo: the netlists flow/design_hash.tcl hashes). Refused for
#            a section about the layout (title naming layout, extraction or post-layout): the fingerprint does not
#            cover the layout generator, the extraction flow or the post-layout benches (issue 29)
#   Every section with a verdict table (| row | brief's figure | ...) or a Monte Carlo summary (| figure | runs |)
#   must have each of its rows held by a -hold or stand in a -byhash section: a figure held by nothing fails.
# -plant: the first figure compared is taken 0.1 % off (the check's planted case: it must then fail).
# Fails on a "stale" banner. Prints "check_datasheet: PASS|FAIL ..." and each difference; exit 0 only on PASS.
proc die {m} { puts "check_datasheet: ERROR $m"; exit 2 }
set ds ""; set unmet ""; set hash ""; set holds {}; set plant 0; set byhash {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -ds    { set ds    [lindex $argv [incr i]] }
        -unmet { set unmet [lindex $argv [incr i]] }
        -hash  { set hash  [lindex $argv [incr i]] }
        -hold  { lappend holds [lindex $argv [incr i]] }
        -byhash { lappend byhash [lindex $argv [incr i]] }
        -plant { set plant 1 }
        default { die "unknown argument [lindex $argv $i]" }
    }
}
if {$ds eq "" || $unmet eq "" || $hash eq ""} { die "usage: check_datasheet.tcl -ds DS -unmet LIST -hash MD5 ?-hold {...}?" }
foreach f [list $ds $unmet] { if {![file readable $f]} { die "cannot read $f" } }
set fh [open $ds]; set text [read $fh]; close $fh
set fails {}
set unmeas {}
proc fail {m} { lappend ::fails $m; puts "check_datasheet: FAIL $m" }

# 1. no stale banner; the recorded fingerprint is this design's
if {[regexp -nocase -line {^>.*\mstale\M.*$} $text line]} { fail "stale banner: [string range $line 0 100]" }
if {![regexp -line {^Design fingerprint: `([0-9a-f]{32})`} $text -> dh]} {
    fail "no 'Design fingerprint: `MD5`' line (flow/datasheet.tcl writes it)"
} elseif {$dh ne $hash} {
    fail "design fingerprint $dh is not this commit's $hash: the datasheet describes another design (make datasheet after the whole make)"
}

# sections: title -> body
set secs {}
set cur ""
foreach l [split $text \n] {
    if {[regexp {^## (.*)$} $l -> t]} { set cur $t; dict set secs $cur {}; continue }
    if {$cur ne ""} { dict append secs $cur "$l\n" }
}
proc cells {l} { return [lmap c [lrange [split [string trim $l] |] 1 end-1] {string trim $c}] }

# 2. the unmet section equals the one list
set want {}
set fh [open $unmet]
while {[gets $fh l] >= 0} {
    set l [string trim [regsub {#.*$} $l ""]]
    if {[regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $l -> r c v why]} {
        lappend want [list $r $c $v [string trim [string map {| /} $why]]]
        if {$v eq "unmeasured"} { lappend unmeas [list $r $c] }
    }
}
close $fh
# recorded `unmeasured` (CORNER may be a glob)
proc is_unmeas {r c} {
    foreach u $::unmeas { if {[lindex $u 0] eq $r && [string match [lindex $u 1] $c]} { return 1 } }
    return 0
}
set us [lsearch -all -inline -regexp [dict keys $secs] {^Unmet figures}]
if {[llength $us] != 1} { fail "no single 'Unmet figures' section" } else {
    set got {}
    foreach l [split [dict get $secs [lindex $us 0]] \n] {
        set c [cells $l]
        if {[llength $c] == 4 && [lindex $c 0] ni {row ---}} { lappend got $c }
    }
    set nd 0
    foreach w $want { if {$w ni $got} { incr nd; if {$nd <= 5} { fail "unmet list row not in the datasheet: [lrange $w 0 2]" } } }
    foreach g $got { if {$g ni $want} { incr nd; if {$nd <= 10} { fail "datasheet unmet row not in [file tail $unmet]: [lrange $g 0 2]" } } }
    if {$nd > 10} { fail "... $nd differences in the unmet section in all" }
    puts "check_datasheet: unmet section [llength $got] rows, list [llength $want] rows"
}

# 3. each held section against the CI benches' figures
set ncmp 0
set nmk 0
array set heldrows {}
foreach h $holds {
    lassign $h re rows corners files
    set ss [lsearch -all -inline -regexp [dict keys $secs] $re]
    if {[llength $ss] != 1} { fail "section /$re/: [llength $ss] sections match (want 1)"; continue }
    set s [lindex $ss 0]
    if {$rows eq "all"} { set heldrows($s) all } elseif {![info exists heldrows($s)] || $heldrows($s) ne "all"} { lappend heldrows($s) {*}$rows }
    array unset val
    foreach f $files {
        if {![file readable $f]} { fail "section '$s': no results file $f (the CI bench did not run)"; continue }
        set fh [open $f]
        while {[gets $fh l] >= 0} {
            set l [string trim [regsub {#.*$} $l ""]]
            if {[llength $l] == 3} { lassign $l r c v; set val($r,$c) $v }
        }
        close $fh
    }
    set hdr {}; set n 0
    foreach l [split [dict get $secs $s] \n] {
        set c [cells $l]
        if {![llength $c]} continue
        if {[lindex $c 0] eq "row"} { set hdr $c; continue }
        if {[string match ---* [lindex $c 0]] || ![llength $hdr]} continue
        set id [lindex $c 0]
        if {$rows ne "all" && $id ni $rows} continue
        set i0 [expr {[lsearch $hdr limit] + 1}]; set i1 [expr {[lsearch $hdr {worst (corner)}] - 1}]
        # many corners (check_spec's one "corners" cell): hold the corner count and the worst figure at its corner
        if {$i0 == $i1 && [lindex $hdr $i0] eq "corners"} {
            set nres [llength [array names val $id,*]]
            if {![regexp {^(\d+) corners} [lindex $c $i0] -> nds] || $nds != $nres} {
                fail "'$s': $id: '[lindex $c $i0]' in the datasheet, $nres corners in this commit's bench"; continue
            }
            if {![regexp {^(\S+) \((\S+)\)} [lindex $c $i1+1] -> wv wc] || ![info exists val($id,$wc)]} {
                fail "'$s': $id: worst '[lindex $c $i1+1]' names no corner of this commit's bench"; continue
            }
            incr n; incr ncmp
            if {$plant && $ncmp == 1} { set wv [format %.4g [expr {$wv*1.001}]]; puts "check_datasheet: planted: $id at $wc read as $wv" }
            if {$wv ne [format %.4g $val($id,$wc)]} { fail "'$s': $id worst at $wc is $wv in the datasheet, [format %.4g $val($id,$wc)] from this commit's bench" }
            continue
        }
        for {set k $i0} {$k <= $i1} {incr k} {
            set cn [lindex $hdr $k]
            if {$corners ne "all" && $cn ni $corners} continue
            set cell [lindex $c $k]
            set have [info exists val($id,$cn)]
            if {!$have && [info exists val($id,any)]} { set val($id,$cn) $val($id,any); set have 1 }
            set isnum [string is double -strict $cell]
            if {$have && !$isnum} { fail "'$s': $id at $cn is '$cell' in the datasheet, [format %.4g $val($id,$cn)] from this commit's bench"; continue }
            if {!$have && $isnum} {
                if {![is_unmeas $id $cn]} { fail "'$s': $id at $cn is $cell in the datasheet; this commit's CI bench did not produce it, and [file tail $unmet] does not record it unmeasured"; continue }
                # a make-only figure: listed, and the verdict must not read as a plain pass
                set vd [lindex $c end]
                if {![string match "*not measured in CI*" $vd]} { fail "'$s': $id at $cn ($cell) is a figure no CI bench produces (recorded unmeasured in [file tail $unmet]), under the verdict '$vd', which does not say 'not measured in CI'" }
                incr nmk
                continue
            }
            if {!$have} continue
            incr n; incr ncmp
            if {$plant && $ncmp == 1} { set cell [format %.4g [expr {$cell*1.001}]]; puts "check_datasheet: planted: $id at $cn read as $cell" }
            if {$cell ne [format %.4g $val($id,$cn)]} { fail "'$s': $id at $cn is $cell in the datasheet, [format %.4g $val($id,$cn)] from this commit's bench" }
        }
    }
    if {!$n} { fail "section '$s': no figure compared (rows $rows, corners $corners)" } else { puts "check_datasheet: '$s': $n figures compared" }
}
# 4. nothing held by nothing: every verdict-table row (and every Monte Carlo summary) is held by a CI bench (-hold)
#    or stands in a section declared to rest on the design fingerprint (-byhash), which a layout section cannot be
set hashsecs {}
foreach re $byhash {
    set ss [lsearch -all -inline -regexp [dict keys $secs] $re]
    if {[llength $ss] != 1} { fail "-byhash /$re/: [llength $ss] sections match (want 1)"; continue }
    set s [lindex $ss 0]
    if {[regexp -nocase {layout|laid-out|extract|\mrc view|\mpex\M} $s]} {
        fail "-byhash '$s': a section about the layout cannot rest on the design fingerprint (flow/design_hash.tcl hashes the schematic netlists, not the layout generator, the extraction or the post-layout benches): hold its figures with a CI bench or list them in [file tail $unmet]"
        continue
    }
    lappend hashsecs $s
}
set nsec 0
dict for {s body} $secs {
    if {[regexp {^Unmet figures} $s] || $s in $hashsecs} continue
    set hdr {}
    foreach l [split $body \n] {
        if {[string index [string trim $l] 0] ne "|"} { set hdr {}; continue }   ;# a table ends at its first other line
        set c [cells $l]
        if {![llength $c]} continue
        if {[lindex $c 0] eq "row" || [lrange $c 0 1] eq {figure runs}} { set hdr $c; continue }
        if {[string match ---* [lindex $c 0]] || ![llength $hdr]} continue
        if {[lrange $hdr 0 1] eq {figure runs}} {
            fail "'$s': Monte Carlo figure [lindex $c 0] held by no CI bench and the section is not declared -byhash"; continue
        }
        set id [lindex $c 0]
        if {[info exists heldrows($s)] && ($heldrows($s) eq "all" || $id in $heldrows($s))} continue
        fail "'$s': row $id is held by no CI bench (-hold) and its section is not declared -byhash: a figure held by nothing"
    }
    incr nsec
}
puts "check_datasheet: every verdict row held by a CI bench or a -byhash section ([llength $hashsecs] sections by the fingerprint); $nmk make-only figure(s) recorded unmeasured"

if {[llength $fails]} { puts "check_datasheet: FAIL [llength $fails] difference(s) ($ds)"; exit 1 }
puts "check_datasheet: PASS $ncmp figures equal this commit's CI benches; fingerprint $hash; unmet section equals [file tail $unmet] ($ds)"
