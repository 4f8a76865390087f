# Holds figures typed into the READMEs against the build output that the same commit's `make test` wrote.
# usage: tclsh flow/claims.tcl ?-table tests/claims.tcl? ?-root DIR? ?-sub {FILE COPY}? ... ?-only {ID ...}?
#   -table  the claims table (format at its top)
#   -root   repository root (default: this script's parent folder's parent)
#   -sub    read COPY wherever the table names FILE (a README or a build output): planted cases
#   -only   hold these entries only
# Per entry it prints PASS or FAIL with file:line and both figures; exit 1 on any FAIL: a figure that differs
# beyond its tolerance, a README sentence the regexp no longer finds (update the entry, never drop it), a
# build output that is missing or no longer holds the figure, a table row on one side only. Exit 2: bad table.
set root [file dirname [file dirname [file normalize [info script]]]]
set table tests/claims.tcl
set subs {}
set only {}
foreach {k v} $argv {
    switch -- $k {
        -table { set table $v }
        -root  { set root [file normalize $v] }
        -sub   { lassign $v f c; dict set subs $f [file normalize $c] }
        -only  { set only $v }
        default { puts stderr "claims: unknown option $k"; exit 2 }
    }
}

set entries {}
set fails 0
set held 0

# the table's two commands: a figure (or a group of figures) and a table of rows keyed by a name
proc claim {id args} {
    global entries
    set o [dict create -kind value -re {} -rc {} -tol {} -order {} -scale {} -why {}]
    foreach {k v} $args {
        if {$k ni {-file -readme -src -re -rc -tol -order -scale -why}} { error "claim $id: unknown field $k" }
        dict set o $k $v
    }
    foreach k {-file -readme -src} { if {![dict exists $o $k]} { error "claim $id: no $k" } }
    if {([dict get $o -re] eq {}) == ([dict get $o -rc] eq {})} { error "claim $id: give -re or -rc, one of them" }
    if {[dict exists $entries $id]} { error "claim $id: defined twice" }
    dict set entries $id $o
}
proc claimtable {id args} {
    global entries
    claim $id {*}$args
    dict set entries $id -kind table
}

proc path {f} {
    global root subs
    if {[dict exists $subs $f]} { return [dict get $subs $f] }
    return [file join $root $f]
}
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc lineof {text idx} { return [expr {[regexp -all {\n} [string range $text 0 $idx]] + 1}] }
proc isnum {s} { return [string is double -strict $s] }
# printed precision: half a unit of the README figure's last printed digit
proc halfunit {s} {
    if {[regexp {\.(\d+)$} $s -> d]} { return [expr {0.5 * pow(10, -[string length $d])}] }
    return 0.5
}
proc within {r b tol} {
    if {$tol eq {} || $tol eq {p}} { set tol [halfunit $r] }
    return [expr {abs($r - $b) <= $tol * (1 + 1e-9) + 1e-12}]
}
proc fail {msg} { global fails; incr fails; puts "claims: FAIL $msg" }

# figures of results files (flow/README.md format: ROW CORNER VALUE) named by {row corner ...}; a figure
# no file holds is 'missing' (a README may say 'unmeasured' there, and only there); CORNER may be an aggregate
# over the corners matching a glob (min:mc*, max:mc*, n:mc*, nabove=3.0:mc*, nbelow=X:GLOB)
proc rclookup {files rc} {
    set v [dict create]
    foreach f $files {
        foreach line [split [slurp [path $f]] \n] {
            set line [string trim [regsub {#.*} $line {}]]
            if {[llength $line] < 3} continue
            lassign $line r c x
            if {[dict exists $v "$r $c"]} { error "$r $c twice in $files" }
            dict set v "$r $c" $x
        }
    }
    set out {}
    foreach {r c} $rc {
        # an aggregate over the corners matching GLOB: min:GLOB max:GLOB n:GLOB (count), nabove=X:GLOB, nbelow=X:GLOB
        if {[regexp {^(min|max|n|nabove|nbelow)(?:=([-0-9.eE+]+))?:(.+)$} $c -> fn x glob]} {
            set vals {}
            dict for {k x0} $v { lassign $k r0 c0; if {$r0 eq $r && [string match $glob $c0]} { lappend vals $x0 } }
            if {$vals eq {}} { lappend out missing; continue }
            switch $fn {
                min    { lappend out [tcl::mathfunc::min {*}$vals] }
                max    { lappend out [tcl::mathfunc::max {*}$vals] }
                n      { lappend out [llength $vals] }
                nabove { lappend out [llength [lmap a $vals { if {$a > $x} { set a } else continue }]] }
                nbelow { lappend out [llength [lmap a $vals { if {$a < $x} { set a } else continue }]] }
            }
            continue
        }
        lappend out [expr {[dict exists $v "$r $c"] ? [dict get $v "$r $c"] : {missing}}]
    }
    return $out
}

# every match of RE in TEXT: a list of {line {group ...}}
proc matches {text re} {
    set out {}
    set all [regexp -line -all -inline -indices -- $re $text]
    set n [expr {[lindex [regexp -about -- $re] 0] + 1}]
    for {set i 0} {$i < [llength $all]} {incr i $n} {
        set m [lrange $all $i [expr {$i + $n - 1}]]
        set g {}
        foreach r [lrange $m 1 end] { lappend g [string range $text {*}$r] }
        lappend out [list [lineof $text [lindex $m 0 0]] $g]
    }
    return $out
}
# build-side figures: groups reordered (-order, 1-based), then each multiplied by its -scale factor (units)
proc reorder {g order {scale {}}} {
    if {$order ne {}} {
        set o {}
        foreach i $order { lappend o [lindex $g [expr {$i - 1}]] }
        set g $o
    }
    if {$scale eq {}} { return $g }
    set o {}
    foreach v $g f [lrange [concat $scale [lrepeat [llength $g] 1]] 0 [expr {[llength $g] - 1}]] {
        if {$f != 1 && [string is double -strict $v]} { set v [format %.10g [expr {$v * $f}]] }
        lappend o $v
    }
    return $o
}

if {[catch {source [path $table]} m]} { puts "claims: bad table [path $table]: $m"; exit 2 }
if {[dict size $entries] == 0} { puts "claims: no entries in $table"; exit 2 }
foreach id $only { if {![dict exists $entries $id]} { puts "claims: no entry $id"; exit 2 } }

dict for {id o} $entries {
    if {$only ne {} && $id ni $only} continue
    dict with o {}
    set fp [path ${-file}]
    if {![file exists $fp]} { fail "$id: ${-file} does not exist"; continue }
    set miss {}
    foreach f ${-src} { if {![file exists [path $f]]} { lappend miss $f } }
    if {$miss ne {}} { fail "$id: build output [join $miss {, }] missing (run the make target that writes it, see tests/claims.tcl)"; continue }
    if {[catch {
        set rm [matches [slurp $fp] ${-readme}]
        if {${-re} ne {}} {
            set bm [matches [slurp [path [lindex ${-src} 0]]] ${-re}]
        } else {
            set bm [list [list 0 [rclookup ${-src} ${-rc}]]]
        }
    } m]} { puts "claims: bad entry $id: $m"; exit 2 }
    if {[llength $rm] == 0} { fail "$id: ${-file}: the sentence is gone (readme regexp no longer matches): update the entry"; continue }
    if {[llength $bm] == 0} { fail "$id: ${-src} no longer holds the figure (src regexp no longer matches)"; continue }
    if {${-kind} eq {value}} {
        if {[llength $bm] > 1} { fail "$id: ${-src}: src regexp matches [llength $bm] times, must be once"; continue }
        set b [reorder [lindex $bm 0 1] ${-order} ${-scale}]
        foreach {B} $b { if {![isnum $B] && $B ne {missing}} { puts "claims: $id: build figure '$B' is not a number"; exit 2 } }
        foreach r $rm {
            lassign $r ln g
            if {[llength $g] != [llength $b]} { puts "claims: $id: readme regexp captures [llength $g] figures, src [llength $b]"; exit 2 }
            set ok 1; set pairs {}
            foreach R $g B $b T [lrange [concat ${-tol} [lrepeat [llength $g] p]] 0 [expr {[llength $g] - 1}]] {
                lappend pairs "$R~$B"
                if {$R eq {unmeasured} || $B eq {missing}} {
                    if {!($R eq {unmeasured} && $B eq {missing})} { set ok 0 }
                    continue
                }
                if {![isnum $R]} { puts "claims: $id: README figure '$R' is not a number"; exit 2 }
                if {![within $R $B $T]} { set ok 0 }
            }
            incr held [llength $g]
            if {$ok} { puts "claims: PASS $id ${-file}:$ln ([join $pairs {, }])" } else {
                fail "$id ${-file}:$ln: README [join $g { / }], ${-src} [join $b { / }] (tolerance [expr {${-tol} eq {} ? {printed precision} : ${-tol}}])"
            }
        }
    } else {
        # rows keyed by their first figure (after -order on the build side): the same keys on both sides
        set B [dict create]; set R [dict create]
        foreach r $bm { set g [reorder [lindex $r 1] ${-order} ${-scale}]; dict set B [lindex $g 0] [lrange $g 1 end] }
        foreach r $rm {
            lassign $r ln g
            if {[dict exists $R [lindex $g 0]]} { fail "$id ${-file}:$ln: row [lindex $g 0] twice"; continue }
            dict set R [lindex $g 0] [list $ln [lrange $g 1 end]]
        }
        set ok 1
        dict for {k v} $R {
            lassign $v ln g
            if {![dict exists $B $k]} { fail "$id ${-file}:$ln: row $k is not in ${-src}"; set ok 0; continue }
            set b [dict get $B $k]
            set rok 1
            foreach Rv $g Bv $b T [lrange [concat ${-tol} [lrepeat [llength $g] p]] 0 [expr {[llength $g] - 1}]] {
                if {![isnum $Rv] || ![isnum $Bv] || ![within $Rv $Bv $T]} { set rok 0 }
            }
            incr held [llength $g]
            if {!$rok} { fail "$id ${-file}:$ln: row $k: README [join $g { / }], ${-src} [join $b { / }]"; set ok 0 }
        }
        dict for {k b} $B {
            if {![dict exists $R $k]} { fail "$id ${-file}: row $k ([join $b { / }]) of ${-src} is not in the README"; set ok 0 }
        }
        if {$ok} { puts "claims: PASS $id ${-file} ([dict size $R] rows)" } else {
            puts "claims:   $id rows as ${-src} has them (README table form):"
            dict for {k b} $B { puts "claims:     | $k | [join $b { | }] |" }
        }
    }
}
set n [expr {$only eq {} ? [dict size $entries] : [llength $only]}]
if {$fails} { puts "claims: FAIL ($fails failures; $n entries)"; exit 1 }
puts "claims: PASS ($n entries, $held README figures held against the build output)"
