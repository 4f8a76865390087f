#!/usr/bin/env tclsh
# Full finger-width study (make finger-study). Runs from the repository root:
#   tclsh analysis/finger_study/run_study.tcl ?OUTDIR?   (default build/finger_study/full)
# Writes OUTDIR/table.md (Table-1-like), OUTDIR/xcheck.md (sp vs .noise), OUTDIR/nfmin_vs_f.dat
# (plot data), OUTDIR/msplit.md. About 1-2 minutes on 2 cores.
source [file join [file dirname [file normalize [info script]]] fs_lib.tcl]
set out [expr {[llength $argv] ? [lindex $argv 0] : "build/finger_study/full"}]
file mkdir $out
# optional: OUTDIR JD(uA/um) VDS TOTALS WFS (e.g. the hand-analysis bias: 6.84 0.683 {220 730} {0.5 1 2 5 10})
lassign [lrange $argv 1 end] jd vds totals wfs
if {$jd eq ""} {set jd 62.5}
if {$vds eq ""} {set vds 0.6}
if {$totals eq ""} {set totals {20 40 80 160}}
if {$wfs eq ""} {set wfs {0.5 1 2 4 5 10}}
set modes {rf0 rf1 lay}
set fref 2e9
set worst 0.0
set tab [open $out/table.md w]
puts $tab "| Wtot (um) | Wf (um) | ng | mode | Vgs (V) | Rg model (ohm) | Rg layout add (ohm) | NFmin 2.4 GHz (dB) | NFmin 5.9 GHz (dB) | Rn 5.9 GHz (ohm) | fT (GHz) | fmax (GHz) |"
puts $tab "|---|---|---|---|---|---|---|---|---|---|---|---|"
set xc [open $out/xcheck.md w]
puts $xc "| Wtot | Wf | mode | f (GHz) | NFmin sp (dB) | Fmin .noise fit (dB) | diff (dB) | Rn sp / fit (ohm) | Sopt sp | Sopt fit | NF50 sp / .noise (dB) |"
puts $xc "|---|---|---|---|---|---|---|---|---|---|---|"
set pd [open $out/nfmin_vs_f.dat w]
foreach W $totals {
    foreach wf $wfs {
        foreach mode $modes {
            set rd [fs_run $out $W $wf $mode 91 1 $jd $vds]
            set b [fs_bias $rd]
            set sp [fs_read $rd/sp.dat]
            set a [fs_sp_at $sp 2.4e9]; set c [fs_sp_at $sp 5.9e9]; set r [fs_sp_at $sp $fref]
            set ng [expr {round($W/$wf)}]
            puts $tab [format "| %g | %g | %d | %s | %.4f | %.2f | %.2f | %.3f | %.3f | %.1f | %.1f | %.1f |" \
                $W $wf $ng $mode [dict get $b vgs] [dict get $b rg_model] [dict get $b rg_layout] \
                [dict get $a nfmin] [dict get $c nfmin] [dict get $c rn] \
                [expr {[dict get $r ftx]/1e9}] [expr {[dict get $r fmx]/1e9}]]
            puts $pd "# W=$W wf=$wf mode=$mode"
            foreach fr [dict get $sp frequency] nm [dict get $sp nfmin] { puts $pd "$W $wf $mode $fr $nm" }
            foreach fit [fs_noise_fit $rd] {
                set s [fs_sp_at $sp [dict get $fit f]]
                set dd [expr {[dict get $fit Fmin_dB]-[dict get $s nfmin]}]
                if {abs($dd) > $worst} {set worst [expr {abs($dd)}]}
                if {$W == 80 || $wf == 2} {
                    puts $xc [format "| %g | %g | %s | %.1f | %.4f | %.4f | %+.4f | %.2f / %.2f | %.3f%+.3fj | %.3f%+.3fj | %.5f / %.5f |" \
                        $W $wf $mode [expr {[dict get $fit f]/1e9}] [dict get $s nfmin] [dict get $fit Fmin_dB] $dd \
                        [dict get $s rn] [dict get $fit Rn] [dict get $s sopt_re] [dict get $s sopt_im] \
                        [dict get $fit sopt_re] [dict get $fit sopt_im] [dict get $s nf50] [dict get $fit F50_dB]]
                }
            }
        }
        puts -nonewline "."; flush stdout
    }
}
close $tab; close $pd
puts $xc "\nWorst |NFmin(sp) - Fmin(.noise fit)| over all [expr {[llength $totals]*[llength $wfs]*[llength $modes]}] devices x 4 frequencies: [format %.4f $worst] dB"
close $xc
# parallel RF cells (instance m) of the 80 um device, rfmode=1: the RGO term divides by m
if {$jd != 62.5} {
    puts "\nfinger study: worst sp/.noise NFmin difference [format %.4f $worst] dB; tables in $out"
    exit [expr {$worst > 0.05}]
}
set ms [open $out/msplit.md w]
puts $ms "| Wtot | Wf | cells m | fingers/cell | Rg model (ohm) | NFmin 5.9 GHz rf1 (dB) | fmax (GHz) |"
puts $ms "|---|---|---|---|---|---|---|"
foreach wf {1 2 4} {
    foreach m {1 2 4 8} {
        if {round(80/$wf) % $m} continue
        set rd [fs_run $out 80 $wf rf1 91 $m]
        set b [fs_bias $rd]; set sp [fs_read $rd/sp.dat]
        set c [fs_sp_at $sp 5.9e9]; set r [fs_sp_at $sp $fref]
        puts $ms [format "| 80 | %g | %d | %d | %.2f | %.3f | %.1f |" $wf $m [expr {round(80/$wf)/$m}] \
            [dict get $b rg_model] [dict get $c nfmin] [expr {[dict get $r fmx]/1e9}]]
    }
}
close $ms
puts "\nfinger study: worst sp/.noise NFmin difference [format %.4f $worst] dB; tables in $out"
if {$worst > 0.05} {puts stderr "FAIL: sp/.noise disagreement above 0.05 dB"; exit 1}
