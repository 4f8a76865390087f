* AGATE receive chain during TX (issue 16): PA at +10 dBm available (ideal 50 ohm source) into the
* T/R switch in TX mode, antenna 50 ohm, the LNA (X1 of lna_tb.inc, bias on: the worst case) on the
* switch's RX port, its output (rfout) on the switch's lout, the chain output rxout on 50 ohm. Peak |v| at the LNA input (rfin) and at M1's gate (x1.g1), 20-30 ns, 2.4 and 5.9 GHz.
* Rows (informational): x_lna_in_tx_vpk (rfin), x_lna_g1_tx_vpk (M1 gate), V.
.include ../../../blocks/lna/bench/lna_tb.inc
.include ../../../blocks/trsw/bench/trsw_dut.inc
.param vamp=2 fin=2.4G
XS tx ant rfin rfout rxout vdd 0 hi lo trsw
Vpa_ideal src 0 dc 0 sin(0 {vamp} {fin})
Rpa_ideal src tx 50
Rant_ideal ant 0 50
Rout_ideal rxout 0 50
.nodeset v(xs.b1)=0 v(xs.b2)=0 v(xs.btx)=0 v(xs.bb1)=0 v(xs.bb2)=0 v(xs.nw_btx)=1.2 v(xs.nw_b1)=1.2 v(xs.nw_b2)=1.2 v(xs.nw_bb1)=1.2 v(xs.nw_bb2)=1.2
.control
set corner = tt
set res = results.txt
* +10 dBm available: 2 V source amplitude behind 50 ohm
let vin = 0
let vg = 0
foreach f 2.4e9 5.9e9
  alterparam fin = $f
  reset
  tran 2p 30n 20n
  let a = vecmax(abs(v(rfin)))
  let b = vecmax(abs(v(x1.g1) - mean(v(x1.g1))))
  let c = vecmax(abs(v(ant)))
  echo "f $f: antenna peak $&c V, LNA input peak $&a V, M1 gate swing peak $&b V"
  if a > vin
    let vin = a
  end
  if b > vg
    let vg = b
  end
end
echo "# chain_tx_bench.spice corner $corner, PA +10 dBm, TX mode" > $res
echo "x_lna_in_tx_vpk $corner $&vin" >> $res
echo "x_lna_g1_tx_vpk $corner $&vg" >> $res
.endc
.end
