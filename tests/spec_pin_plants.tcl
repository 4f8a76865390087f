#!/usr/bin/env tclsh
# Planted faults for tests/spec_pin.tcl, made at run time from the live files (the spec tables, the brief, the
# decision record) so that every row and every bullet is planted, whatever the tables hold (issue 23).
# usage: tclsh tests/spec_pin_plants.tcl ?-brief F? ?-out DIR? ?-v?
# Each planted copy goes under DIR (default build/spec_pin) and is run through flow/expect.tcl: every fault must
# fail with its named message; a revision recorded in the decision record (the allowed path) must pass.
set root [file normalize [file join [file dirname [info script]] ..]]
set brief [file join $root .. shared reference brief.md]
set out [file join $root build spec_pin]
set verbose 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -brief { set brief [file normalize [lindex $argv [incr i]]] }
        -out   { set out [file normalize [lindex $argv [incr i]]] }
        -v     { set verbose 1 }
        default { puts "spec_pin_plants: ERROR: unknown argument '[lindex $argv $i]'"; exit 2 }
    }
}
proc die {msg} { puts "spec_pin_plants: ERROR: $msg"; exit 2 }
proc rd {f} { if {![file readable $f]} { die "cannot read '$f'" }; set fh [open $f]; fconfigure $fh -encoding utf-8; set t [read $fh]; close $fh; return $t }
proc wr {f t} { set fh [open $f w]; fconfigure $fh -encoding utf-8; puts -nonewline $fh $t; close $fh; return $f }
proc rows {f} {
    set ip [interp create -safe]; $ip eval [rd $f]; set r [$ip eval {set SPEC}]; interp delete $ip
    return [lmap x $r {dict create {*}$x}]
}
proc table {rows} { return "[list set SPEC $rows]\n" }
# the rows with row ID changed by SCRIPT (a dict update on d); "delete" drops it
proc mutate {rows id script} {
    set o {}
    foreach d $rows {
        if {[dict get $d id] eq $id} { if {$script eq "delete"} continue; eval $script }
        lappend o $d
    }
    return $o
}
proc loose {op lim} { expr {$op eq "<=" ? $lim + 0.01 : $lim - 0.01} }
set lna_f [file join $root blocks lna spec.tcl]
set trsw_f [file join $root blocks trsw spec.tcl]
set layout_f [file join $root blocks lna layout spec.tcl]
set dec_f [file join $root docs spec-decision.md]
set lna [rows $lna_f]; set trsw [rows $trsw_f]; set layout [rows $layout_f]; set dec [rd $dec_f]; set btext [rd $brief]
file mkdir $out
set pin [file join $root tests spec_pin.tcl]
set expect [file join $root flow expect.tcl]
set n 0; set nbad 0
proc plant {name want re args} {
    global n nbad expect pin brief lna_f trsw_f layout_f dec_f verbose
    array set o [list -brief $brief -lna $lna_f -trsw $trsw_f -layout $layout_f -decision $dec_f]
    array set o $args
    incr n
    set rc [catch {exec tclsh $expect $want $re -- tclsh $pin {*}[array get o] 2>@1} r]
    if {$rc} {
        incr nbad; puts "spec_pin_plants: NOT CAUGHT $name (want $want /$re/)"
        foreach l [split $r \n] { if {[string match *FAIL* $l] || [string match *ERROR* $l]} { puts "  $l" } }
    } elseif {$verbose} { puts "  ok $name: [lindex [split $r \n] 0]" }
}
set ed(lna) [file join $out lna]; set ed(trsw) [file join $out trsw]; set ed(layout) [file join $out layout]; set ed(brief) [file join $out brief]
foreach k [array names ed] { file mkdir $ed($k) }

# the issue's own input: s11_max_db limit -10.0 -> -8.0 by text, rev {} and the brief text kept
set t [rd $lna_f]
set k [regsub {(\{id s11_max_db\M[^\n]*\mlimit )-10\.0 } $t {\1-8.0 } t2]
if {$k != 1} { die "issue 23's plant: no 'limit -10.0' in the s11_max_db row of $lna_f" }
plant issue23_s11 fail {FAIL s11_max_db: limit field -8.0 differs from the brief's figure -10 .*no revision} -lna [wr $ed(lna)/issue23_s11.tcl $t2]

# every row of the brief's table
set m1end [string first "\n# Phase 2" $dec]
foreach d $lna {
    set id [dict get $d id]; set op [dict get $d op]; set lim [dict get $d limit]; set lab [dict get $d bullet]
    set lz [loose $op $lim]
    plant $id.loose fail "FAIL $id: limit field $lz differs from the brief's figure .*no revision" \
        -lna [wr $ed(lna)/$id.loose.tcl [table [mutate $lna $id "dict set d limit $lz"]]]
    plant $id.op fail "FAIL $id: op " \
        -lna [wr $ed(lna)/$id.op.tcl [table [mutate $lna $id "dict set d op [expr {$op eq {<=} ? {>=} : {<=}}]"]]]
    plant $id.unit fail "FAIL $id: unit " \
        -lna [wr $ed(lna)/$id.unit.tcl [table [mutate $lna $id "dict set d unit [expr {[dict get $d unit] eq {dB} ? {dBm} : {dB}}]"]]]
    # the number in the row's brief text raised by 1 ("<= -10 dB in band" -> "<= -9 dB in band")
    set bt [dict get $d brief]
    if {![regexp -indices {(?:at least|at most|above|below|within|<=|>=|<|>)\s*([-+]?[0-9]+(?:\.[0-9]+)?)} $bt -> r]} {
        die "$id: no figure in its brief text '$bt'"
    }
    set bt2 [string replace $bt {*}$r [format %g [expr {[string range $bt {*}$r] + 1}]]]
    plant $id.brieftext fail "FAIL $id: brief text .* reads " \
        -lna [wr $ed(lna)/$id.brieftext.tcl [table [mutate $lna $id [list dict set d brief $bt2]]]]
    plant $id.bullet fail "FAIL $id: bullet 'no such bullet' is no bullet" \
        -lna [wr $ed(lna)/$id.bullet.tcl [table [mutate $lna $id {dict set d bullet "no such bullet"}]]]
    plant $id.deleted fail "FAIL brief bullet '[string map {( \\( ) \\) . \\.} $lab]: .*has no row" \
        -lna [wr $ed(lna)/$id.deleted.tcl [table [mutate $lna $id delete]]]
    set good "$lz {revised at milestone 1 from the hand analysis (test plant)}"
    plant $id.rev_unrecorded fail "FAIL $id: rev \\{$lz \\.\\.\\.\\} is not recorded" \
        -lna [wr $ed(lna)/$id.rev_unrecorded.tcl [table [mutate $lna $id [list dict set d rev $good]]]]
    plant $id.rev_twice fail "FAIL $id: rev must be" \
        -lna [wr $ed(lna)/$id.rev_twice.tcl [table [mutate $lna $id [list dict set d rev "$good [loose $op $lz] {a second revision, later than milestone 1}"]]]]
    plant $id.rev_same fail "FAIL $id: rev $lim equals the brief's figure" \
        -lna [wr $ed(lna)/$id.rev_same.tcl [table [mutate $lna $id [list dict set d rev "$lim {revised at milestone 1 from the hand analysis (test plant)}"]]]]
    # the allowed path: the decision record's row for the id says "revised to LZ" beside its hand estimate, and the
    # milestone-1 section no longer says that no row is revised
    set m1 [string range $dec 0 $m1end]
    set k [regsub -line "^(\\| $id \\|\[^|\]*\\|\[^|\]*\\|)\[^|\]*\\|" $m1 "\\1 revised to $lz at milestone 1 from the hand analysis (test plant). |" m1r]
    if {$k != 1} { die "decision record: no milestone-1 table row for $id" }
    set m1r [string map {"No row is revised." "One row is revised (test plant)."} $m1r]
    set decr "$m1r[string range $dec [expr {$m1end + 1}] end]"
    # a row without a figure in the hand analysis ("not in the hand model") cannot be revised from it
    set he [lindex [split $m1 \n] [lsearch -regexp [split $m1 \n] "^\\| $id \\|"]]
    set hand [regexp {[0-9]} [lindex [split $he |] 3]]
    plant $id.rev_recorded [expr {$hand ? "pass" : "fail"}] [expr {$hand ? "spec_pin: all .* pinned" : "FAIL $id: a revision at milestone 1 stands on the hand analysis"}] -decision [wr $ed(lna)/$id.rev_recorded.md $decr] \
        -lna [wr $ed(lna)/$id.rev_recorded.tcl [table [mutate $lna $id [list dict set d rev $good]]]]
    plant $id.rev_recorded_but_norev fail "FAIL $id: rev .*'No row is revised'" \
        -decision [wr $ed(lna)/$id.rev_recorded_norev.md "[string map [list "One row is revised (test plant)." "No row is revised."] $m1r][string range $dec [expr {$m1end + 1}] end]"] \
        -lna $ed(lna)/$id.rev_recorded.tcl
}

# every bullet of the brief: its number changed, or its sentence made unreadable
set bl [split $btext \n]; set in 0
for {set i 0} {$i < [llength $bl]} {incr i} {
    set l [lindex $bl $i]
    if {!$in} { if {[regexp {^\s*Specification\M} $l]} { set in 1 }; continue }
    if {![regexp {^\s*[-*]\s+([^:]+):} $l -> lab]} { if {[string trim $l] eq ""} continue; break }
    set lab [string trim $lab]
    set ids [lmap d $lna {expr {[dict get $d bullet] eq $lab ? [dict get $d id] : [continue]}}]
    set k [regsub {(at least|at most|above|below|within)(\s+[\u2212+-]?)([0-9]+)} $l {\1\2\31} l2]
    if {$k != 1} { die "brief bullet '$lab': no figure to plant" }
    plant brief.$lab.figure fail "FAIL [lindex $ids 0]: limit field .*differs from the brief's figure" \
        -brief [wr $ed(brief)/[string map {" " _} $lab].figure.md [join [lreplace $bl $i $i $l2] \n]]
    regsub {(at least|at most|above|below|within)} $l {about} l3
    plant brief.$lab.unreadable fail "FAIL brief: cannot read one figure .* from bullet '[string map {( \\( ) \\) . \\.} $lab]:" \
        -brief [wr $ed(brief)/[string map {" " _} $lab].unreadable.md [join [lreplace $bl $i $i $l3] \n]]
}
plant brief.missing fail "ERROR: cannot read the brief" -brief [file join $out no-such-brief.md]

# every Phase 2 row and every layout sign-off row (issue 28) against its decision
foreach {tb sec} {trsw {Phase 2} layout {Layout sign-off}} {
    foreach d [set $tb] {
        set id [dict get $d id]; set op [dict get $d op]; set lim [dict get $d limit]; set rows [set $tb]
        set lz [loose $op $lim]
        plant $id.loose fail "FAIL $id: limit in force .* but its decision holds" \
            -$tb [wr $ed($tb)/$id.loose.tcl [table [mutate $rows $id "dict set d limit $lz"]]]
        plant $id.op fail "FAIL $id: limit in force .* but its decision holds" \
            -$tb [wr $ed($tb)/$id.op.tcl [table [mutate $rows $id "dict set d op [expr {$op eq {<=} ? {>=} : {<=}}]"]]]
        plant $id.unit fail "FAIL $id: limit in force .* but its decision holds" \
            -$tb [wr $ed($tb)/$id.unit.tcl [table [mutate $rows $id "dict set d unit [expr {[dict get $d unit] eq {dB} ? {dBm} : {dB}}]"]]]
        plant $id.deleted fail "FAIL $id: held by the decision record's $sec table but no row" \
            -$tb [wr $ed($tb)/$id.deleted.tcl [table [mutate $rows $id delete]]]
        plant $id.rev_unrecorded fail "FAIL $id: rev \\{$lz \\.\\.\\.\\} is not recorded" \
            -$tb [wr $ed($tb)/$id.rev_unrecorded.tcl [table [mutate $rows $id [list dict set d rev "$lz {revised after the $sec hand analysis (test plant)}"]]]]
    }
}
set extra [dict create {*}[lindex $trsw 0]]; dict set extra id trsw_planted_extra
plant trsw.extra_row fail "FAIL trsw_planted_extra: no row in the decision record's Phase 2 table" \
    -trsw [wr $ed(trsw)/extra_row.tcl [table [concat $trsw [list $extra]]]]
set extra [dict create {*}[lindex $layout 0]]; dict set extra id layout_planted_extra
plant layout.extra_row fail "FAIL layout_planted_extra: no row in the decision record's Layout sign-off table" \
    -layout [wr $ed(layout)/extra_row.tcl [table [concat $layout [list $extra]]]]
# the committed bad case: a revision without a written reason
plant spec_table_bad_rev fail {FAIL power_mw: rev must be} -lna [file join $root tests cases spec_table_bad_rev.tcl]

if {$nbad} { puts "spec_pin_plants: $nbad of $n planted faults not caught as named"; exit 1 }
puts "spec_pin_plants: all $n planted cases as named ([llength $lna] brief rows, [llength $trsw] Phase 2 rows, [llength $layout] layout sign-off rows, every bullet of [file tail $brief]; a revision recorded beside a hand estimate passes, one without fails)"
