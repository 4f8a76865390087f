#!/usr/bin/env tclsh
# The FOM report's NF against the sp bench listing it was made from (issue 31).
#   check  RUNDIR FOM.md : the "NF over 2.4-5.9 GHz A-B dB" of FOM.md must equal the band's NF referred to a
#          290 K source, computed here from ngspice's own figure (the listing's nft column, source at the circuit
#          temperature that RUNDIR/results.txt states) with F290 = 1 + (F_T - 1) T/290, not from the bench's
#          nf290 column; and the three FOM figures must follow from the report's own printed gain, band and power.
#   derive SRCDIR DSTDIR COLUMN NAME : a copy of the run folder whose listing holds only frequency and SRCDIR's
#          COLUMN, under the header NAME (a listing that names its NF column rightly or wrongly, for the plants)
# Tolerances: the report prints NF and BW to 0.01 (half a digit 0.005 dB); ngspice's nf290 and this conversion
# agree to 1e-5 dB. NF 0.006 dB; FOM 0.03 dB (0.005 GHz of 5.07 is 0.009 dB, 0.005 dB of NF about 0.01 dB).
# A second 290 K correction moves NF by +0.08-0.10 dB, a missing one by -0.10 dB: 15x the tolerance.
proc listing {dir} {
    set fh [open $dir/sp_band.txt]; set names {}; set C [dict create]
    while {[gets $fh l] >= 0} {
        if {[string match Index* $l]} { set names [lrange $l 1 end]; continue }
        if {$names eq "" || ![regexp {^\d+\s} $l] || [llength $l] != [llength $names]+1} continue
        foreach n $names v [lrange $l 1 end] { dict set C $n [lindex $l 0] $v }
    }
    close $fh
    return $C
}
proc die {msg} { puts "fom_nf_check: FAIL $msg"; exit 1 }
lassign $argv cmd a b c d
switch -- $cmd {
    derive {
        set C [listing $a]
        if {![dict exists $C $c]} { die "$a/sp_band.txt has no column $c" }
        file mkdir $b
        foreach f {results.txt lna_full.s2p} { file copy -force $a/$f $b/$f }
        set fh [open $b/sp_band.txt w]
        puts $fh "Index   frequency       $d"
        dict for {i v} [dict get $C $c] { puts $fh "$i\t[dict get $C frequency $i]\t$v" }
        close $fh
        puts "fom_nf_check: $b/sp_band.txt holds $a's $c as $d"
    }
    check {
        set C [listing $a]
        if {![dict exists $C nft]} { die "$a/sp_band.txt has no nft column (ngspice's NF at the circuit temperature)" }
        set fh [open $a/results.txt]; set hdr [read $fh]; close $fh
        if {![regexp {circuit at ([0-9.]+) K} $hdr -> T]} { die "$a/results.txt states no circuit temperature" }
        set nf [lmap n [dict values [dict get $C nft]] {expr {10*log10(1 + (10**($n/10.0)-1)*$T/290.0)}}]
        set e1 [tcl::mathfunc::min {*}$nf]; set e2 [tcl::mathfunc::max {*}$nf]
        set fh [open $b]; set md [read $fh]; close $fh
        if {![regexp {NF over 2\.4-5\.9 GHz ([0-9.]+)-([0-9.]+) dB referred to 290 K} $md -> p1 p2]} { die "$b states no NF range" }
        set bad 0
        foreach p [list $p1 $p2] e [list $e1 $e2] w {low high} {
            set m [expr {0.006 - abs($p-$e)}]
            puts [format "fom_nf_check: NF %-4s printed %.2f, 290 K from nft at %s K %.4f dB, margin %+.4f dB" $w $p $T $e $m]
            if {$m < 0} { set bad 1 }
        }
        regexp {Peak S21 ([0-9.]+) dB} $md -> g
        regexp {S21 3-dB band [0-9.]+-[0-9.]+ GHz \(([0-9.]+) GHz} $md -> bw
        regexp {PDC ([0-9.]+) mW} $md -> pdc
        foreach v {g bw pdc} { if {![info exists $v]} { die "$b: no $v figure" } }
        foreach tag {{low end} {high end} mean} {
            if {![regexp "\\| $tag (\[0-9.\]+) dB\[^|\]*\\| (-?\[0-9.\]+) \\|" $md -> n fomp]} { die "$b: no FOM row '$tag'" }
            set F [expr {10**($n/10.0)}]
            set fome [expr {20*log10(10**($g/20.0)*$bw/($pdc*($F-1)))}]
            set m [expr {0.03 - abs($fomp-$fome)}]
            puts [format "fom_nf_check: FOM (%s NF %.2f dB) printed %.2f, from the printed G/BW/PDC %.3f, margin %+.3f" $tag $n $fomp $fome $m]
            if {$m < 0} { set bad 1 }
        }
        if {abs(($p1+$p2)/2.0 - $n) > 0.006} { puts "fom_nf_check: the mean NF $n is not the mean of $p1 and $p2"; set bad 1 }
        if {$bad} { die "$b against $a" }
        puts "fom_nf_check: PASS $b against $a"
    }
    default { puts stderr "usage: fom_nf_check.tcl check RUNDIR FOM.md | derive SRCDIR DSTDIR COLUMN NAME"; exit 2 }
}
