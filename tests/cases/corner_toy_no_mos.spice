* toy corner bench: one NMOS and one rppd, figures written to results.txt (tests the corner runner)
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
Vdd d 0 {vdd}
Vg g 0 0.6
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XR1 d 0 0 rppd w=1e-6 l=2e-6
.control
op
let id_ma = -i(vdd)*1000
echo "power_mw tt $&id_ma" > results.txt
.endc
.end
