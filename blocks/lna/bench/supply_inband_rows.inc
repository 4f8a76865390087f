* supply_inband_rows.inc: the row supply_transfer_db of supply_bench.spice = the largest supply-to-output
* transfer over 2.4-5.9 GHz (control lines, inlined by flow/corners.tcl)
* in:  vector hdb (|v(rfout)/v(source)| in dB, one value per band point)
* out: vectors hmax = vecmax(hdb) (row supply_transfer_db), hmin = vecmin(hdb); variables hmax_s hmin_s
* Held on unequal inputs, rising and falling across the band, by tests/cases/reduce_rows.spice (make test-measure).
let hmax = vecmax(hdb)
let hmin = vecmin(hdb)
set hmax_s = "$&hmax"
set hmin_s = "$&hmin"
