* tsw_worst.inc: the row trsw_tsw_ns of tsw_bench.spice = the slower of the two switching times (control lines,
* inlined by flow/corners.tcl)
* in:  dr (TX -> RX, ns), dt (RX -> TX, ns); out: tsw = the larger (row trsw_tsw_ns)
* Held on unequal inputs in both orders by tests/cases/reduce_rows.spice (make test-measure).
let tsw = dr
if dt > dr
  let tsw = dt
end
