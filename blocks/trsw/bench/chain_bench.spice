* AGATE receive chain (issue 16): T/R switch in RX mode + LNA, against the LNA alone, same corner.
* Both from .noise with an ideal noisy 50 ohm source and a noiseless 50 ohm load (the method the LNA's
* sp_bench cross-checks against sp NF to 1e-5 dB), gain from the same ac solve: G = |2 v(out)/v(src)|.
* NF is referenced to a 290 K source: F290 = 1 + (F_T - 1) T/290 (T the circuit temperature).
* Rows (informational, no limit in the issue): x_chain_nf_max_db, x_lna_nf_max_db, x_chain_dnf_max_db
* (chain minus LNA, worst frequency), x_chain_gain_min_db, x_chain_dgain_db (LNA minus chain, worst),
* x_chain_so_dgain_db / x_chain_so_dnf_db (what the output switch lout -> rxout costs: the chain with it
* shorted minus the chain, worst frequency).
.include ../../../blocks/lna/bench/lna_tb.inc
.include ../../../blocks/trsw/bench/trsw_dut.inc
* LNA alone: X1 of lna_tb.inc (rfin, rfout)
Vna_ideal na 0 dc 0 ac 1
Rsa_ideal na rfin 50
Rla_ideal rfout 0 50 noisy=0
* chain: antenna -> switch (RX) -> second LNA copy -> switch's output switch (lout -> rxout, on)
Iref2_ideal vdd iref2 {iref_val}
X2 rfin2 rfout2 vdd 0 gain bias_en iref2 lna_core
XS tx2 ant2 rfin2 rfout2 rxout2 vdd 0 lo lo trsw
Rtx_ideal tx2 0 50 noisy=0
Vnb_ideal nb 0 dc 0 ac 1
Rsb_ideal nb ant2 50
Rlb_ideal rxout2 0 50 noisy=0
* reference: the same chain with the output switch shorted by an ideal 1 mohm across lout-rxout (bench
* only): the difference to the chain above is what the output switch costs in receive
Iref3_ideal vdd iref3 {iref_val}
X3 rfin3 rfout3 vdd 0 gain bias_en iref3 lna_core
XS3 tx3 ant3 rfin3 rfout3 rxout3 vdd 0 lo lo trsw
Rso_ideal rfout3 rxout3 1e-3 noisy=0
Rtx3_ideal tx3 0 50 noisy=0
Vnc_ideal nc 0 dc 0 ac 1
Rsc_ideal nc ant3 50
Rlc_ideal rxout3 0 50 noisy=0
* ideal helper: the circuit temperature as a node voltage (the corner runner rewrites .temp)
Btemp_ideal tnode 0 V=temper
.nodeset v(xs.b1)=0 v(xs.b2)=0 v(xs.btx)=0 v(xs.bb1)=0 v(xs.bb2)=0 v(xs.nw_btx)=1.2 v(xs.nw_b1)=1.2 v(xs.nw_b2)=1.2 v(xs.nw_bb1)=1.2 v(xs.nw_bb2)=1.2 v(xs3.b1)=0 v(xs3.b2)=0 v(xs3.btx)=0 v(xs3.bb1)=0 v(xs3.bb2)=0 v(xs3.nw_btx)=1.2 v(xs3.nw_b1)=1.2 v(xs3.nw_b2)=1.2 v(xs3.nw_bb1)=1.2 v(xs3.nw_bb2)=1.2
.control
set corner = tt
set res = results.txt
op
let tk = v(tnode) + 273.15
set tk_s = "$&tk"
echo "circuit temperature $tk_s K"
noise v(rfout) vna_ideal lin 8 2.4G 5.9G
setplot noise1
let fa = 1 + (inoise_spectrum^2/(4*1.380649e-23*$tk_s*50) - 1)*$tk_s/290
setplot
noise v(rxout2) vnb_ideal lin 8 2.4G 5.9G
setplot noise3
let fb = 1 + (inoise_spectrum^2/(4*1.380649e-23*$tk_s*50) - 1)*$tk_s/290
setplot
noise v(rxout3) vnc_ideal lin 8 2.4G 5.9G
setplot noise5
let fc = 1 + (inoise_spectrum^2/(4*1.380649e-23*$tk_s*50) - 1)*$tk_s/290
let nfa = 10*log10(noise1.fa)
let nfb = 10*log10(noise3.fb)
let nfc = 10*log10(fc)
let dnfso = vecmax(nfb - nfc)
set dnfso_s = "$&dnfso"
let dnf = nfb - nfa
let nfa_m = vecmax(nfa)
let nfb_m = vecmax(nfb)
let dnf_m = vecmax(dnf)
let dnf_lo = vecmin(dnf)
set nfa_s = "$&nfa_m"
set nfb_s = "$&nfb_m"
set dnf_s = "$&dnf_m"
set dnflo_s = "$&dnf_lo"
print frequency nfa nfb > chain_nf.txt
ac lin 8 2.4G 5.9G
let ga = db(2*v(rfout)/v(na))
let gb = db(2*v(rxout2)/v(nb))
let gb_m = vecmin(gb)
let dg = vecmax(ga - gb)
let dg_lo = vecmin(ga - gb)
let gc = db(2*v(rxout3)/v(nc))
let dgso = vecmax(gc - gb)
let gc_m = vecmin(gc)
echo "output switch in receive: gain lost $&dgso dB (worst frequency), chain gain min $&gb_m dB against $&gc_m dB with it shorted; NF added $dnfso_s dB"
echo "chain: NF (290 K) max $nfb_s dB vs LNA alone $nfa_s dB; chain - LNA $dnflo_s to $dnf_s dB; gain min $&gb_m dB, LNA - chain $&dg_lo to $&dg dB"
echo "# chain_bench.spice corner $corner, NF at 290 K" > $res
echo "x_chain_nf_max_db $corner $nfb_s" >> $res
echo "x_lna_nf_max_db $corner $nfa_s" >> $res
echo "x_chain_dnf_max_db $corner $dnf_s" >> $res
echo "x_chain_so_dgain_db $corner $&dgso" >> $res
echo "x_chain_so_dnf_db $corner $dnfso_s" >> $res
echo "x_chain_gain_min_db $corner $&gb_m" >> $res
echo "x_chain_dgain_db $corner $&dg" >> $res
.endc
.end
