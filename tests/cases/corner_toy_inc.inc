* toy bench circuit held in an included project file, as the LNA benches do
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vsup=1.2 other=3
Vdd d 0 {vsup}
Vg g 0 0.6
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XR1 d 0 0 rppd w=1e-6 l=2e-6
