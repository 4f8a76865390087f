* AGATE T/R switch S-parameters per mode (issue 16), 2.4-5.9 GHz, 50 ohm ports.
* Three copies of the switch, one per mode, in one 6-port sp (every port is 50 ohm; unused pins 50 ohm,
* the LNA output lout and the receive-chain output rxout included):
*  A, RX mode (txen=0): port 1 ant -> port 2 rx            rows trsw_rx_il_db, trsw_s11_rx_db
*  B, TX mode (txen=1): port 3 tx  -> port 4 ant           rows trsw_tx_il_db, trsw_s11_tx_db (antenna side)
*  C, TX mode:          port 5 tx  -> port 6 rx (LNA in)   row  trsw_iso_db
.include ../../../blocks/trsw/bench/trsw_tb.inc
XA txa anta rxa louta rxouta vdd 0 lo lo trsw
V1_ideal anta 0 dc 0 ac 1 portnum 1 z0 50
V2_ideal rxa 0 dc 0 portnum 2 z0 50
Rta_ideal txa 0 50
Rla_ideal louta 0 50
Roa_ideal rxouta 0 50
XB txb antb rxb loutb rxoutb vdd 0 hi lo trsw
V3_ideal txb 0 dc 0 portnum 3 z0 50
V4_ideal antb 0 dc 0 portnum 4 z0 50
Rrb_ideal rxb 0 50
Rlb_ideal loutb 0 50
Rob_ideal rxoutb 0 50
XC txc antc rxc loutc rxoutc vdd 0 hi lo trsw
V5_ideal txc 0 dc 0 portnum 5 z0 50
V6_ideal rxc 0 dc 0 portnum 6 z0 50
Rac_ideal antc 0 50
Rlc_ideal loutc 0 50
Roc_ideal rxoutc 0 50
* the kit isolbox model has a second, unphysical DC solution with the isolated p-well near -8.5 V
* (reverse current of its perimeter diodes; see docs/trsw.md): start the bodies at 0 V
.nodeset v(xa.b1)=0 v(xa.b2)=0 v(xa.btx)=0 v(xa.bb1)=0 v(xa.bb2)=0 v(xb.b1)=0 v(xb.b2)=0 v(xb.btx)=0 v(xb.bb1)=0 v(xb.bb2)=0 v(xc.b1)=0 v(xc.b2)=0 v(xc.btx)=0 v(xc.bb1)=0 v(xc.bb2)=0 v(xa.nw_btx)=1.2 v(xa.nw_b1)=1.2 v(xa.nw_b2)=1.2 v(xa.nw_bb1)=1.2 v(xa.nw_bb2)=1.2 v(xb.nw_btx)=1.2 v(xb.nw_b1)=1.2 v(xb.nw_b2)=1.2 v(xb.nw_bb1)=1.2 v(xb.nw_bb2)=1.2 v(xc.nw_btx)=1.2 v(xc.nw_b1)=1.2 v(xc.nw_b2)=1.2 v(xc.nw_bb1)=1.2 v(xc.nw_bb2)=1.2
.control
set corner = tt
set res = results.txt
op
let idd = -i(vdd_ideal)*1e6/3
set idd_s = "$&idd"
echo "op: supply current per switch $idd_s uA"
sp lin 36 2.4G 5.9G 0
let ilrx = -db(s_2_1)
let s11rx = db(s_1_1)
let iltx = -db(s_4_3)
let s11tx = db(s_4_4)
let iso = -db(s_6_5)
* the rows' reductions: ilrx_m s11rx_m iltx_m s11tx_m iso_m (ilrx_lo iltx_lo)
.include ../../../blocks/trsw/bench/sp_rows.inc
echo "RX: IL $&ilrx_lo to $&ilrx_m dB, S11 <= $&s11rx_m | TX: IL $&iltx_lo to $&iltx_m dB, S11(ant) <= $&s11tx_m | isolation >= $&iso_m dB"
print frequency ilrx s11rx iltx s11tx iso > sp_modes.txt
echo "# sp_bench.spice corner $corner" > $res
echo "trsw_rx_il_db $corner $&ilrx_m" >> $res
echo "trsw_s11_rx_db $corner $&s11rx_m" >> $res
echo "trsw_tx_il_db $corner $&iltx_m" >> $res
echo "trsw_s11_tx_db $corner $&s11tx_m" >> $res
echo "trsw_iso_db $corner $&iso_m" >> $res
echo "x_trsw_idd_ua $corner $idd_s" >> $res
.endc
.end
