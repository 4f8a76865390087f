#!/usr/bin/env tclsh
# check_ir.tcl -- supply drop on an extracted netlist's DC operating point (issue 13, deliver 3; issue 28).
# usage: tclsh flow/check_ir.tcl -op OP.txt -net NETLIST -sub SUBCKT -path INSTPATH
#          -supplies {vdd vss ...} -pins {vdd vss} ?-portmap {PORT VECTOR ...}? ?-alias {NODE NET ...}?
#          ?-dev REGEX? ?-nodc REGEX? ?-extra {NODE ...}? ?-limit 0.012? ?-resext FILE? ?-cur OUT?
#          ?-res OUT -label VIEW.CORNER? ?-terms OUT?
#   OP.txt    ngspice `print all > OP.txt` after `op` (lines `vector = value`)
#   NETLIST   the netlist holding SUBCKT (the extracted cell; devices grouped or not)
#   INSTPATH  the instance path of SUBCKT in the bench (x1, x1.xpex): internal node N is PATH.N
#   portmap   the bench vector of each SUBCKT port (default PATH's parent has the same names; 0 = ground)
#   alias     node base name -> net (a net named after its spiral stub port: L4_la vdd1 ...)
#   supplies  the supply and ground nets held; pins: those of them with a pin (the reference point is the
#             pin; for the others the net's extreme node: its source, e.g. the feed resistor's tail)
#   dev       instance-name regex of the devices whose terminals are held (default: every device)
#   nodc      model-name regex of the devices that pass no DC current (their pins are not held); C elements
#             never are (default: the kit's MIM capacitors and varactors)
#   extra     more terminal nodes to hold
#   limit     drop limit in volts (default 0.012: 1 % of 1.2 V)
#   res       results for flow/check_spec.tcl: `ir_drop_mv LABEL.NET VALUE` for each supply net with a held
#             terminal (a net with none gets no line: the spec check then finds it missing)
#   terms     every held terminal with its drop, by net, worst first
# Held terminals (issue 28): every point where DC current can leave a held supply net: each pin, on that
# net, of every device of SUBCKT (MOS d/g/s/b, resistor devices rppd/rhigh/rsil with their substrate pin,
# diodes, bipolars, inductors, any subcircuit instance) except capacitors, and every port of SUBCKT on
# that net other than its reference pin (current leaves the cell there, e.g. into a spiral's lead).
# The wire resistors of the extraction (R elements with a numeric value) are the net itself.
# A node belongs to net N when its name with Magic's subnode suffix (.tK/.nK) removed is N (or an
# alias of N). Drop = |V(reference) - V(terminal)|. Prints the worst terminal of each supply net with its
# location (um, from -resext) and margin, and IR_DROP: PASS|FAIL (exit 1 on FAIL). A supply net on which
# no terminal is held FAILS: nothing on it was measured. -cur OUT writes every resistor of SUBCKT with its
# current (NAME A B R I [xa ya xb yb] from -resext coordinates, um) for flow/check_jmax.py.
array set o {-op "" -net "" -sub "" -path x1 -supplies {vdd vss} -pins {vdd vss} -portmap {} -alias {} -dev {.}
    -nodc {^(cap_\w+|\w*varicap\w*)$} -extra {} -limit 0.012 -resext "" -cur "" -res "" -label "" -terms ""}
foreach {k v} $argv { if {![info exists o($k)]} { puts stderr "check_ir: unknown option $k"; exit 2 }; set o($k) $v }
if {$o(-res) ne "" && $o(-label) eq ""} { puts stderr "check_ir: -res needs -label (VIEW.CORNER)"; exit 2 }
source [file dirname [file normalize [info script]]]/pex_lib.tcl
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
array set V {}
foreach l [split [slurp $o(-op)] \n] { if {[regexp {^\s*(\S+)\s*=\s*(\S+)} $l -> n v]} { set V([string tolower $n]) $v } }
set V(0) 0.0
set t [slurp $o(-net)]; regsub -all {\n\+} $t { } t
# R: wire resistors (the network); X: devices {name model {nodes} {roles}}
set in 0; set ports {}; set R {}; set X {}
foreach l [split $t \n] {
    if {[regexp -nocase "^\\.subckt\\s+$o(-sub)\\s+(.*)\$" $l -> pp]} { set in 1; set ports [regexp -all -inline {\S+} $pp]; continue }
    if {!$in} continue
    if {[regexp -nocase {^\.ends} $l]} break
    set k [regexp -all -inline {\S+} $l]
    if {![llength $k] || [regexp {^[*.]} [lindex $k 0]]} continue
    set nm [lindex $k 0]
    set pos [lsearch -all -inline -not -glob [lrange $k 1 end] *=*]
    switch -- [string toupper [string index $nm 0]] {
        R {
            if {[llength $pos] >= 3 && ![catch {num [lindex $pos 2]} rv]} { lappend R [list $nm [lindex $pos 0] [lindex $pos 1] $rv]; continue }
            set nodes [lrange $pos 0 1]; set model [lindex $pos end]; set roles {1 2}
        }
        C { continue }
        M { set nodes [lrange $pos 0 3]; set model [lindex $pos 4]; set roles {d g s b} }
        D { set nodes [lrange $pos 0 1]; set model [lindex $pos 2]; set roles {a k} }
        Q { set nodes [lrange $pos 0 end-1]; set model [lindex $pos end]; set roles {c b e s} }
        L - V - I { set nodes [lrange $pos 0 1]; set model [dict get {L inductor V vsource I isource} [string toupper [string index $nm 0]]]; set roles {1 2} }
        X {
            set nodes [lrange $pos 0 end-1]; set model [lindex $pos end]
            if {[regexp {mos$} $model] && [llength $nodes] == 4} { set roles {d g s b} } elseif {[regexp {^(rppd|rhigh|rsil|res_\w+)$} $model] && [llength $nodes] == 3} {
                set roles {1 2 sub}
            } else { set roles {}; for {set i 1} {$i <= [llength $nodes]} {incr i} { lappend roles $i } }
        }
        default { continue }
    }
    if {[regexp -- $o(-nodc) $model]} continue
    lappend X [list $nm $model $nodes $roles]
}
if {![llength $ports]} { puts "check_ir: FAIL no subckt $o(-sub) in $o(-net)"; exit 2 }
array set PM $o(-portmap)
proc volt {n} {
    global V PM ports o
    if {$n in $ports} { set vn [expr {[info exists PM($n)] ? $PM($n) : $n}] } else { set vn $o(-path).$n }
    set vn [string tolower $vn]
    if {![info exists V($vn)]} { error "no operating-point voltage for node $n ($vn)" }
    return $V($vn)
}
array set AL $o(-alias)
proc net {n} { global AL; regsub {\.[tn]\d+$} $n {} b; if {[info exists AL($b)]} { return $AL($b) }; return $b }
array set XY {}
if {$o(-resext) ne ""} {
    set rt [slurp $o(-resext)]
    set sc 0.005
    if {[regexp -line {^scale (\S+) (\S+) (\S+)} $rt -> a b c]} { set sc [expr {$c*0.01}] }
    foreach {- n x y} [regexp -all -inline -line {^rnode "([^"]+)" \S+ \S+ (-?\d+) (-?\d+)} $rt] { set XY($n) [list [expr {$x*$sc}] [expr {$y*$sc}]] }
}
proc where {n} { global XY; expr {[info exists XY($n)] ? [format "(%.1f, %.1f) um" {*}$XY($n)] : "(location unknown)"} }
# every node of each supply net
array set NODES {}
foreach r $R { foreach n [lrange $r 1 2] { set s [net $n]; if {$s in $o(-supplies)} { set NODES($s,$n) 1 } } }
foreach p $ports { set s [net $p]; if {$s in $o(-supplies)} { set NODES($s,$p) 1 } }
foreach x $X { foreach n [lindex $x 2] { set s [net $n]; if {$s in $o(-supplies)} { set NODES($s,$n) 1 } } }
set ok 1; set nt 0; set resl {}; set terml {}
foreach s $o(-supplies) {
    set ns {}; foreach k [array names NODES $s,*] { lappend ns [string range $k [string length $s,] end] }
    if {![llength $ns]} { puts "check_ir: $s: no node of this net in $o(-sub): FAIL"; set ok 0; continue }
    set pn ""
    if {$s in $o(-pins)} {
        set pn [lsearch -inline -exact $ports $s]
        if {$pn eq ""} { foreach p $ports { if {[net $p] eq $s} { set pn $p } } }
        if {$pn eq ""} { puts "check_ir: $s: named in -pins but no port of $o(-sub) is on it: FAIL"; set ok 0; continue }
        set vref [volt $pn]; set rn "pin $pn"
    } else {
        set vs {}; foreach n $ns { lappend vs [list $n [volt $n]] }
        set vs [lsort -real -index 1 $vs]
        # a supply net above half the largest pin voltage is fed from its highest node, else its lowest
        set hi [lindex $vs end]; set lo [lindex $vs 0]
        if {[lindex $hi 1] > 0.3} { lassign $hi rn vref } else { lassign $lo rn vref }
        set rn "node $rn (the net's source)"
    }
    set terms {}
    foreach x $X {
        lassign $x nm model nodes roles
        if {![regexp -- $o(-dev) $nm]} continue
        foreach n $nodes role $roles {
            if {[net $n] ne $s} continue
            # the other nets the device reaches: names the path the current takes (a feed resistor's far end)
            set to [lsort -unique [lmap m $nodes {expr {[net $m] eq $s ? [continue] : [net $m]}}]]
            lappend terms [list "$nm ($model) pin $role[expr {[llength $to] ? " to [join $to ,]" : ""}]" $n]
        }
    }
    foreach p $ports { if {[net $p] eq $s && $p ne $pn} { lappend terms [list "port $p" $p] } }
    foreach n $o(-extra) { if {[net $n] eq $s && [lsearch -exact -index 1 $terms $n] < 0} { lappend terms [list "extra $n" $n] } }
    if {![llength $terms]} {
        puts [format "check_ir: %-6s ref %s = %.4f V; no terminal held: FAIL (no device pin or port on this net was measured; a supply net named in -supplies must carry at least one)" $s $rn $vref]
        set ok 0; continue
    }
    set worst -1.0; set wt "-"; set wn ""; set dl {}
    foreach tm $terms {
        lassign $tm lab n
        incr nt
        set d [expr {abs($vref - [volt $n])}]
        lappend dl [list $d $lab $n]
        if {$d > $worst} { set worst $d; set wt $lab; set wn $n }
    }
    set v [expr {$worst <= $o(-limit) ? "ok" : "FAIL"}]
    if {$v ne "ok"} { set ok 0 }
    puts [format "check_ir: %-6s ref %s = %.4f V; worst drop %7.2f mV at %s, node %s %s (limit %.1f mV, margin %+.2f mV, %d terminals) %s" \
        $s $rn $vref [expr {$worst*1e3}] $wt $wn [where $wn] [expr {$o(-limit)*1e3}] [expr {($o(-limit)-$worst)*1e3}] [llength $terms] $v]
    lappend resl [format "ir_drop_mv %s.%s %.4f" $o(-label) $s [expr {$worst*1e3}]]
    foreach e [lsort -real -decreasing -index 0 $dl] {
        lassign $e d lab n
        lappend terml [format "%-6s %8.4f mV  %-12s %-22s %s" $s [expr {$d*1e3}] $n [where $n] $lab]
    }
}
if {$o(-cur) ne ""} {
    set fh [open $o(-cur) w]
    puts $fh "# check_ir.tcl currents: NAME A B R_ohm I_A xa ya xb yb (um; - when unknown)"
    foreach r $R {
        lassign $r nm a b v
        set i [expr {([volt $a]-[volt $b])/$v}]
        set ca [expr {[info exists XY($a)] ? $XY($a) : {- -}}]; set cb [expr {[info exists XY($b)] ? $XY($b) : {- -}}]
        puts $fh "$nm $a $b $v $i [join $ca { }] [join $cb { }]"
    }
    close $fh
}
if {$o(-res) ne ""} {
    set fh [open $o(-res) w]
    puts $fh "# flow/check_ir.tcl: worst supply drop per net (mV), R-only op point; row ir_drop_mv, corner VIEW.CORNER.NET"
    foreach l $resl { puts $fh $l }
    close $fh
}
if {$o(-terms) ne ""} {
    set fh [open $o(-terms) w]
    puts $fh "# flow/check_ir.tcl: every held terminal: NET DROP NODE LOCATION DEVICE/PORT (worst first per net)"
    foreach l $terml { puts $fh $l }
    close $fh
}
puts "IR_DROP: [expr {$ok ? {PASS} : {FAIL}}] ($nt terminals on [llength $o(-supplies)] supply nets, limit [expr {$o(-limit)*1e3}] mV)"
exit [expr {!$ok}]
