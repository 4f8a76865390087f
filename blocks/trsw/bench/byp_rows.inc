* byp_rows.inc: the rows of byp_sp_bench.spice over 2.4-5.9 GHz (control lines, inlined by flow/corners.tcl)
* in:  vectors g (bypass S21, dB), s11 (antenna S11, dB)
* out: gmin = vecmin(g) (row trsw_byp_gain_min_db), gmax = vecmax(g) (trsw_byp_gain_max_db), s11m = vecmax(s11)
*      (trsw_byp_s11_db)
* Held on unequal inputs, rising and falling across the band, by tests/cases/reduce_rows.spice (make test-measure).
let gmin = vecmin(g)
let gmax = vecmax(g)
let s11m = vecmax(s11)
