#!/usr/bin/env tclsh
# Hold the worst-value reductions of the benches (issue 30) on inputs whose answer is known: a results file
# written by a test deck (tests/cases/reduce_*.spice) that runs the benches' own reduction code on figures it
# echoes first. Format (lines):
#   # case NAME                     a case begins (its rows carry NAME in the corner field)
#   # in INPUT V1 V2 ...            an input as the simulator held it
#   ROW NAME VALUE                  a row as the reduction code wrote it
# Each ROW must have a rule here (its reduction over named inputs: max, min, span = max - min, or maxabs = the
# largest |value|, a peak over a waveform's samples) and each
# value must equal the rule recomputed from the echoed inputs (within 1e-4). The cases must be what they claim:
# every input of 3 or more values strictly rising in one case and strictly falling in another; every input of
# 2 values unequal; and across the cases the extreme each row picks must sit at different places (different
# index, and for a rule over several inputs, a different input), so that a reduction taking the other extreme,
# or a fixed point of the sweep, or always the same input, gives a wrong figure in at least one case.
# usage: tclsh tests/reduce_check.tcl RESULTS
# Exit 1 on any FAIL, 2 on bad input.
set rules {
    flatness_db             {span s21db}
    s21_peak_db             {max  s21db}
    nf_max_db               {max  nfdb}
    s11_max_db              {max  s11db}
    stability_min           {min  kf muf}
    ip1db_dbm               {min  ip1}
    supply_transfer_db      {max  hdb}
    trsw_rx_il_db           {max  ilrx}
    trsw_s11_rx_db          {max  s11rx}
    trsw_tx_il_db           {max  iltx}
    trsw_s11_tx_db          {max  s11tx}
    trsw_iso_db             {min  iso}
    trsw_byp_gain_min_db    {min  g}
    trsw_byp_gain_max_db    {max  g}
    trsw_byp_s11_db         {max  s11}
    trsw_ip1db_dbm          {min  p1}
    trsw_tsw_ns             {max  tsw}
    clock_spur_dbm          {max  pc}
    x_vmax_dev_a            {maxabs wa1 wa2 wa3}
    x_vmax_dev_b            {maxabs wb1 wb2 wb3}
    x_vmax_all              {maxabs wa1 wa2 wa3 wb1 wb2 wb3}
}
lassign $argv res
if {$res eq ""} { puts stderr "usage: reduce_check.tcl RESULTS"; exit 2 }
set fh [open $res]; set txt [read $fh]; close $fh
set cases {}; set c ""
foreach l [split $txt \n] {
    if {[regexp {^#\s*case\s+(\S+)} $l -> c]} { lappend cases $c; continue }
    if {[regexp {^#\s*in\s+(\S+)\s+(.*)$} $l -> n vs]} {
        if {$c eq ""} { puts stderr "reduce_check: input before any case: $l"; exit 2 }
        foreach v $vs { if {![string is double -strict $v]} { puts stderr "reduce_check: input $n of case $c: '$v' is not a number"; exit 2 } }
        set in($c,$n) $vs; continue
    }
    if {[regexp {^\s*#} $l] || [string trim $l] eq ""} continue
    lassign $l row rc v
    if {![dict exists $rules $row]} { puts stderr "reduce_check: row $row has no rule here"; exit 2 }
    if {$rc ni $cases} { puts stderr "reduce_check: row $row names case '$rc', not begun by '# case $rc'"; exit 2 }
    lappend got($rc,$row) $v
}
if {[llength $cases] < 2} { puts "FAIL reduce_check: [llength $cases] case(s) in $res: both orders need two"; exit 1 }
set bad 0
proc fail {m} { global bad; puts "FAIL $m"; set bad 1 }
# the cases are what they claim
set names [lsort -unique [lmap k [array names in] {lindex [split $k ,] 1}]]
foreach n $names {
    set rise 0; set fall 0
    foreach c $cases {
        if {![info exists in($c,$n)]} { fail "input $n missing in case $c"; continue }
        set vs $in($c,$n)
        if {[llength $vs] < 2} { fail "input $n of case $c has [llength $vs] value"; continue }
        if {[llength $vs] == 2} { if {[lindex $vs 0] == [lindex $vs 1]} { fail "input $n of case $c: two equal values" }; continue }
        set up 1; set dn 1
        for {set i 1} {$i < [llength $vs]} {incr i} {
            if {[lindex $vs $i] <= [lindex $vs $i-1]} { set up 0 }
            if {[lindex $vs $i] >= [lindex $vs $i-1]} { set dn 0 }
        }
        incr rise $up; incr fall $dn
    }
    if {[llength $in([lindex $cases 0],$n)] > 2 && !($rise && $fall)} { fail "input $n: not strictly rising in one case and falling in another (rising in $rise, falling in $fall)" }
}
# each row: recomputed, and its extreme at different places across the cases
foreach row [dict keys $rules] {
    set r [dict get $rules $row]; set op [lindex $r 0]; set ins [lrange $r 1 end]
    if {![info exists got([lindex $cases 0],$row)]} continue
    set at {}; set atin {}
    foreach c $cases {
        if {![info exists got($c,$row)]} { fail "$c $row: no row written"; continue }
        if {[llength $got($c,$row)] != 1} { fail "$c $row: [llength $got($c,$row)] rows written"; continue }
        set all {}; set where {}
        foreach n $ins {
            if {![info exists in($c,$n)]} { fail "$c $row: input $n not echoed"; continue }
            set k 0; foreach v $in($c,$n) { lappend all $v; lappend where [list $n $k]; incr k }
        }
        if {![llength $all]} continue
        if {$op eq "maxabs"} { set all [lmap v $all {expr {abs($v)}}] }
        set imax 0; set imin 0
        for {set i 1} {$i < [llength $all]} {incr i} {
            if {[lindex $all $i] > [lindex $all $imax]} { set imax $i }
            if {[lindex $all $i] < [lindex $all $imin]} { set imin $i }
        }
        set hi [lindex $all $imax]; set lo [lindex $all $imin]
        switch -- $op {
            max - maxabs { set want $hi; set pos [list [lindex $where $imax]] }
            min  { set want $lo; set pos [list [lindex $where $imin]] }
            span { set want [expr {$hi - $lo}]; set pos [list [lindex $where $imax] [lindex $where $imin]] }
        }
        lappend at $pos; foreach p $pos { lappend atin [lindex $p 0] }
        set v [lindex $got($c,$row) 0]
        set txt "$c $row [format %.6g $v]: want $op of [join $ins {, }] = [format %.6g $want] (max [format %.6g $hi], min [format %.6g $lo])"
        if {![string is double -strict $v] || abs($v - $want) > 1e-4} { fail $txt } else { puts "PASS $txt" }
    }
    if {[llength [lsort -unique $at]] < 2} { fail "$row: its extreme sits at the same place ($at) in every case: not both orders" }
    if {[llength $ins] > 1 && [llength [lsort -unique $atin]] < 2} { fail "$row: its extreme is always in [lindex $atin 0]: the other input never decides" }
}
set rows [lsort -unique [lmap k [array names got] {lindex [split $k ,] 1}]]
puts "reduce_check: [llength $rows] rows ([join $rows { }]) x [llength $cases] cases ([join $cases { }]): [expr {$bad ? {FAILED} : {all as recomputed}}]"
exit $bad
