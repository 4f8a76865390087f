* toy corner bench that writes a figure and then fails its own validity check (ERROR line): the corner
* runner must not gather that figure (tests flow/corners.tcl; planted case)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
Vdd d 0 {vdd}
Vg g 0 0.6
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.control
op
let id_ma = -i(vdd)*1000
echo "power_mw tt $&id_ma" > results.txt
echo "ERROR: planted validity failure"
.endc
.end
