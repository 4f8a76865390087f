* AGATE bypass single-tone compression (issue 16 session 4; informational, no row): 5.5 GHz from an ideal
* 50 ohm source at the antenna, T/R switch in bypass, LNA bias off, output at rxout (50 ohm). Single-bin
* DFT over exactly 55 periods after 20 ns; rows x_byp_gain_pN (gain at N dBm available): where the bypass
* starts to compress (the output switch and the shunt leg sit on the substrate, rxout swings with the step).
* Run: make trsw-byp-p1 (typical corner, about 2.5 min).
.include ../../../blocks/lna/bench/lna_tb.inc
.include ../../../blocks/trsw/bench/trsw_dut.inc
.param vamp=0.1
XS tx ant rfin rfout rxout vdd 0 lo hi trsw
V1_ideal s1 0 dc 0 sin(0 {vamp} 5.5G)
Rs_ideal s1 ant 50
Rl_ideal rxout 0 50
Rtx_ideal tx 0 50
.nodeset v(xs.b1)=0 v(xs.b2)=0 v(xs.btx)=0 v(xs.bb1)=0 v(xs.bb2)=0 v(xs.nw_btx)=1.2 v(xs.nw_b1)=1.2 v(xs.nw_b2)=1.2 v(xs.nw_bb1)=1.2 v(xs.nw_bb2)=1.2
.options reltol=1e-4
.control
set corner = tt
set res = results.txt
echo "# byp_p1" > $res
alter ven_ideal dc=0
foreach p -10 0 4 8 10 12 14
  let a = sqrt(8*50*1e-3*10^($p/10))
  alterparam vamp = $&a
  reset
  alter ven_ideal dc=0
  tran 2p 30n 20n
  linearize v(rxout)
  let n = length(time) - 1
  let tt = time[0,n-1] - time[0]
  let vo = v(rxout)[0,n-1]
  let w1 = 2*pi*5.5e9
  let a1 = sqrt((2*mean(vo*cos(w1*tt)))^2 + (2*mean(vo*sin(w1*tt)))^2)
  let g = 10*log10(a1^2/(2*50)/1e-3) - $p
  echo "pin $p dBm: gain $&g dB"
  echo "x_byp_gain_p$p $corner $&g" >> $res
end
.endc
.end
