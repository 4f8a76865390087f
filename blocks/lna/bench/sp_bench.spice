* AGATE LNA S-parameter / noise / stability bench (issue 5).
* sp 10 MHz-20 GHz (log, stability) and 2.4-5.9 GHz (lin, 50 MHz step, band rows) with donoise=1.
* NF is referenced to a 290 K source (IEEE): ngspice's sp NF takes the source at the circuit temperature T,
* flow/ngspice/nf290.inc corrects it, F290 = 1 + (F_T - 1)*T/290 (exact: flow/README.md). A .noise run on the
* same circuit (ports' z0 are noiseless in .noise: inoise is the added noise alone; flow/ngspice/nf_xcheck.inc
* adds the 290 K source) is an independent 290 K figure: the run FAILS when the two differ by more than 0.1 dB at any of 2.4/4.15/5.9 GHz. The control block inlines flow/ngspice/*.inc:
* run it through flow/corners.tcl.
* Writes ../results/sp_tt.txt (rows flatness_db s21_peak_db nf_max_db s11_max_db stability_min power_mw),
* ../results/sp_xcheck_tt.txt (ngspice K/mu/B1/peak for skrf_check.py), Touchstone lna_full.s2p and lna_band.s2p.
.include ../../../blocks/lna/bench/lna_tb.inc
* ideal 50 ohm ports
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 portnum 2 z0 50
* circuit temperature for nf290.inc (ideal bench part)
Btemp_ideal tsense 0 V=temper
.control
set corner = tt
set res = ../results/sp_tt.txt
set xck = ../results/sp_xcheck_tt.txt
op
let tk = v(tsense) + 273.15
set tk_s = "$&tk"
let pw = -i(vdd_ideal)*v(vdd)*1e3
let id1 = @n.x1.xm1.nsg13_lv_nmos[ids]*1e3
let id3 = @n.x1.xm3.nsg13_lv_nmos[ids]*1e3
set pw_s = "$&pw"
echo "op: power $&pw mW, I(M1) $&id1 mA, I(M3) $&id3 mA"
let idd_ma = -i(vdd_ideal)*1e3
set idd_s = "$&idd_ma"
* ---- band: 2.4-5.9 GHz, 71 points
sp lin 71 2.4G 5.9G 1
* S21 at 5.5 GHz: point 62 of the 50 MHz grid from 2.4 GHz
let s21_5g5 = db(s_2_1[62])
let f_5g5 = frequency[62]
set s21_5g5_s = "$&s21_5g5"
let s21db = db(s_2_1)
let s11db = db(s_1_1)
let s22db = db(s_2_2)
* nf290 (dB, source at 290 K) and nft (dB, ngspice's figure with the source at T)
.include ../../../flow/ngspice/nf290.inc
let nfdb = nf290
let nftm = vecmax(nft)
set nftm_s = "$&nftm"
* the rows' band reductions: pk mn fl s11m nfm, pk_s fl_s s11_s nfm_s
.include ../../../blocks/lna/bench/sp_band_rows.inc
let s22m = vecmax(s22db)
let nfmin_band = vecmin(nfdb)
let s12m = vecmax(db(s_1_2))
echo "band: S21 $&mn to $&pk dB, flatness $&fl dB, S11max $&s11m, S22max $&s22m, NF $&nfmin_band to $&nfm dB, S12max $&s12m"
* the listing names each NF column by its source temperature (nf290: 290 K; nft: the circuit's), so a reader
* never has to guess which one it holds
print frequency s21db s11db s22db nf290 nft > sp_band.txt
let Rbase = 50
wrs2p lna_band.s2p
let nfa = nfdb[0]
let nfb = nfdb[35]
let nfc = nfdb[70]
set nfa_s = "$&nfa"
set nfb_s = "$&nfb"
set nfc_s = "$&nfc"
* ---- .noise cross-check at 2.4, 4.15, 5.9 GHz (290 K; fails the run above 0.1 dB)
noise v(rfout) v1 lin 3 2.4G 5.9G
setplot noise1
.include ../../../flow/ngspice/nf_xcheck.inc
* ---- full: 10 MHz-20 GHz, 40 points/decade (Meg, not M: M is milli)
sp dec 40 10Meg 20G 0
let dlt = s_1_1*s_2_2 - s_1_2*s_2_1
let kf = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(dlt)^2)/(2*mag(s_1_2*s_2_1))
let cs11 = real(s_1_1) - j(imag(s_1_1))
let muf = (1 - mag(s_1_1)^2)/(mag(s_2_2 - dlt*cs11) + mag(s_1_2*s_2_1))
let b1f = 1 + mag(s_1_1)^2 - mag(s_2_2)^2 - mag(dlt)^2
* the row's reduction: kmin mumin stab
.include ../../../blocks/lna/bench/sp_stab_rows.inc
let b1min = vecmin(b1f)
echo "stability 10MHz-20GHz: Kmin $&kmin mumin $&mumin B1min $&b1min"
print frequency kf muf b1f > sp_stab.txt
let Rbase = 50
wrs2p lna_full.s2p
* ---- results
echo "# sp_bench.spice corner $corner, circuit at $tk_s K, NF referenced to a 290 K source (at the circuit temperature: max $nftm_s dB)" > $res
echo "flatness_db $corner $fl_s" >> $res
echo "s21_peak_db $corner $pk_s" >> $res
echo "nf_max_db $corner $nfm_s" >> $res
echo "s11_max_db $corner $s11_s" >> $res
echo "stability_min $corner $&stab" >> $res
echo "power_mw $corner $pw_s" >> $res
* informational figures (x_: not spec rows; tracked by the Monte Carlo)
echo "x_idd_ma $corner $idd_s" >> $res
echo "x_s21_5g5_db $corner $s21_5g5_s" >> $res
echo "# b1_min $corner $&b1min (B1 > 0 with K > 1: second check)" >> $res
echo "# nf_xcheck $corner max|NF(sp,290K)-NF(.noise,290K)| $dmax_s dB at 2.4/4.15/5.9 GHz (limit 0.1)" >> $res
echo "x_nf_tsrc_db $corner $nftm_s" >> $res
echo "# k_min $corner $&kmin mu_min $corner $&mumin" >> $res
echo "kmin $&kmin" > $xck
echo "mumin $&mumin" >> $xck
echo "b1min $&b1min" >> $xck
echo "s21peak_db $pk_s" >> $xck
.endc
.end
