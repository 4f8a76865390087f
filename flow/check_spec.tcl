#!/usr/bin/env tclsh
# Hold measured figures against the specification table.
# usage: tclsh flow/check_spec.tcl ?-spec FILE? ?-corners {c1 c2 ..}? ?-rows {id ..}|all? ?-md OUT -title T? RESULTS ...
#   -study: a study, not a gate (a bench variant): print and write the verdict, exit 0 on misses; bad
#      input still exits 2. The verdict says 'study, not held' in its title line.
#   -md: also write the verdict as a markdown table (the datasheet is made of these)
#   -known FILE: the project's one list of unmet figures (unmet-figures.txt: "ROW CORNER VALUE reason",
#      VALUE a number or `unmeasured`, the reason at least 20 characters; rows of another block's table
#      are skipped here, flow/unmet.tcl checks them). A recorded miss is printed as KNOWN MISS and does
#      not fail the run; a miss not recorded fails it, and so does a recorded miss that now passes (the
#      record must be kept true). A required figure that is missing fails unless recorded `unmeasured`.
#   -make: this run is make's, not CI's (a full form CI cannot afford, e.g. make -C blocks/lna/layout lna-pex-nl).
#      A row recorded `unmeasured` whose reason begins "not measured in CI" (the figure comes from make only,
#      issue 29) is then held against its limit where this run has the figure: a pass reads "PASS in make only"
#      (the record stays: CI does not measure it), a miss FAILS (record the miss with its value). Without -make
#      such a figure present is a recorded miss that now passes: FAIL (a CI run that measures it ends the record).
#   Rows whose id starts with x_ are informational figures (bias current, S21 at one frequency): skipped.
#   RESULTS: plain text, one figure per line "ROW_ID CORNER VALUE"; '#' starts a comment.
#   CORNER "any" marks a corner-independent figure (core area): it stands for every corner.
#   -corners: corners this run requires (default: every corner found in the files).
#   -rows:    rows this run requires (default: all). Rows left out are named as not held by this run.
# Exit 0 only if every required row is present at every required corner and meets its limit.
set spec_file [file join [file dirname [file normalize [info script]]] .. blocks lna spec.tcl]
set req_corners {}
set req_rows all
set files {}
set md ""
set title ""
set known_file ""
set study 0
set make 0
proc die {msg} { puts stderr "check_spec: ERROR: $msg"; exit 2 }
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -spec    { set spec_file   [lindex $argv [incr i]] }
        -corners { set req_corners [lindex $argv [incr i]] }
        -rows    { set req_rows    [lindex $argv [incr i]] }
        -md      { set md          [lindex $argv [incr i]] }
        -title   { set title       [lindex $argv [incr i]] }
        -known   { set known_file  [lindex $argv [incr i]] }
        -study   { set study 1 }
        -make    { set make 1 }
        default  {
            if {[string match -* $a]} { die "unknown option '$a'" }
            lappend files $a
        }
    }
}
if {![llength $files]} { die "no results file given (usage: check_spec.tcl ?-spec F? ?-corners L? ?-rows L? RESULTS...)" }
if {![file readable $spec_file]} { die "cannot read spec table '$spec_file'" }
source $spec_file
if {![info exists SPEC]} { die "$spec_file does not define SPEC" }

# --- the table ---
set ids {}
foreach r $SPEC {
    if {[llength $r] % 2} { die "$spec_file: row is not a key/value list: $r" }
    set d [dict create {*}$r]
    foreach k {id name brief op limit unit cond bench rev} {
        if {![dict exists $d $k]} { die "$spec_file: row '[dict get $d id]' lacks field '$k'" }
    }
    set id [dict get $d id]
    if {[dict get $d op] ni {>= <= >}} { die "$spec_file: row $id: op must be >=, <= or >" }
    set lim [dict get $d limit]
    set rev [dict get $d rev]
    if {[llength $rev]} {
        if {[llength $rev] != 2 || [string length [string trim [lindex $rev 1]]] < 20} {
            die "$spec_file: row $id: rev must be {new-limit \"written engineering reason\"}"
        }
        set lim [lindex $rev 0]
    }
    if {![string is double -strict $lim]} { die "$spec_file: row $id: limit '$lim' is not a number" }
    dict set d inforce $lim
    set row($id) $d
    lappend ids $id
}
if {$req_rows eq "all"} { set req_rows $ids }
foreach id $req_rows { if {$id ni $ids} { die "-rows names unknown row '$id'" } }

# --- the results ---
array set val {}
array set where {}
set ninfo 0
array set known {}
array set unmeas {}
array set ciun {}
if {$known_file ne ""} {
    if {![file readable $known_file]} { die "cannot read known-miss file '$known_file'" }
    set fh [open $known_file]; set n 0
    while {[gets $fh line] >= 0} {
        incr n
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> kid kc kv why] == 0 || [string length [string trim $why]] < 20} {
            die "$known_file:$n: want 'ROW CORNER VALUE reason' with a written reason: '$line'"
        }
        if {$kv ne "unmeasured" && (![string is double -strict $kv] || [string match -nocase *nan* $kv] || [string match -nocase *inf* $kv])} {
            die "$known_file:$n: VALUE '$kv' is neither a number nor 'unmeasured'"
        }
        if {$kid ni $ids} continue   ;# another block's row (flow/unmet.tcl checks every row against every table)
        set known($kid,$kc) $why   ;# CORNER may be a glob, e.g. mc* for every Monte Carlo run
        if {$kv eq "unmeasured"} { set unmeas($kid,$kc) 1 }
        if {$kv eq "unmeasured" && [regexp {^not measured in CI\M} [string trim $why]]} { set ciun($kid,$kc) 1 }
    }
    close $fh
}
set seen_corners {}
foreach f $files {
    if {![file readable $f]} { die "cannot read results file '$f'" }
    set fh [open $f]; set n 0
    while {[gets $fh line] >= 0} {
        incr n
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[string match x_* $line]} { incr ninfo; continue }   ;# informational, not held (may be empty)
        if {[catch {llength $line} nf] || $nf != 3} { die "$f:$n: malformed line (want 'ROW_ID CORNER VALUE'): '$line'" }
        lassign $line id corner v
        if {[string match x_* $id]} { incr ninfo; continue }
        if {$id ni $ids} { die "$f:$n: unknown row '$id'" }
        if {![regexp {^[A-Za-z0-9_.+-]+$} $corner]} { die "$f:$n: bad corner name '$corner'" }
        if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
            die "$f:$n: value '$v' of $id at $corner is not a finite number"
        }
        if {[info exists val($id,$corner)] || ($corner eq "any" && [llength [array names val $id,*]])
            || [info exists val($id,any)]} {
            if {![info exists where($id,$corner)]} { set where($id,$corner) "another corner of the same row (an 'any' figure stands alone)" }
            die "$f:$n: duplicate $id at $corner (first at $where($id,$corner))"
        }
        set val($id,$corner) $v
        set where($id,$corner) $f:$n
        if {$corner ni $seen_corners && $corner ne "any"} { lappend seen_corners $corner }
    }
    close $fh
}
if {![llength $req_corners]} { set req_corners $seen_corners }
if {![llength $req_corners]} { die "no figures found in [join $files {, }]" }

# --- the verdict ---
proc is_known {id c} {
    foreach k [array names ::known $id,*] { if {[string match [string range $k [string length $id,] end] $c]} { return 1 } }
    return 0
}
proc is_unmeas {id c} {
    foreach k [array names ::unmeas $id,*] { if {[string match [string range $k [string length $id,] end] $c]} { return 1 } }
    return 0
}
proc holds {op v lim} { expr "\$v $op \$lim" }
proc margin {op v lim} { expr {$op eq "<=" ? $lim - $v : $v - $lim} }
set fails 0
set nknown 0
set nmake 0
set mdrows {}
set notheld {}
puts [format "%-19s %-36s %-12s %-4s %s" row "brief's figure" limit unit "corner values | worst (corner) margin verdict"]
foreach id $ids {
    set d $row($id); set op [dict get $d op]; set lim [dict get $d inforce]
    set lims "$op[dict get $d limit]"
    if {[llength [dict get $d rev]]} { set lims "$op$lim (rev)" }
    set head [format "%-19s %-36s %-12s %-4s" $id [dict get $d brief] $lims [dict get $d unit]]
    set mdh "| $id | [dict get $d brief] | $lims [dict get $d unit] |"
    if {$id ni $req_rows} { puts "$head not held by this run (-rows)"; lappend notheld $id; continue }
    set parts {}; set worst {}; set wc {}; set missing {}
    foreach c $req_corners {
        if {[info exists val($id,any)]} { set val($id,$c) $val($id,any) }
        if {![info exists val($id,$c)]} { lappend missing $c; continue }
        set v $val($id,$c)
        lappend parts "$c=[format %.4g $v]"
        if {$worst eq "" || [margin $op $v $lim] < [margin $op $worst $lim]} { set worst $v; set wc $c }
    }
    set umiss [lmap c $missing {expr {[is_unmeas $id $c] ? $c : [continue]}}]
    if {[llength $missing] && [llength $umiss] == [llength $missing] && ![llength $parts]} {
        puts "$head | not measured at [join $missing ,]: KNOWN MISS (recorded unmeasured)"; incr nknown
        lappend mdrows "$mdh [expr {[llength $req_corners] > 6 ? {-} : [join [lmap c $req_corners {string cat -}] { | }]}] | - | - | **KNOWN MISS** (not measured; recorded) |"
        continue
    }
    # some corners missing, every one of them recorded `unmeasured`: hold the corners that were measured
    set partial_unmeas [expr {[llength $missing] && [llength $umiss] == [llength $missing]}]
    if {[llength $missing] && !$partial_unmeas} {
        puts "$head [join $parts { }] | MISSING at [join $missing ,] FAIL"; incr fails
        # many corners: one cell (count and the missing ones) so the table keeps its columns
        set cells [expr {[llength $req_corners] > 6 ? "[llength $parts] of [llength $req_corners] corners; missing at [join $missing {, }] |" : "[join [lmap c $req_corners {expr {[info exists val($id,$c)] ? [format %.4g $val($id,$c)] : {missing}}}] { | }] |"}]
        set wtxt [expr {$worst eq "" ? "-" : "[format %.4g $worst] ($wc)"}]
        set mtxt [expr {$worst eq "" ? "-" : [format %+.3g [margin $op $worst $lim]]}]
        lappend mdrows "$mdh $cells $wtxt of those present | $mtxt | **FAIL** (missing) |"
        continue
    }
    set here [lmap c $req_corners {expr {$c in $missing ? [continue] : $c}}]
    set ok 1; set unknown {}; set stale {}; set mkonly {}
    foreach c $here {
        set h [holds $op $val($id,$c) $lim]
        # -make: a figure CI does not measure (recorded `unmeasured`, "not measured in CI"), held here
        set mk [expr {$make && [info exists ciun($id,$c)]}]
        if {$mk} { lappend mkonly $c }
        if {!$h} { set ok 0; if {$mk || ![is_known $id $c]} { lappend unknown $c } }
        if {$h && [info exists known($id,$c)] && !$mk} { lappend stale $c }
    }
    set m [margin $op $worst $lim]
    set verdict [expr {$ok ? {PASS} : {FAIL}}]
    if {!$ok && ![llength $unknown]} { set verdict "KNOWN MISS" ; incr nknown }
    if {$partial_unmeas} {
        set verdict [expr {$ok ? "PASS where measured; KNOWN MISS (recorded unmeasured at [join $missing ,])" : "$verdict; recorded unmeasured at [join $missing ,]"}]
        if {$ok} { incr nknown }
        set ok 0
    }
    if {[llength $stale]} { append verdict " (recorded miss now passes at [join $stale ,]: update the record)" }
    set mkv ""
    if {[llength $mkonly]} {
        set mkv "make only at [join $mkonly {, }] (not measured in CI; listed in [file tail $known_file])"
        append verdict " ($mkv)"
        if {$ok && ![llength $stale]} { incr nmake }
    }
    puts "$head [join $parts { }] | worst [format %.4g $worst] ($wc) margin [format %+.3g $m] $verdict"
    if {[llength $unknown] || [llength $stale]} { incr fails }
    set nmiss [llength [lmap c $here {expr {[holds $op $val($id,$c) $lim] ? [continue] : $c}}]]
    set cells [expr {[llength $req_corners] > 6 ? "[llength $req_corners] corners ([expr {$nmiss ? "$nmiss miss" : "all pass"}][expr {[llength $missing] ? ", unmeasured at [join $missing {, }]" : ""}]) |" : "[join [lmap c $req_corners {expr {[info exists val($id,$c)] ? [format %.4g $val($id,$c)] : {unmeasured}}}] { | }] |"}]
    lappend mdrows "$mdh $cells [format %.4g $worst] ($wc) | [format %+.3g $m] | [expr {$ok ? ($mkv eq {} ? {PASS} : "PASS, $mkv") : "**$verdict**"}] |"
}
if {$md ne ""} {
    set o [open $md w]
    if {$study} { set title "$title (study, not held)" }
    if {$title ne ""} { puts $o "### $title\n" }
    set many [expr {[llength $req_corners] > 6}]
    puts $o "| row | brief's figure | limit | [expr {$many ? {corners} : [join $req_corners { | }]}] | worst (corner) | margin | verdict |"
    puts $o "|---|---|---|[string repeat ---| [expr {$many ? 1 : [llength $req_corners]}]]---|---|---|"
    puts $o [join $mdrows \n]
    if {[llength $notheld]} { puts $o "\nRows this table does not hold (other tables do): [join $notheld {, }]." }
    set mktxt [expr {$nmake ? "$nmake row(s) PASS in make only, not measured in CI, listed in [file tail $known_file] as such" : ""}]
    set sum [expr {$fails ? "$fails row(s) FAIL" : ($nknown ? "no unrecorded miss; $nknown row(s) KNOWN MISS, each listed in [file tail $known_file]" : ($nmake ? "no unrecorded miss" : "all required rows PASS"))}]
    if {!$fails && $nmake} { append sum "; $mktxt" }
    puts $o "\nGenerated by flow/check_spec.tcl from [join [lmap f $files {file tail $f}] {, }]: $sum."
    close $o
}
set kn [expr {$nknown ? ", $nknown known miss(es) recorded in [file tail $known_file]" : ""}]
if {$nmake} { append kn ", $nmake row(s) PASS in make only (recorded not measured in CI)" }
set inf [expr {$ninfo ? " ($ninfo informational x_ figures skipped)" : ""}]
puts "check_spec: [llength $req_rows] rows required at corners [join $req_corners ,]: [expr {$fails ? "$fails FAIL" : (($nknown || $nmake) ? "no unrecorded miss" : "all PASS")}]$kn$inf"
if {$study} { puts "check_spec: study, not held: $fails row(s) miss"; exit 0 }
exit [expr {$fails ? 1 : 0}]
