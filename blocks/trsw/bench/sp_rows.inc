* sp_rows.inc: the rows of the T/R switch's sp_bench.spice, each the worst value over 2.4-5.9 GHz (control lines,
* inlined by flow/corners.tcl)
* in:  vectors ilrx, iltx (insertion loss RX, TX, dB), s11rx, s11tx (antenna return loss, dB), iso (isolation, dB)
* out: ilrx_m = vecmax(ilrx) (row trsw_rx_il_db), s11rx_m = vecmax(s11rx) (trsw_s11_rx_db), iltx_m = vecmax(iltx)
*      (trsw_tx_il_db), s11tx_m = vecmax(s11tx) (trsw_s11_tx_db), iso_m = vecmin(iso) (trsw_iso_db); ilrx_lo,
*      iltx_lo the least insertion losses (echoed only)
* Held on unequal inputs, rising and falling across the band, by tests/cases/reduce_rows.spice (make test-measure).
let ilrx_m = vecmax(ilrx)
let s11rx_m = vecmax(s11rx)
let iltx_m = vecmax(iltx)
let s11tx_m = vecmax(s11tx)
let iso_m = vecmin(iso)
let ilrx_lo = vecmin(ilrx)
let iltx_lo = vecmin(iltx)
