* AGATE bypass gain step (issue 16): antenna -> T/R switch (bypass) -> bypass arm -> receive-chain output
* rxout, LNA bias off, the LNA's output (rfout) on the switch's lout behind the output switch (off).
* Port 1 antenna, port 2 receive-chain output (rxout), PA port on 50 ohm. The LNA comes in through its own bench
* include (blocks/lna/bench/lna_tb.inc: corner lines, supply, X1 = lna_core rfin rfout ...); run root build/lna/sp.
* Rows: trsw_byp_gain_min_db, trsw_byp_gain_max_db (S21 over 2.4-5.9 GHz), trsw_byp_s11_db.
.include ../../../blocks/lna/bench/lna_tb.inc
.include ../../../blocks/trsw/bench/trsw_dut.inc
XS tx ant rfin rfout rxout vdd 0 lo hi trsw
V1_ideal ant 0 dc 0 ac 1 portnum 1 z0 50
V2_ideal rxout 0 dc 0 portnum 2 z0 50
Rtx_ideal tx 0 50
* start the isolated p-wells at 0 V and their deep n-wells at the supply (the kit isolbox model's
* second DC solution: docs/trsw.md)
.nodeset v(xs.b1)=0 v(xs.b2)=0 v(xs.btx)=0 v(xs.bb1)=0 v(xs.bb2)=0 v(xs.nw_btx)=1.2 v(xs.nw_b1)=1.2 v(xs.nw_b2)=1.2 v(xs.nw_bb1)=1.2 v(xs.nw_bb2)=1.2
.control
set corner = tt
set res = results.txt
* bypass mode: LNA bias off
alter ven_ideal dc=0
op
let idd = -i(vdd_ideal)*1e3
set idd_s = "$&idd"
echo "op: supply current in bypass $idd_s mA"
sp lin 36 2.4G 5.9G 0
let g = db(s_2_1)
let s11 = db(s_1_1)
* the rows' reductions: gmin gmax s11m
.include ../../../blocks/trsw/bench/byp_rows.inc
echo "bypass: S21 $&gmin to $&gmax dB, S11 <= $&s11m dB"
print frequency g s11 > byp_sp.txt
echo "# byp_sp_bench.spice corner $corner (LNA bias off)" > $res
echo "trsw_byp_gain_min_db $corner $&gmin" >> $res
echo "trsw_byp_gain_max_db $corner $&gmax" >> $res
echo "trsw_byp_s11_db $corner $&s11m" >> $res
echo "x_trsw_byp_idd_ma $corner $idd_s" >> $res
.endc
.end
