* AGATE bypass-mode IIP3 (issue 16): two tones 5.50 / 5.51 GHz (common period 100 ns) at the antenna,
* T/R switch in bypass (txen=0, bypen=1), LNA bias off; output at the receive-chain output rxout
* (behind the switch's output switch, off in bypass; 50 ohm port).
* Each tone -5 dBm available from an ideal 50 ohm source. Single-bin DFT over exactly the last 100 ns
* (N samples, not N+1: ../shared/notes/flow-facts.md). IIP3 = Pin + (P1 - P3)/2 with Pin the available
* power per tone, P1 the output at 5.50 GHz, P3 the output at 5.49 GHz (2 f1 - f2).
* Method check: the same DFT on the source node returns the tone amplitude (printed).
.include ../../../blocks/lna/bench/lna_tb.inc
.include ../../../blocks/trsw/bench/trsw_dut.inc
.param ptone=-5
.param atone={sqrt(8*50*1e-3*pwr(10,ptone/10))}
XS tx ant rfin rfout rxout vdd 0 lo hi trsw
V1_ideal s1 0 dc 0 sin(0 {atone} 5.50G)
V2_ideal s2 s1 dc 0 sin(0 {atone} 5.51G)
Rs_ideal s2 ant 50
Rl_ideal rxout 0 50
Rtx_ideal tx 0 50
.nodeset v(xs.b1)=0 v(xs.b2)=0 v(xs.btx)=0 v(xs.bb1)=0 v(xs.bb2)=0 v(xs.nw_btx)=1.2 v(xs.nw_b1)=1.2 v(xs.nw_b2)=1.2 v(xs.nw_bb1)=1.2 v(xs.nw_bb2)=1.2
.options reltol=1e-6
.control
set corner = tt
set res = results.txt
alter ven_ideal dc=0
tran 2p 220n 120n
linearize v(rxout) v(s1)
let n = length(time) - 1
let tt = time[0,n-1] - time[0]
let vo = v(rxout)[0,n-1]
let vs = v(s1)[0,n-1]
let w1 = 2*pi*5.50e9
let w3 = 2*pi*5.49e9
let a1 = sqrt((2*mean(vo*cos(w1*tt)))^2 + (2*mean(vo*sin(w1*tt)))^2)
let a3 = sqrt((2*mean(vo*cos(w3*tt)))^2 + (2*mean(vo*sin(w3*tt)))^2)
let as = sqrt((2*mean(vs*cos(w1*tt)))^2 + (2*mean(vs*sin(w1*tt)))^2)
let p1 = 10*log10(a1^2/(2*50)/1e-3)
let p3 = 10*log10(a3^2/(2*50)/1e-3)
let pin = -5
let iip3 = pin + (p1 - p3)/2
echo "bypass two-tone: source tone amplitude by DFT $&as V; P1 $&p1 dBm, P3 $&p3 dBm, IIP3 $&iip3 dBm"
echo "# byp_iip3_bench.spice corner $corner: P1 $&p1 P3 $&p3 dBm at -5 dBm per tone" > $res
echo "trsw_byp_iip3_dbm $corner $&iip3" >> $res
.endc
.end
