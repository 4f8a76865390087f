#!/usr/bin/env tclsh
# pex_bench.tcl -- post-layout S-parameter / NF / stability bench of the LNA (issue 13 form).
# usage (from anywhere): tclsh blocks/lna/bench/pex_bench.tcl ?-layout DIR? ?-views LIST? ?-corners LIST?
#          ?-fast 0|1? ?-j N? ?-out FILE? ?-doc FILE? ?-tag NAME?
#   -layout  the LNA layout build folder (default build/layout/lna_core: lna_core.pexpins and
#            pex/VIEW/lna_core_VIEW.spice from flow/run_pex.tcl)
#   -views   any of: pre split n r rc (default: pre r rc)
#              pre   the schematic build/lna/sch/lna_core.spice (netlisted)
#              split the schematic with every rfmode=1 device split into single fingers (ng=1, m=m*ng):
#                    the device view of the extraction before issue 13 (history)
#              n     Magic extraction without parasitics (connectivity only: run_pex view n)
#              r     Magic R-only extraction, wire resistance kept (flow/run_pex.tcl, issue 13)
#              rc    Magic RC extraction (capacitance double count corrected: flow/pex_fix_c.tcl)
#   -corners corner names of flow/corners.tcl (tt, ss_rwcs_cwcs_125C_1.08V, ...); default tt
#   -rmin    the reduced form's short-circuit threshold (ohm, default 0.05; the LNA Makefile passes 0.02)
#   -fast    1: the reduced form for CI (flow/pex_group.tcl pex_reduce: resistors under -rmin ohm
#            shorted, series nodes removed; band sweep 2.4-5.9 GHz at 100 MHz (36 points) with noise,
#            stability sweep 10 MHz-20 GHz at 10 points a decade); 0: the full form (band 50 MHz,
#            71 points, stability 40 points a decade, full network)
#   -group   1 (default): fingers grouped into the schematic devices; 0: each extracted finger its
#            own device with rfmode=1 appended (the view before issue 13; for the speed record only)
#   -opdump  1: the operating point's every node voltage to RUNDIR/op.txt (flow/check_ir.tcl)
#   -j       parallel ngspice runs (default 2)
#   -out     results file (default build/lna/results/pex.txt); lines ROW VIEW.CORNER VALUE
#            (e.g. s21_peak_db rc.tt 19.2), rows of blocks/lna/spec.tcl
#   -tag     run folder prefix under build/lna (default pex)
#   -cores   DIR: also write each extracted view's drop-in core to DIR/VIEW/lna_core.spice (the same
#            text as the run folders' core.spice, headed by `.option rshunt=1e12`), for the benches that
#            swap it in for build/lna/sch/lna_core.spice through flow/corners.tcl -sub
#            (blocks/lna/bench/pex_nonlin.tcl: IIP3, IP1dB, supply transfer, clock spur)
#   -sp      0: write the cores (-cores) and stop, no sp run (default 1)
#   -spirals {SUFFIX FILE ...}: run every view and corner once per pair with FILE (a spiral pi-model file,
#            e.g. from gen_spirals.tcl -rscale / -rmodel) included in place of build/lna/spirals/lna_spirals.spice,
#            labelled VIEW.CORNER.SUFFIX (issue 25: stability over the spiral-loss uncertainty,
#            blocks/lna/bench/stab_lowloss.tcl). Default {{} {}}: the designer's list, no suffix.
#            The run stops when the deck's spiral include is not found to swap.
# Extracted views: the MOS fingers are grouped back into the schematic's devices (flow/pex_group.tcl:
# the same w, l, ng, m, rfmode as the schematic line, so the gate-resistance model equals the
# schematic's); the spirals are their pi models (build/lna/spirals) at the lead-stub ports.
# NF is referred to a 290 K source: F290 = 1 + (F_T - 1) T/290 on ngspice's sp NF (T the circuit
# temperature in K). `.option rshunt=1e12` in every extracted view (rppd bodies float in Magic).
# Prints the per-run times and a table; exit 0 when every run produced its figures (the limits are held
# by flow/check_spec.tcl on the results file, not here).
set here [file dirname [file normalize [info script]]]
set root [file normalize $here/../../..]
array set o [list -layout $root/build/layout/lna_core -views {pre r rc} -corners tt -fast 0 -rmin 0.05 -group 1 -opdump 0 -j 2 \
    -out $root/build/lna/results/pex.txt -doc "" -tag pex -cores "" -sp 1 -spirals {{} {}}]
foreach {k v} $argv { if {![info exists o($k)]} { puts stderr "pex_bench: unknown option $k"; exit 2 }; set o($k) $v }
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
source $root/flow/pex_group.tcl
set lay [file normalize $o(-layout)]
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }
set t0 [clock seconds]
# the rows' reductions, the same control lines as sp_bench.spice's (held by make test-measure, issue 30)
set band_rows [string trimright [slurp $root/blocks/lna/bench/sp_band_rows.inc]]
set stab_rows [string trimright [slurp $root/blocks/lna/bench/sp_stab_rows.inc]]

# ---- schematic: ports, MOS devices, spiral instance lines
set sch [slurp $root/build/lna/sch/lna_core.spice]   ;# netlisted from blocks/lna/sch/lna_core.sch
regsub -all {\n\+} $sch { } schj
regexp -line {^\.subckt\s+lna_core\s+(.*)$} $schj -> ports
set ports [string trim $ports]
set schdevs [pex_sch_devices $schj]
set splines {}
foreach line [split $schj \n] {
    set toks [regexp -all -inline {\S+} $line]
    if {![regexp {^[Xx]} [lindex $toks 0]]} continue
    set nodes {}
    foreach tk [lrange $toks 1 end] { if {![regexp {=} $tk]} { lappend nodes $tk } }
    if {[string match sp_* [lindex $nodes end]]} { lappend splines [list [string range [lindex $toks 0] 1 end] [lrange $nodes 0 end-1] [lindex $nodes end] $line] }
}
# ---- spiral pi models (the designer's list)
if {![file exists $root/build/lna/spirals/lna_spirals.spice] ||
    [file mtime $root/build/lna/spirals/lna_spirals.spice] < [file mtime $root/blocks/lna/bench/gen_spirals.tcl]} {
    exec tclsh $root/blocks/lna/bench/gen_spirals.tcl $root/build/lna/spirals/lna_spirals.spice
}

# ---- core netlists per view
proc core_split {} {
    global sch
    set out {}
    foreach line [split $sch \n] {
        if {[regexp {^(X\S+)\s+(.*?)\s+(sg13_lv_\w+)\s+(.*rfmode=1.*)$} $line -> nm nodes model pars]} {
            regexp {\mw=(\S+)} $pars -> w; regexp {\mng=(\d+)} $pars -> ng; regexp {\mm=(\d+)} $pars -> m
            regsub {\mw=\S+} $pars "w=[format %g [expr {[pg_num $w]/$ng*1e6}]]u" pars
            regsub {\mng=\d+} $pars "ng=1" pars; regsub {\mm=\d+} $pars "m=1" pars
            for {set i 0} {$i < $m*$ng} {incr i} { lappend out "${nm}_f$i $nodes $model $pars" }
            continue
        }
        lappend out $line
    }
    return "[join $out \n]\n"
}
proc core_pex {v} {
    global lay ports splines schdevs o
    set f $lay/pex/$v/lna_core_$v.spice
    if {![file exists $f]} { error "no extracted netlist $f (run flow/run_pex.tcl)" }
    set t [slurp $f]
    regsub -all {\n\+} $t { } t
    regexp -line {^\.subckt\s+(\S+)\s+(.*)$} $t -> sub pp
    set pp [regexp -all -inline {\S+} $pp]
    # pins at the spiral lead stubs: NAME_la / NAME_lb -> schematic net
    set netmap [dict create]
    foreach s $splines {
        lassign $s nm nodes
        foreach side {la lb} n [lrange $nodes 0 1] { if {"${nm}_$side" in $pp} { dict set netmap ${nm}_$side $n } }
    }
    if {$o(-group)} {
        lassign [pex_group $t $schdevs $netmap] t rep nbad
        set note "fingers grouped into the schematic devices"
    } else {
        # before issue 13: every extracted finger its own device; rfmode=1 appended on the fingers of
        # the schematic's rfmode=1 devices (same gate net, model, finger w and l)
        set out {}; set nrf 0
        foreach line [split $t \n] {
            set toks [regexp -all -inline {\S+} $line]
            if {[regexp {^[Xx]} [lindex $toks 0]] && [regexp {sg13_lv_\w+} $line model]} {
                set g [pg_base [lindex $toks 2] $netmap]
                regexp {\mw=(\S+)} $line -> w; regexp {\ml=(\S+)} $line -> l
                foreach d $schdevs {
                    set p [dict get $d params]
                    if {![dict exists $p rfmode] || [dict get $p rfmode] != 1} continue
                    set ng [expr {[dict exists $p ng] ? [dict get $p ng] : 1}]
                    if {[lindex [dict get $d nodes] 1] eq $g && [dict get $d model] eq $model && abs([pg_num $w]-[pg_num [dict get $p w]]/$ng) < 1e-9 && abs([pg_num $l]-[pg_num [dict get $p l]]) < 1e-9} {
                        append line " rfmode=1"; incr nrf; break
                    }
                }
            }
            lappend out $line
        }
        set t "[join $out \n]\n"; set rep "pex_bench: rfmode=1 appended on $nrf single fingers (not grouped)"; set nbad 0
        set note "fingers not grouped"
    }
    if {$o(-fast)} {
        lassign [pex_reduce $t $o(-rmin)] t rrep
        append rep "\n$rrep"
        append note ", reduced"
    }
    set txt "* $f, post-processed by blocks/lna/bench/pex_bench.tcl ($note)\n$t"
    # wrapper with the schematic's pins; spirals as pi models at their stub pins (or at the port)
    set map {}; set xp {}
    foreach p $pp {
        if {[dict exists $netmap $p]} { lappend xp stub_$p; dict set map [dict get $netmap $p] stub_$p } else { lappend xp $p }
    }
    append txt ".subckt lna_core $ports\nXpex [join $xp { }] $sub\n"
    foreach s $splines {
        lassign $s nm nodes model line
        set nn {}
        foreach side {la lb} n [lrange $nodes 0 1] {
            if {"${nm}_$side" in $pp} { lappend nn stub_${nm}_$side } elseif {[dict exists $map $n]} { lappend nn [dict get $map $n] } elseif {$n in $ports} { lappend nn $n } else { error "spiral $nm: net $n has no terminal in the extraction" }
        }
        regsub {^X\S+\s+\S+\s+\S+} [string trim $line] "X$nm [join $nn { }]" l2
        append txt "$l2\n"
    }
    append txt ".ends lna_core\n"
    return [list $txt $rep $nbad]
}
# corner names as flow/corners.tcl, with its reference-current suffix _iF (iref_val scaled by F)
proc corner_parse {name} {
    if {$name eq "tt"} { return {mos tt res typ cap typ temp 27 vdd 1.2 iref 1} }
    if {![regexp {^(tt|ss|ff|sf|fs)_r(typ|bcs|wcs)_c(typ|bcs|wcs)_(m?[0-9]+)C_([0-9.]+)V(?:_i([0-9]+\.[0-9]+))?$} $name -> m r c t v i]} {
        error "bad corner name '$name'"
    }
    if {$i eq ""} { set i 1 } elseif {$i == 1.0} { error "bad corner name '$name': _i1.0 is the nominal reference" }
    return [list mos $m res $r cap $c temp [string map {m -} $t] vdd $v iref $i]
}

# ---- decks
set tb [slurp $here/lna_tb.inc]
set jobs {}
set bad 0
file mkdir [file dirname $o(-out)]
set cores {}
foreach v $o(-views) {
    if {$v eq "pre"} { continue }
    if {$v eq "split"} { dict set cores $v [core_split]; continue }
    lassign [core_pex $v] txt rep nbad
    puts "pex_bench $v: [lindex [split $rep \n] end-[expr {$o(-fast) ? 1 : 0}]]"
    if {$o(-fast)} { puts "pex_bench $v: [lindex [split $rep \n] end]" }
    if {$nbad} { puts $rep; puts "pex_bench $v: FAIL finger grouping ($nbad devices; layout older than the schematic?)"; set bad 1 }
    dict set cores $v $txt
    if {$o(-cores) ne ""} {
        file mkdir $o(-cores)/$v
        spit $o(-cores)/$v/lna_core.spice "* drop-in lna_core, view $v ([expr {$o(-fast) ? "reduced, -rmin $o(-rmin)" : "full network"}]), written by blocks/lna/bench/pex_bench.tcl -cores\n* (rppd bodies float in Magic's extraction)\n.option rshunt=1e12\n$txt"
        puts "pex_bench $v: core written to $o(-cores)/$v/lna_core.spice"
    }
}
if {!$o(-sp)} { exit [expr {$bad ? 1 : 0}] }
if {$o(-fast)} {
    set band "sp lin 36 2.4G 5.9G 1"; set stab "sp dec 10 10Meg 20G 0"
} else {
    set band "sp lin 71 2.4G 5.9G 1"; set stab "sp dec 40 10Meg 20G 0"
}
set prefix {pre pre split split n n r r rc rc}
if {[llength $o(-spirals)] % 2} { puts stderr "pex_bench: -spirals wants SUFFIX FILE pairs"; exit 2 }
foreach {sfx sfile} $o(-spirals) {
    if {$sfile ne "" && ![file exists $sfile]} { puts stderr "pex_bench: no spiral file $sfile"; exit 2 }
    if {$sfx ne "" && ![regexp {^[A-Za-z0-9_.+-]+$} $sfx]} { puts stderr "pex_bench: bad label suffix '$sfx'"; exit 2 }
}
foreach c $o(-corners) {
    set cp [corner_parse $c]
    set tk [expr {[dict get $cp temp] + 273.15}]
    foreach v $o(-views) {
    foreach {sfx sfile} $o(-spirals) {
        set lab "[dict get $prefix $v].$c$sfx"
        set rd $root/build/lna/$o(-tag)_${v}_$c$sfx
        file delete -force $rd; file mkdir $rd
        set tbv $tb
        regsub {\.lib cornerMOSlv\.lib mos_tt} $tbv ".lib cornerMOSlv.lib mos_[dict get $cp mos]" tbv
        regsub {\.lib cornerRES\.lib res_typ} $tbv ".lib cornerRES.lib res_[dict get $cp res]" tbv
        regsub {\.lib cornerCAP\.lib cap_typ} $tbv ".lib cornerCAP.lib cap_[dict get $cp cap]\n.temp [dict get $cp temp]" tbv
        regsub {vsup=1\.2} $tbv "vsup=[dict get $cp vdd]" tbv
        if {[dict get $cp iref] != 1 && ![regsub {iref_val=200u} $tbv "iref_val=[format %g [expr {200*[dict get $cp iref]}]]u" tbv]} {
            puts stderr "pex_bench: no iref_val=200u in lna_tb.inc for corner $c"; exit 2
        }
        if {$sfile ne "" && ![regsub {(?m)^\.include \.\./spirals/lna_spirals\.spice$} $tbv ".include [file normalize $sfile]" tbv]} {
            puts stderr "pex_bench: no spiral include in lna_tb.inc to swap for $sfile"; exit 2
        }
        if {$v ne "pre"} {
            spit $rd/core.spice [dict get $cores $v]
            regsub {\.include \.\./\.\./\.\./build/lna/sch/lna_core\.spice} $tbv ".include core.spice\n.option rshunt=1e12" tbv
        }
        spit $rd/tb.inc $tbv
        spit $rd/pex_sp.spice "* generated by blocks/lna/bench/pex_bench.tcl: view $v, corner $c ([expr {$o(-fast) ? {fast} : {full}}] form)
* measurement as blocks/lna/bench/sp_bench.spice (same rows), NF referred to 290 K
.include tb.inc
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 portnum 2 z0 50
.control
op
[expr {$o(-opdump) ? "print all > op.txt" : ""}]
let pw = -i(vdd_ideal)*v(vdd)*1e3
set pw_s = \"\$&pw\"
echo \"op: power \$&pw mW\"
$band
let s21db = db(s_2_1)
let s11db = db(s_1_1)
let ft = 10^(real(NF)/10)
let nfdb = 10*log10(1 + (ft - 1)*$tk/290)
$band_rows
echo \"band: S21 peak \$&pk flatness \$&fl S11max \$&s11m NF290max \$&nfm\"
$stab
let dlt = s_1_1*s_2_2 - s_1_2*s_2_1
let kf = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(dlt)^2)/(2*mag(s_1_2*s_2_1))
let cs11 = real(s_1_1) - j(imag(s_1_1))
let muf = (1 - mag(s_1_1)^2)/(mag(s_2_2 - dlt*cs11) + mag(s_1_2*s_2_1))
$stab_rows
print frequency kf muf > sp_stab.txt
echo \"# pex_sp $lab [expr {$o(-fast) ? {fast} : {full}}], NF referred to 290 K (T = $tk K)\" > res.txt
echo \"flatness_db $lab \$fl_s\" >> res.txt
echo \"s21_peak_db $lab \$pk_s\" >> res.txt
echo \"nf_max_db $lab \$nfm_s\" >> res.txt
echo \"s11_max_db $lab \$s11_s\" >> res.txt
echo \"stability_min $lab \$&stab\" >> res.txt
echo \"power_mw $lab \$pw_s\" >> res.txt
echo \"# k_min $lab \$&kmin mu_min \$&mumin\" >> res.txt
.endc
.end
"
        lappend jobs $lab $rd
    }
    }
}
# ---- run, at most -j at once
set running {}; set ok [expr {!$bad}]; set q $jobs
array set tstart {}
proc collect {} {
    global running ok tstart tdur
    set fh [lindex $running 0]; set lab [lindex $running 1]; set rd [lindex $running 2]
    set running [lrange $running 3 end]
    spit $rd/run.log [read $fh]
    if {[catch {close $fh}]} { puts "pex_bench $lab: run_ngspice failed (see $rd/run.log)"; set ok 0 }
    set tdur($lab) [expr {([clock milliseconds]-$tstart($lab))/1000.0}]
}
while {[llength $q] || [llength $running]} {
    while {[llength $q] && [llength $running]/3 < $o(-j)} {
        set lab [lindex $q 0]; set rd [lindex $q 1]; set q [lrange $q 2 end]
        set tstart($lab) [clock milliseconds]
        lappend running [open "|env OMP_NUM_THREADS=1 tclsh $root/flow/run_ngspice.tcl $rd/pex_sp.spice $rd 2>@1" r] $lab $rd
    }
    # wait for the oldest (runs are of similar length)
    collect
}
set res ""
foreach {lab rd} $jobs {
    if {![file exists $rd/res.txt] || [file mtime $rd/res.txt] < $t0} { puts "pex_bench $lab: FAIL no results (see $rd/run.log)"; set ok 0; continue }
    append res [slurp $rd/res.txt]
    puts [format "pex_bench %-34s %6.1f s (one core)" $lab $tdur($lab)]
}
spit $o(-out) $res
# ---- table
array set V {}
foreach line [split $res \n] {
    if {[regexp {^(\w+) (\S+) (\S+)} $line -> r c x]} { set V($r,$c) $x }
    if {[regexp {^# k_min (\S+) (\S+) mu_min (\S+)} $line -> c k m]} { set V(k,$c) $k; set V(mu,$c) $m }
}
set rows {s21_peak_db "S21 peak (dB)" flatness_db "S21 flatness 2.4-5.9 GHz (dB)" nf_max_db "NF max 2.4-5.9 GHz (dB, 290 K source)"
          s11_max_db "S11 max 2.4-5.9 GHz (dB)" k "K min 10 MHz-20 GHz" mu "mu min 10 MHz-20 GHz" power_mw "power (mW)"}
set cols {}; foreach {lab rd} $jobs { lappend cols $lab }
set tab "| figure | [join $cols { | }] |\n|---|[string repeat ---| [llength $cols]]\n"
foreach {r lab} $rows {
    set cells {}
    foreach c $cols { lappend cells [expr {[info exists V($r,$c)] ? [format %.3f $V($r,$c)] : "-"}] }
    append tab "| $lab | [join $cells { | }] |\n"
}
puts $tab
if {$o(-doc) ne ""} { spit $o(-doc) $tab }
puts "pex_bench: [expr {$ok ? {PASS} : {FAIL}}] results $o(-out) ([expr {[clock seconds]-$t0}] s)"
exit [expr {!$ok}]
