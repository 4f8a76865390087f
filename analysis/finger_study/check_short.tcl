#!/usr/bin/env tclsh
# CI short form of the finger study (a few seconds). From the repository root:
#   tclsh analysis/finger_study/check_short.tcl ?CHOSEN_FILE?   (default analysis/finger_study/chosen.txt)
# Runs the chosen device with rfmode=1 and rfmode=0 and asserts
#   1. sp-noise NFmin and the .noise-fitted Fmin agree within 0.05 dB at all 4 .noise
#      frequencies (2.3, 3.5, 4.7, 5.9 GHz), and NF(50 ohm) agrees too;
#   2. NFmin at 5.9 GHz equals the CHOSEN_FILE figures within 0.05 dB.
# Exits 1 on any miss, 2 on a malformed chosen file.
source [file join [file dirname [file normalize [info script]]] fs_lib.tcl]
set cf [expr {[llength $argv] ? [lindex $argv 0] : [file join $::fs_dir chosen.txt]}]
if {![file readable $cf]} {puts stderr "check_short: cannot read $cf"; exit 2}
set fh [open $cf]; set n 0; set want [dict create]
foreach l [split [read $fh] \n] {
    incr n
    set l [string trim $l]
    if {$l eq "" || [string index $l 0] eq "#"} continue
    set k [lindex $l 0]
    if {$k eq "device"} {
        foreach kv [lrange $l 1 end] {lassign [split $kv =] a b; dict set dev $a $b}
    } elseif {[regexp {^nfmin_5p9_(rf[01])$} $k -> md] && [llength $l] == 2 && [string is double -strict [lindex $l 1]]} {
        dict set want $md [lindex $l 1]
    } else {puts stderr "check_short: $cf line $n: malformed: $l"; exit 2}
}
close $fh
foreach k {wtot wf m jd vds} { if {![info exists dev] || ![dict exists $dev $k]} {puts stderr "check_short: $cf: device line lacks $k"; exit 2} }
foreach md {rf0 rf1} { if {![dict exists $want $md]} {puts stderr "check_short: $cf: no nfmin_5p9_$md"; exit 2} }
set out build/finger_study/short
set fail 0
foreach md {rf1 rf0} {
    set rd [fs_run $out [dict get $dev wtot] [dict get $dev wf] $md 91 [dict get $dev m] [dict get $dev jd] [dict get $dev vds]]
    set sp [fs_read $rd/sp.dat]
    foreach fit [fs_noise_fit $rd] {
        set s [fs_sp_at $sp [dict get $fit f]]
        set d [expr {[dict get $fit Fmin_dB]-[dict get $s nfmin]}]
        set d50 [expr {[dict get $fit F50_dB]-[dict get $s nf50]}]
        set ok [expr {abs($d) <= 0.05 && abs($d50) <= 0.05}]
        if {!$ok} {set fail 1}
        puts [format "%s %s f=%.1f GHz NFmin sp %.4f .noise-fit %.4f diff %+.4f (margin %.4f) | NF50 diff %+.6f" \
            [expr {$ok ? "PASS" : "FAIL"}] $md [expr {[dict get $fit f]/1e9}] [dict get $s nfmin] [dict get $fit Fmin_dB] $d [expr {0.05-abs($d)}] $d50]
    }
    set got [dict get [fs_sp_at $sp 5.9e9] nfmin]
    set w [dict get $want $md]
    set ok [expr {abs($got-$w) <= 0.05}]
    if {!$ok} {set fail 1}
    puts [format "%s %s NFmin(5.9 GHz) simulated %.4f dB, %s says %.4f dB, diff %+.4f (limit 0.05)" \
        [expr {$ok ? "PASS" : "FAIL"}] $md $got [file tail $cf] $w [expr {$got-$w}]]
}
if {$fail} {puts "finger-study short check: FAIL"; exit 1}
puts "finger-study short check: PASS"
