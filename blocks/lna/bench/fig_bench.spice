* AGATE LNA design-plot bench: stage gains (like the original's Figure 4) and S21/S11
* (Figure 6 with/without Rf is this deck run on a copy of the core with XRf removed, see figs.tcl).
* Stage 1 gain = |V(g3)/V(rfin)|, stage 2 gain = |V(rfout)/V(g3)|, overall = S21 = 2 V(rfout)/Vs.
.include ../../../blocks/lna/bench/lna_tb.inc
Vs_ideal src 0 dc 0 ac 1
Rs_ideal src rfin 50
Rl_ideal rfout 0 50
.control
ac lin 200 0.5G 10G
let g1db = db(v(x1.g3)/v(rfin))
let g2db = db(v(rfout)/v(x1.g3))
let s21db = db(2*v(rfout))
let zin = v(rfin)/(-i(vs_ideal)) 
let s11db = db((zin-50)/(zin+50))
wrdata fig_data.txt g1db g2db s21db s11db
.endc
.end
