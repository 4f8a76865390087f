* AGATE T/R switch TX-path P1dB and device voltages (issue 16). TX mode (txen=1, bypen=0).
* PA port tx driven by an ideal source behind 50 ohm (available power pin_dbm), antenna 50 ohm,
* LNA input (rx), LNA output (lout) and receive-chain output (rxout) 50 ohm. Single-tone transient power sweep at 2.4 and 5.9 GHz;
* output amplitude at the antenna from a single-bin DFT over exactly 10 ns (24 / 59 periods) after 20 ns.
* Gain G = P(ant)/P(available); P1dB is the available input power where G is 1 dB below its value at
* the first (lowest) power, interpolated linearly in dB. If G stays within 1 dB up to the last power,
* the row carries that last power (a lower bound, said in the comment). The sweep stops at +16 dBm:
* at +18 dBm (2.5 V peak, 1.5 times the devices' rating) the transient does not converge at ss/125 C.
* Device voltages: peak |V| over the window for every terminal pair (dg gs ds db sb gb) of the eight RF
* devices (MSO, MBS included) at pin_dbm = 10 (and the two frequencies); row trsw_vmax_ratio = worst peak / 1.65 V
* (sg13_lv_nmos rating, docs/spec-decision.md Phase 2).
.include ../../../blocks/trsw/bench/trsw_tb.inc
.param vamp=0.1 fin=2.4G
X1 tx ant rx lout rxout vdd 0 hi lo trsw
* source ramped in over 2 ns (an abrupt +18 dBm start does not converge at slow corners)
Bsrc_ideal src 0 V = {vamp}*sin(2*pi*{fin}*time)*min(time/2n, 1)
Rs_ideal src tx 50
Rant_ideal ant 0 50
Rrx_ideal rx 0 50
Rlo_ideal lout 0 50
Rro_ideal rxout 0 50
.nodeset v(x1.b1)=0 v(x1.b2)=0 v(x1.btx)=0 v(x1.bb1)=0 v(x1.bb2)=0 v(x1.nw_btx)=1.2 v(x1.nw_b1)=1.2 v(x1.nw_b2)=1.2 v(x1.nw_bb1)=1.2 v(x1.nw_bb2)=1.2
.options reltol=1e-4
.control
set corner = tt
set res = results.txt
set powers = ( 0 6 10 13 16 )
echo "# p1db_bench.spice corner $corner" > $res
let vworst = 0
let p1min = 100
foreach f 2.4e9 5.9e9
  let g0 = 0
  let first = 1
  let p1 = -1
  let pprev = 0
  let gprev = 0
  foreach p $powers
    let a = sqrt(8*50*1e-3*10^($p/10))
    alterparam vamp = $&a
    alterparam fin = $f
    reset
    tran 2p 30n 20n
    linearize v(ant) v(tx) v(rx) v(x1.gtx) v(x1.btx) v(x1.g1) v(x1.b1) v(x1.m) v(x1.g2) v(x1.b2) v(x1.gsh) v(x1.gb1) v(x1.bb1) v(x1.nb1) v(x1.gb2) v(x1.bb2) v(x1.nb) v(lout) v(rxout) v(x1.gso) v(x1.gbs) v(x1.nbs)
    let n = length(time) - 1
    let tt = time[0,n-1]
    let va = v(ant)[0,n-1]
    let ph = 2*pi*$f*(tt - tt[0])
    let re = 2*mean(va*cos(ph))
    let im = 2*mean(va*sin(ph))
    let pout = (re^2 + im^2)/(2*50)
    let gdb = 10*log10(pout/(1e-3*10^($p/10)))
    if first = 1
      let g0 = gdb
      let first = 0
    end
    let comp = g0 - gdb
    echo "f $f pin $p dBm: gain $&gdb dB, compression $&comp dB"
    if p1 < 0
      if comp >= 1
        let cprev = g0 - gprev
        let p1 = pprev + ($p - pprev)*(1 - cprev)/(comp - cprev)
      end
    end
    let pprev = $p
    let gprev = gdb
    if $p = 10
      * every terminal pair (dg gs ds db sb gb) of the eight RF devices (six, and the output switch MSO and
      * the bypass shunt MBS at the receive-chain output)
      let pk = 0
      let w = v(tx)-v(x1.gtx)
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(x1.gtx)-(v(ant))
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(tx)-(v(ant))
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(tx)-(v(x1.btx))
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(ant)-(v(x1.btx))
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(x1.gtx)-(v(x1.btx))
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let pk_mtx = pk
      echo "f $f pin 10 dBm: mtx worst terminal-pair peak $&pk_mtx V"
      .include ../../../blocks/trsw/bench/vmax_device.inc
      let pk = 0
      let w = v(ant)-v(x1.g1)
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(x1.g1)-(v(x1.m))
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(ant)-(v(x1.m))
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(ant)-(v(x1.b1))
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(x1.m)-(v(x1.b1))
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(x1.g1)-(v(x1.b1))
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let pk_mrx1 = pk
      echo "f $f pin 10 dBm: mrx1 worst terminal-pair peak $&pk_mrx1 V"
      .include ../../../blocks/trsw/bench/vmax_device.inc
      let pk = 0
      let w = v(x1.m)-v(x1.g2)
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(x1.g2)-(v(rx))
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(x1.m)-(v(rx))
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(x1.m)-(v(x1.b2))
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(rx)-(v(x1.b2))
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(x1.g2)-(v(x1.b2))
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let pk_mrx2 = pk
      echo "f $f pin 10 dBm: mrx2 worst terminal-pair peak $&pk_mrx2 V"
      .include ../../../blocks/trsw/bench/vmax_device.inc
      let pk = 0
      let w = v(rx)-v(x1.gsh)
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(x1.gsh)-(0)
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(rx)-(0)
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(rx)-(0)
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = 0
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(x1.gsh)-(0)
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let pk_msh = pk
      echo "f $f pin 10 dBm: msh worst terminal-pair peak $&pk_msh V"
      .include ../../../blocks/trsw/bench/vmax_device.inc
      let pk = 0
      let w = v(ant)-v(x1.gb1)
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(x1.gb1)-(v(x1.nb1))
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(ant)-(v(x1.nb1))
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(ant)-(v(x1.bb1))
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(x1.nb1)-(v(x1.bb1))
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(x1.gb1)-(v(x1.bb1))
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let pk_mby1 = pk
      echo "f $f pin 10 dBm: mby1 worst terminal-pair peak $&pk_mby1 V"
      .include ../../../blocks/trsw/bench/vmax_device.inc
      let pk = 0
      let w = v(x1.nb1)-v(x1.gb2)
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(x1.gb2)-(v(x1.nb))
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(x1.nb1)-(v(x1.nb))
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(x1.nb1)-(v(x1.bb2))
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(x1.nb)-(v(x1.bb2))
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(x1.gb2)-(v(x1.bb2))
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let pk_mby2 = pk
      echo "f $f pin 10 dBm: mby2 worst terminal-pair peak $&pk_mby2 V"
      .include ../../../blocks/trsw/bench/vmax_device.inc
      let pk = 0
      let w = v(lout)-(v(x1.gso))
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(x1.gso)-(v(rxout))
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(lout)-(v(rxout))
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(lout)-(0)
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(rxout)-(0)
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(x1.gso)-(0)
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let pk_mso = pk
      echo "f $f pin 10 dBm: mso worst terminal-pair peak $&pk_mso V"
      .include ../../../blocks/trsw/bench/vmax_device.inc
      let pk = 0
      let w = v(rxout)-(v(x1.gbs))
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(x1.gbs)-(v(x1.nbs))
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(rxout)-(v(x1.nbs))
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(rxout)-(0)
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(x1.nbs)-(0)
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let w = v(x1.gbs)-(0)
      .include ../../../blocks/trsw/bench/vmax_pair.inc
      let pk_mbs = pk
      echo "f $f pin 10 dBm: mbs worst terminal-pair peak $&pk_mbs V"
      .include ../../../blocks/trsw/bench/vmax_device.inc
    end
  end
  if p1 < 0
    let p1 = $p
    echo "f $f: gain within 1 dB up to the last power $p dBm (P1dB is above it)"
  end
  echo "f $f: P1dB $&p1 dBm"
  echo "# p1db at $f Hz: $&p1 dBm" >> $res
  .include ../../../blocks/trsw/bench/p1_worst.inc
end
let ratio = vworst/1.65
echo "trsw_ip1db_dbm $corner $&p1min" >> $res
echo "trsw_vmax_ratio $corner $&ratio" >> $res
echo "# worst terminal-pair peak at +10 dBm: $&vworst V (rating 1.65 V)" >> $res
.endc
.end
