* AGATE T/R switch switching transient (issue 16): control edge to 90 % of the final RF envelope.
* Two copies of the switch, CW 4.15 GHz at -10 dBm available from an ideal 50 ohm source:
*  R, TX -> RX: source at the antenna, envelope at the LNA input (rx); txen falls at 20 ns.
*  T, RX -> TX: source at the PA port, envelope at the antenna; txen rises at 20 ns.
* Final amplitude: peak |v| over 180-200 ns; the time is the first crossing of 0.9 x that after the edge
* (within one RF period, 0.24 ns, of the envelope's crossing). Row trsw_tsw_ns = the slower of the two, ns.
.include ../../../blocks/trsw/bench/trsw_tb.inc
.param vamp=0.2 fin=4.15G
* ideal control edges, 100 ps
Vtxr_ideal txr 0 pwl(0 {vsup} 20n {vsup} 20.1n 0)
Vtxt_ideal txt 0 pwl(0 0 20n 0 20.1n {vsup})
XR txa anta rxa louta rxouta vdd 0 txr lo trsw
VsR_ideal srca 0 dc 0 sin(0 {vamp} {fin})
RsR_ideal srca anta 50
RtR_ideal txa 0 50
RrR_ideal rxa 0 50
RlR_ideal louta 0 50
RoR_ideal rxouta 0 50
XT txb antb rxb loutb rxoutb vdd 0 txt lo trsw
VsT_ideal srcb 0 dc 0 sin(0 {vamp} {fin})
RsT_ideal srcb txb 50
RaT_ideal antb 0 50
RrT_ideal rxb 0 50
RlT_ideal loutb 0 50
RoT_ideal rxoutb 0 50
* known-answer case for the method (ideal, bench only): envelope 1 - exp(-(t-20n)/10n) from 20 ns,
* whose 90 % point is 10 ns x ln 10 = 23.03 ns after the edge
Bk_ideal nk 0 V = 0.1*sin(2*pi*4.15e9*time)*(time > 20n ? 1 - exp(-(time-20n)/10n) : 0)
.nodeset v(xr.b1)=0 v(xr.b2)=0 v(xr.btx)=0 v(xr.bb1)=0 v(xr.bb2)=0 v(xt.b1)=0 v(xt.b2)=0 v(xt.btx)=0 v(xt.bb1)=0 v(xt.bb2)=0 v(xr.nw_btx)=1.2 v(xr.nw_b1)=1.2 v(xr.nw_b2)=1.2 v(xr.nw_bb1)=1.2 v(xr.nw_bb2)=1.2 v(xt.nw_btx)=1.2 v(xt.nw_b1)=1.2 v(xt.nw_b2)=1.2 v(xt.nw_bb1)=1.2 v(xt.nw_bb2)=1.2
.control
set corner = tt
set res = results.txt
tran 5p 200n 0 10p
meas tran ar MAX v(rxa) from=180n to=200n
meas tran at MAX v(antb) from=180n to=200n
let thr = 0.9*ar
let tht = 0.9*at
set thr_s = "$&thr"
set tht_s = "$&tht"
meas tran ak MAX v(nk) from=180n to=200n
let thk = 0.9*ak
set thk_s = "$&thk"
meas tran tk90 WHEN v(nk)=$thk_s RISE=1 TD=20n
let dk = (tk90 - 20n)*1e9
echo "method check: known envelope gives $&dk ns (paper: 23.03 ns)"
if abs(dk - 23.03) > 0.3
  echo "Error: tsw_bench method check off by more than 0.3 ns"
  quit 1
end
meas tran tr90 WHEN v(rxa)=$thr_s RISE=1 TD=20n
meas tran tt90 WHEN v(antb)=$tht_s RISE=1 TD=20n
let dr = (tr90 - 20n)*1e9
let dt = (tt90 - 20n)*1e9
* the row's reduction: tsw, the slower
.include ../../../blocks/trsw/bench/tsw_worst.inc
echo "TX->RX: $&dr ns (final rx amplitude $&ar V); RX->TX: $&dt ns (final antenna amplitude $&at V)"
echo "# tsw_bench.spice corner $corner: TX->RX $&dr ns, RX->TX $&dt ns" > $res
echo "trsw_tsw_ns $corner $&tsw" >> $res
.endc
.end
