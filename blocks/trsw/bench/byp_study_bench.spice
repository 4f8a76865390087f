* AGATE bypass study (issue 16, task 4; docs/trsw.md "Bypass step: plan"): a series switch at the LNA
* output, drawn here in the bench only (the LNA schematic is not edited: another helper re-centres it).
* X1 = lna_core as in blocks/lna/bench/lna_tb.inc, but its rfout goes to node rfo_int; a kit
* sg13_lv_nmos (w = wsw, 5 um fingers, body on ground, gate on vgso) joins rfo_int to rfout, where the
* switch's lout and the output port sit. Baseline (no switch): rsh = 1 mohm ideal short across it.
* Modes: bypass (LNA bias off, trsw bypen=1, series switch off) -> S21 ant->rfout, S11;
*        receive (LNA on, trsw RX, series switch on) -> S21 ant->rfout (switch + LNA chain gain).
* Writes x_ rows only (informational): x_bst_<mode>_<figure>_w<width in um> (w0: no switch). Typical corner only (the control levels are
* written as 1.2 V). Run: flow/corners.tcl -set typ -root build/lna/sp (make trsw-byp-study).
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spirals/lna_spirals.spice
.include ../../../build/lna/sch/lna_core.spice
.include ../../../blocks/trsw/bench/trsw_dut.inc
.param vsup=1.2 iref_val=200u gain_v=0 wsw=200u ngsw=40 rsh=1e9 vg=0 ven=0 vbyp=1.2
X1 rfin rfo_int vdd 0 gain bias_en iref lna_core
Vdd_ideal vdd 0 {vsup}
Vgain_ideal gain 0 {gain_v}
Ven_ideal bias_en 0 {ven}
Iref_ideal vdd iref {iref_val}
XSWO rfo_int gso rfout 0 sg13_lv_nmos w={wsw} l=0.13u ng={ngsw} m=1
Rsh_ideal rfo_int rfout {rsh}
Vgso_ideal gso 0 {vg}
Vbyp_ideal byp 0 {vbyp}
XS tx ant rfin rfout vdd 0 lo byp trsw
V1_ideal ant 0 dc 0 ac 1 portnum 1 z0 50
V2_ideal rfout 0 dc 0 portnum 2 z0 50
Rtx_ideal tx 0 50
.nodeset v(xs.b1)=0 v(xs.b2)=0 v(xs.btx)=0 v(xs.bb1)=0 v(xs.bb2)=0 v(xs.nw_btx)=1.2 v(xs.nw_b1)=1.2 v(xs.nw_b2)=1.2 v(xs.nw_bb1)=1.2 v(xs.nw_bb2)=1.2
.control
set corner = tt
set res = results.txt
echo "# byp_study_bench.spice corner $corner" > $res
foreach w 0 100 200 400
  if $w = 0
    alterparam rsh = 1e-3
    alterparam wsw = 10u
    alterparam ngsw = 2
  else
    alterparam rsh = 1e9
    let wm = $w*1e-6
    let ng = $w/5
    alterparam wsw = $&wm
    alterparam ngsw = $&ng
  end
  * bypass mode
  alterparam ven = 0
  alterparam vg = 0
  alterparam vbyp = 1.2
  reset
  op
  sp lin 36 2.4G 5.9G 0
  let g = db(s_2_1)
  let s11 = db(s_1_1)
  let gmin = vecmin(g)
  let gmax = vecmax(g)
  let s11m = vecmax(s11)
  echo "w $w bypass: S21 $&gmin to $&gmax dB, S11 <= $&s11m dB"
  echo "x_bst_byp_gmin_w$w $corner $&gmin" >> $res
  echo "x_bst_byp_gmax_w$w $corner $&gmax" >> $res
  echo "x_bst_byp_s11_w$w $corner $&s11m" >> $res
  * receive mode
  alterparam ven = 1.2
  alterparam vg = 1.2
  alterparam vbyp = 0
  reset
  op
  sp lin 36 2.4G 5.9G 0
  let g = db(s_2_1)
  let s11 = db(s_1_1)
  let gmin = vecmin(g)
  let gmax = vecmax(g)
  let s11m = vecmax(s11)
  echo "w $w receive: S21 $&gmin to $&gmax dB, S11 <= $&s11m dB"
  echo "x_bst_rx_gmin_w$w $corner $&gmin" >> $res
  echo "x_bst_rx_gmax_w$w $corner $&gmax" >> $res
  echo "x_bst_rx_s11_w$w $corner $&s11m" >> $res
end
.endc
.end
