* sp_band_rows.inc: the band rows of the LNA's sp benches, each the worst value over the 2.4-5.9 GHz sweep
* (control lines: inlined by flow/corners.tcl into sp_bench.spice; pasted by pex_bench.tcl into its decks)
* in:  vectors s21db, s11db, nfdb (dB, one value per band point)
* out: vectors pk = vecmax(s21db) (row s21_peak_db), mn = vecmin(s21db), fl = pk - mn (flatness_db),
*      s11m = vecmax(s11db) (s11_max_db), nfm = vecmax(nfdb) (nf_max_db); variables pk_s fl_s s11_s nfm_s
* Held on unequal inputs, rising and falling across the band, by tests/cases/reduce_rows.spice (make test-measure).
let pk = vecmax(s21db)
let mn = vecmin(s21db)
let fl = pk - mn
let s11m = vecmax(s11db)
let nfm = vecmax(nfdb)
set pk_s = "$&pk"
set fl_s = "$&fl"
set s11_s = "$&s11m"
set nfm_s = "$&nfm"
