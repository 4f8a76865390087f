#!/usr/bin/env tclsh
# Check that the d_cosim port order written in the cosim deck (comment line
# "* PORTORDER inputs: a b c  outputs: x y") matches Verilator's inputs.h/outputs.h.
# usage: tclsh check_ports.tcl DECK OBJ_DIR
lassign $argv deck obj
proc names {f} {
    set fh [open $f]; set t [read $fh]; close $fh
    return [lmap {m n} [regexp -all -inline {VL_DATA\(\d+,(\w+),} $t] {set n}]
}
set fh [open $deck]; set t [read $fh]; close $fh
if {![regexp -line {^\* PORTORDER inputs:\s*(.*?)\s+outputs:\s*(.*)$} $t -> din dout]} {
    puts stderr "check_ports: no PORTORDER line in $deck"; exit 1
}
set vin [names $obj/inputs.h]; set vout [names $obj/outputs.h]
if {$vin ne [string trim $din] || $vout ne [string trim $dout]} {
    puts stderr "check_ports: deck says inputs {$din} outputs {$dout}; Verilator has inputs {$vin} outputs {$vout}"
    exit 1
}
puts "check_ports: d_cosim port order matches Verilator (inputs $vin; outputs $vout)"
