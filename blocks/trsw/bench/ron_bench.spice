* AGATE T/R switch: DC series resistance of each on path (issue 16 post-layout diagnosis), 1 mA forced
* into the input port, output port on 0 V: ron_rx (ant->rx, RX mode), ron_tx (tx->ant, TX mode), ron_byp
* (ant->rxout, bypass), ron_so (lout->rxout, RX mode: the output switch). Devices identical in every view, so view minus schematic = wiring (x_ rows).
.include ../../../blocks/trsw/bench/trsw_tb.inc
* RX mode: ant -> rx
XA txa anta rxa louta rxouta vdd 0 lo lo trsw
Ia_ideal 0 anta dc 1m
Vra_ideal rxa 0 0
Rta_ideal txa 0 1e9
Rla_ideal louta 0 1e9
Roa_ideal rxouta 0 1e9
* TX mode: tx -> ant
XB txb antb rxb loutb rxoutb vdd 0 hi lo trsw
Ib_ideal 0 txb dc 1m
Vab_ideal antb 0 0
Rrb_ideal rxb 0 1e9
Rlb_ideal loutb 0 1e9
Rob_ideal rxoutb 0 1e9
* bypass: ant -> rxout
XC txc antc rxc loutc rxoutc vdd 0 lo hi trsw
Ic_ideal 0 antc dc 1m
Vlc_ideal rxoutc 0 0
Rlc_ideal loutc 0 1e9
Rtc_ideal txc 0 1e9
Rrc_ideal rxc 0 1e9
* RX mode: output switch, lout -> rxout
XD txd antd rxd loutd rxoutd vdd 0 lo lo trsw
Id_ideal 0 loutd dc 1m
Vod_ideal rxoutd 0 0
Rtd_ideal txd 0 1e9
Rad_ideal antd 0 1e9
Rrd_ideal rxd 0 1e9
.nodeset v(xa.b1)=0 v(xa.b2)=0 v(xa.btx)=0 v(xa.bb1)=0 v(xa.bb2)=0 v(xb.b1)=0 v(xb.b2)=0 v(xb.btx)=0 v(xb.bb1)=0 v(xb.bb2)=0 v(xc.b1)=0 v(xc.b2)=0 v(xc.btx)=0 v(xc.bb1)=0 v(xc.bb2)=0 v(xd.b1)=0 v(xd.b2)=0 v(xd.btx)=0 v(xd.bb1)=0 v(xd.bb2)=0
.control
set corner = tt
set res = results.txt
op
let rrx = v(anta)/1m
let rtx = v(txb)/1m
let rby = v(antc)/1m
let rso = v(loutd)/1m
echo "# ron_bench.spice corner $corner" > $res
echo "x_trsw_ron_rx_ohm $corner $&rrx" >> $res
echo "x_trsw_ron_tx_ohm $corner $&rtx" >> $res
echo "x_trsw_ron_byp_ohm $corner $&rby" >> $res
echo "x_trsw_ron_so_ohm $corner $&rso" >> $res
.endc
.end
