#!/usr/bin/env tclsh
# Run one ngspice deck in batch mode in its own run folder with the kit's .spiceinit beside it.
# usage: tclsh flow/run_ngspice.tcl DECK RUNDIR ?LOGNAME?
# The deck runs with cwd=RUNDIR; paths inside the deck are relative to RUNDIR or absolute.
if {[llength $argv] < 2} {
    puts stderr "usage: run_ngspice.tcl DECK RUNDIR ?LOGNAME?"; exit 2
}
lassign $argv deck rundir logname
if {![file exists $deck]} { puts stderr "run_ngspice: no deck '$deck'"; exit 2 }
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2   ;# the machine sets sky130A; the kit's .spiceinit needs this
set init [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
if {![file exists $init]} { puts stderr "run_ngspice: kit .spiceinit not found at $init"; exit 2 }
file mkdir $rundir
file copy -force $init [file join $rundir .spiceinit]
# one thread per ngspice: runs go in parallel one per core, and ngspice's default two OpenMP threads
# spin against each other on a shared core (seen here: ten times slower)
set fh [open [file join $rundir .spiceinit] a]; puts $fh "set num_threads=1"; close $fh
set deck [file normalize $deck]
if {$logname eq ""} { set logname [file rootname [file tail $deck]].log }
set log [file join [file normalize $rundir] $logname]
set t0 [clock milliseconds]
cd $rundir
set rc [catch {exec ngspice -b $deck >& $log} err]
set dt [expr {([clock milliseconds]-$t0)/1000.0}]
# ngspice -b exits 0 on many deck errors; scan the log too
set fh [open $log]; set txt [read $fh]; close $fh
set bad [regexp -line {^(Error|ERROR)[: ].*$|simulation\(s\) aborted|Fatal error} $txt m]
if {$rc || $bad} {
    puts stderr "run_ngspice: [file tail $deck] FAILED after ${dt}s (see $log)"
    if {$bad} { puts stderr "  $m" }
    exit 1
}
puts "run_ngspice: [file tail $deck] done in ${dt}s"
