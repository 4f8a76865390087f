* vmax_pair.inc: one terminal pair's peak |V| over the window into its device's running maximum, p1db_bench.spice
* (control lines, inlined by flow/corners.tcl; row trsw_vmax_ratio = the largest over every pair, device and
* tone / 1.65 V)
* in:  vector w (this pair's voltage difference over the window, V); state: pk (the device's largest peak so far,
*      0 before its first pair); out: q (this pair's peak)
* Held on unequal inputs in both orders by tests/cases/reduce_rows.spice (make test-measure).
let q = vecmax(abs(w))
if q > pk
  let pk = q
end
