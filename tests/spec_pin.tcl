#!/usr/bin/env tclsh
# Pin the specification tables to their written sources (issue 23).
# usage: tclsh tests/spec_pin.tcl ?-brief F? ?-lna F? ?-trsw F? ?-layout F? ?-decision F?
#   -brief    the brief (default ../shared/reference/brief.md beside the repository, as CI has it)
#   -lna      blocks/lna/spec.tcl: every row names the brief's "Specification" bullet it holds (field `bullet`);
#             the figure is parsed from the bullet's sentence ("at least 15 dB", "at most −10 dB", "within 3 dB",
#             "above 1"); op, unit, the `limit` field and the number in the `brief` text must equal it; the
#             limit in force differs only through `rev {new-limit reason}`, recorded as "revised" in the
#             decision record's milestone-1 table beside a hand estimate; every bullet has exactly one row.
#   -trsw     blocks/trsw/spec.tcl: no figure in the brief; each row's limit in force, op and unit must equal
#             the "held" column of the decision record's Phase 2 table, and the two hold the same rows.
#   -layout   blocks/lna/layout/spec.tcl (issue 28: the layout's own sign-off figures, e.g. the supply IR drop):
#             no figure in the brief; held the same way to the decision record's "Layout sign-off" table.
#   -decision docs/spec-decision.md
# Prints every row with its source figure; exit 1 if anything differs, 2 if a source cannot be read.
set root [file normalize [file join [file dirname [info script]] ..]]
array set opt [list -brief [file join $root .. shared reference brief.md] -lna [file join $root blocks lna spec.tcl] \
    -trsw [file join $root blocks trsw spec.tcl] -layout [file join $root blocks lna layout spec.tcl] -decision [file join $root docs spec-decision.md]]
foreach {k v} $argv {
    if {![info exists opt($k)]} { puts stderr "spec_pin: ERROR: unknown option '$k'"; exit 2 }
    set opt($k) $v
}
proc die {msg} { puts "spec_pin: ERROR: $msg"; exit 2 }
set nerr 0
proc bad {msg} { puts "spec_pin: FAIL $msg"; incr ::nerr }
proc readfile {f what} {
    if {![file readable $f]} { die "cannot read $what '$f'" }
    set fh [open $f]; fconfigure $fh -encoding utf-8; set t [read $fh]; close $fh
    return $t
}
proc num= {a b} { expr {[string is double -strict $a] && [string is double -strict $b] && double($a) == double($b)} }

# A figure in words or symbols -> {op number unit}; unit "" when the word after the number is not a unit.
# Exactly one comparison must be found, else "" (the caller fails: an unreadable sentence is not skipped).
set ::units {dB dBm mW W uW mm2 um2 GHz MHz ns us V mV mA uA ohm}
proc figure {text} {
    set t [string map [list \u2212 - \u00b2 2 \u2013 -] $text]   ;# Unicode minus, superscript two
    set re {(?:^|[^A-Za-z<>=])(at least|at most|no more than|no less than|above|below|within|<=|>=|<|>)\s*([-+]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)\s*([A-Za-z0-9]*)}
    set all [regexp -all -inline $re $t]
    if {[llength $all] != 4} { return "" }
    lassign $all -> w n u
    set op [dict get {{at least} >= {at most} <= {no more than} <= {no less than} >= above > below < within <= <= <= >= >= < < > >} $w]
    if {$u ni $::units} { set u "" }
    return [list $op [expr {double($n)}] $u $w]
}
proc load_spec {f} {
    if {![file readable $f]} { die "cannot read spec table '$f'" }
    set i [interp create -safe]
    if {[catch {$i eval [readfile $f "spec table"]} e]} { die "$f: $e" }
    if {![$i eval {info exists SPEC}]} { die "$f does not define SPEC" }
    set rows [$i eval {set SPEC}]; interp delete $i
    set out {}
    foreach r $rows {
        if {[llength $r] % 2} { die "$f: row is not a key/value list: $r" }
        lappend out [dict create {*}$r]
    }
    return $out
}
# A markdown table of a section: list of rows, each a dict column-header -> cell (headers lower case).
proc md_table {text hdrword} {
    set hdr {}; set rows {}
    foreach l [split $text \n] {
        set l [string trim $l]
        if {![string match |*| $l]} { if {[llength $hdr] && [llength $rows]} break; continue }
        set cells [lmap c [split [string range $l 1 end-1] |] {string trim $c}]
        if {![llength $hdr]} {
            if {[lsearch -glob [string tolower $cells] "*$hdrword*"] >= 0} { set hdr [string tolower $cells] }
            continue
        }
        if {[regexp {^[-: ]+$} [lindex $cells 0]]} continue
        set d {}; foreach h $hdr c $cells { dict set d $h $c }
        lappend rows $d
    }
    return $rows
}
proc col {d prefix} {
    foreach k [dict keys $d] { if {[string match "$prefix*" $k]} { return [dict get $d $k] } }
    return ""
}
proc fmt {op n u} { string trim "$op [format %g $n] $u" }

# --- the brief's Specification list ---
set btext [readfile $opt(-brief) "the brief (CI keeps ../shared beside the repository; -brief FILE names another)"]
array set bfig {}; set blabels {}; set in 0
foreach l [split $btext \n] {
    if {!$in} { if {[regexp {^\s*Specification\M} $l]} { set in 1 }; continue }
    if {[string trim $l] eq "" && ![llength $blabels]} continue
    if {![regexp {^\s*[-*]\s+(.*)$} $l -> item]} break
    if {![regexp {^([^:]+):\s*(.*)$} $item -> lab sent]} { bad "brief: bullet '$item' has no 'label: figure' form"; continue }
    set lab [string trim $lab]
    if {$lab in $blabels} { bad "brief: bullet label '$lab' appears twice"; continue }
    set f [figure $sent]
    if {$f eq ""} { bad "brief: cannot read one figure (at least/at most/above/below/within N) from bullet '$lab: $sent'"; continue }
    lappend blabels $lab; set bfig($lab) $f; set bsent($lab) $sent
}
if {!$in} { die "$opt(-brief): no 'Specification' list found" }
if {![llength $blabels]} { die "$opt(-brief): the 'Specification' list has no readable bullet" }
puts "spec_pin: brief [file tail $opt(-brief)]: [llength $blabels] specification bullets"

# --- the decision record ---
set dtext [readfile $opt(-decision) "decision record"]
set p2 [string first "\n# Phase 2" $dtext]
if {$p2 < 0} { die "$opt(-decision): no '# Phase 2' section" }
set ly [string first "\n# Layout sign-off" $dtext]
if {$ly < $p2} { die "$opt(-decision): no '# Layout sign-off' section after '# Phase 2'" }
set m1text [string range $dtext 0 $p2]; set p2text [string range $dtext $p2 $ly]; set lytext [string range $dtext $ly end]
set m1rows [md_table $m1text "hand estimate"]
set p2rows [md_table $p2text "held"]
if {![llength $m1rows]} { die "$opt(-decision): no milestone-1 table (a column 'hand estimate')" }
if {![llength $p2rows]} { die "$opt(-decision): no Phase 2 table with a column 'held'" }
proc decision_row {rows id} {
    foreach d $rows { if {$id in [lmap x [split [lindex [dict values $d] 0] ,] {string trim $x}]} { return $d } }
    return ""
}
# A revision is allowed once, in one form: rev {new-limit "reason of 20+ characters"}, a new limit that differs from
# the original, and the decision record's row for the id saying "revised" with that limit (and, for the brief's
# rows, a hand estimate to stand on); a section that says "No row is revised" contradicts any rev.
proc check_rev {id rev orig drows stext what} {
    if {![llength $rev]} { return 1 }
    if {[llength $rev] != 2 || ![string is double -strict [lindex $rev 0]] || [string length [string trim [lindex $rev 1]]] < 20} {
        bad "$id: rev must be {new-limit \"written engineering reason\"} (one revision): rev {$rev}"; return 0
    }
    set new [lindex $rev 0]; set ok 1
    if {[num= $new $orig]} { bad "$id: rev $new equals $what $orig: not a revision"; set ok 0 }
    set d [decision_row $drows $id]
    set dec [col $d decision]
    if {$d eq ""} { bad "$id: rev {$rev} but the decision record has no row for $id"; return 0 }
    set named 0
    foreach x [regexp -all -inline {[-+]?[0-9]+(?:\.[0-9]+)?} [string map [list \u2212 -] $dec]] { if {[num= $x $new]} { set named 1 } }
    if {![regexp -nocase {^\W*revised} $dec] || !$named} {
        bad "$id: rev {$new ...} is not recorded: the decision record's row for $id must begin 'revised' and name $new (it reads '[string range $dec 0 80]')"; set ok 0
    }
    if {[regexp -nocase {no row is revised} $stext]} { bad "$id: rev {$new ...} but the decision record's section says 'No row is revised'"; set ok 0 }
    if {$what eq "the brief's figure" && ![regexp {[0-9]} [col $d "hand estimate"]]} {
        bad "$id: a revision at milestone 1 stands on the hand analysis: the decision record's row for $id has no hand estimate"; set ok 0
    }
    return $ok
}

# --- the LNA table against the brief ---
set named {}
foreach d [load_spec $opt(-lna)] {
    set id [dict get $d id]
    foreach k {bullet brief op limit unit rev} {
        if {![dict exists $d $k]} { bad "$id: lacks field '$k' ([file tail $opt(-lna)])"; continue }
    }
    if {![dict exists $d bullet] || ![dict exists $d limit]} continue
    set lab [dict get $d bullet]
    if {![info exists bfig($lab)]} { bad "$id: bullet '$lab' is no bullet of the brief's Specification list ([join $blabels {, }])"; continue }
    if {$lab in $named} { bad "$id: bullet '$lab' is held by two rows" }
    lappend named $lab
    lassign $bfig($lab) bop bn bu bw
    set op [dict get $d op]; set lim [dict get $d limit]; set unit [dict get $d unit]; set rev [dict get $d rev]
    set ok 1
    if {$op ne $bop} { bad "$id: op '$op' but the brief says '$bw' ($bop): '$lab: $bsent($lab)'"; set ok 0 }
    if {![num= $lim $bn]} { bad "$id: limit field $lim differs from the brief's figure [format %g $bn] ('$lab: $bsent($lab)')[expr {[llength $rev] ? {} : { and the row carries no revision (rev {})}}]"; set ok 0 }
    if {$unit ne $bu} { bad "$id: unit '$unit' but the brief's figure is in '$bu' ('$lab: $bsent($lab)')"; set ok 0 }
    set tf [figure [dict get $d brief]]
    if {$tf eq ""} { bad "$id: cannot read one figure from its brief text '[dict get $d brief]'"; set ok 0
    } elseif {[lindex $tf 0] ne $bop || ![num= [lindex $tf 1] $bn] || ([lindex $tf 2] ne "" && [lindex $tf 2] ne $bu)} {
        bad "$id: brief text '[dict get $d brief]' reads [fmt {*}[lrange $tf 0 2]], the brief says [fmt $bop $bn $bu] ('$lab: $bsent($lab)')"; set ok 0
    }
    if {![check_rev $id $rev $bn $m1rows $m1text "the brief's figure"]} { set ok 0 }
    if {[decision_row $m1rows $id] eq ""} { bad "$id: no row in the decision record's milestone-1 table"; set ok 0 }
    set inforce [expr {[llength $rev] ? [lindex $rev 0] : $lim}]
    puts [format "  %-20s %-26s brief: %-13s limit in force: %-14s %s" $id "'$lab'" [fmt $bop $bn $bu] \
        "[fmt $op $inforce $unit][expr {[llength $rev] ? { (rev)} : {}}]" [expr {$ok ? "pinned" : "FAIL"}]]
}
foreach lab $blabels {
    if {$lab ni $named} { bad "brief bullet '$lab: $bsent($lab)' has no row in [file tail $opt(-lna)] (every row of the brief's table stays)" }
}

# --- the tables the brief gives no figure (Phase 2, layout sign-off) against their decision ---
# SEC: the decision record's section name; TEXT: its text; F: the spec table. Returns the table's row ids.
proc hold_decided {sec text f} {
    global opt
    set drows [md_table $text "held"]
    if {![llength $drows]} { die "$opt(-decision): no $sec table with a column 'held'" }
    array set held {}
    foreach d $drows {
        set ids [lmap x [split [lindex [dict values $d] 0] ,] {string trim $x}]
        set hs [lmap x [split [col $d held] \;] {string trim $x}]
        if {[llength $hs] == 1} { set hs [lrepeat [llength $ids] [lindex $hs 0]] }
        if {[llength $hs] != [llength $ids]} { bad "decision record: $sec row '[join $ids {, }]' holds [llength $hs] limits for [llength $ids] rows"; continue }
        foreach id $ids h $hs {
            if {![regexp {^`(<=|>=|>)\s+([-+]?[0-9]+(?:\.[0-9]+)?)\s*([A-Za-z0-9]*)`} $h -> hop hn hu]} {
                bad "decision record: $sec row $id: held '$h' is not `OP VALUE UNIT`"; continue
            }
            set held($id) [list $hop $hn $hu]
        }
    }
    set tids {}
    foreach d [load_spec $f] {
        set id [dict get $d id]; lappend tids $id
        foreach k {op limit unit rev} { if {![dict exists $d $k]} { bad "$id: lacks field '$k' ([file tail $f])" } }
        if {![info exists held($id)]} { bad "$id: no row in the decision record's $sec table (a limit without its written decision)"; continue }
        lassign $held($id) hop hn hu
        set op [dict get $d op]; set rev [dict get $d rev]; set unit [dict get $d unit]
        set ok [check_rev $id $rev [dict get $d limit] $drows $text "the limit field"]
        set inforce [expr {[llength $rev] == 2 ? [lindex $rev 0] : [dict get $d limit]}]
        if {$op ne $hop || ![num= $inforce $hn] || $unit ne $hu} {
            bad "$id: limit in force [fmt $op $inforce $unit] but its decision holds [fmt $hop $hn $hu] ([file tail $opt(-decision)], $sec)"; set ok 0
        }
        puts [format "  %-20s %-26s decision: %-11s limit in force: %-14s %s" $id "" [fmt $hop $hn $hu] \
            "[fmt $op $inforce $unit][expr {[llength $rev] ? { (rev)} : {}}]" [expr {$ok ? "pinned" : "FAIL"}]]
    }
    foreach id [array names held] {
        if {$id ni $tids} { bad "$id: held by the decision record's $sec table but no row of [file tail $f]" }
    }
    return $tids
}
set tids [hold_decided "Phase 2" $p2text $opt(-trsw)]
set lids [hold_decided "Layout sign-off" $lytext $opt(-layout)]
if {$nerr} { puts "spec_pin: $nerr difference(s): a limit changes only with its written decision"; exit 1 }
puts "spec_pin: all [llength $named] brief rows, [llength $tids] Phase 2 rows and [llength $lids] layout sign-off rows pinned to their sources"
