* sp_stab_rows.inc: the row stability_min of the LNA's sp benches = min over frequency of min(K, mu)
* (control lines: inlined by flow/corners.tcl into sp_bench.spice; pasted by pex_bench.tcl into its decks)
* in:  vectors kf, muf (Rollett K and Edwards-Sinsky mu, one value per point of the 10 MHz-20 GHz sweep)
* out: vectors kmin = vecmin(kf), mumin = vecmin(muf), stab = the lesser of the two (row stability_min)
* Held on unequal inputs, in both orders, by tests/cases/reduce_rows.spice (make test-measure).
let kmin = vecmin(kf)
let mumin = vecmin(muf)
let stab = mumin
if kmin < mumin
  let stab = kmin
end
