* p1_worst.inc: the row trsw_ip1db_dbm of the T/R switch's p1db_bench.spice = the least P1dB over the tones
* (control lines inside the bench's loop over tones, inlined by flow/corners.tcl)
* in:  p1 (this tone's P1dB, dBm); state: p1min (the least so far; the bench starts it at 100)
* Held on unequal inputs in both orders by tests/cases/reduce_rows.spice (make test-measure).
if p1 < p1min
  let p1min = p1
end
