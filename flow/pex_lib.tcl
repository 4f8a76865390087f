# pex_lib.tcl -- helpers shared by flow/pex_fix_c.tcl and flow/check_pex_c.tcl (sourced).
# num: SPICE number with suffix; base: a net's name without Magic's extresist subnode suffix (.tN/.nN);
# add: accumulate C into a dict entry.
proc num {v} {
    set v [string tolower $v]
    array set sfx {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {[regexp {^([-+0-9.e]+)(meg|[afpnumkg])?} $v -> a s]} { return [expr {$s ne "" ? $a*$sfx($s) : double($a)}] }
    error "bad number $v"
}
proc base {n} { regsub {\.[tn]\d+$} $n {} n; return $n }
proc add {dv k c} { upvar $dv d; dict set d $k [expr {([dict exists $d $k] ? [dict get $d $k] : 0.0)+$c}] }
