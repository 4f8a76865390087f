* Known-answer test of the worst-value reductions the LNA's rows rest on (issue 30): the very control lines the
* benches run (blocks/lna/bench/sp_band_rows.inc, sp_stab_rows.inc, p1db_worst.inc) on swept figures that differ
* from point to point, given rising across the band (case rise) and falling (case fall: every vector reversed,
* and K and mu trade places so that the lower minimum is K's in one case and mu's in the other; the two tones'
* IP1dB swapped). The rows are written as the benches write them, with the case in the corner field.
* tests/reduce_check.tcl recomputes each row from the echoed inputs (largest, least, max - min) and checks that
* the cases are what they say (strictly rising, the reverse); make test-measure plants each reduction swapped.
* The circuit is a stub (one ideal source and resistor for an operating point) with the corner lines
* flow/corners.tcl requires.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
V1_ideal a 0 dc 0
R1_ideal a 0 50
.control
set corner = tt
set res = results.txt
* one operating point (ngspice in batch mode fails a deck that runs no analysis)
op
echo "# reduce_rows.spice: inputs (# in NAME VALUES) and the rows made by the benches' reduction code" > $res
* ---- case rise: every figure rises across the band; K's minimum below mu's; the 5.5 GHz IP1dB above the 2.4 GHz one
set corner = rise
compose s21db values 14.1 15.3 16.9 17.4
compose s11db values (-20.5) (-15.2) (-12.8) (-10.6)
compose nfdb values 2.05 2.61 3.12 3.74
compose kf values 1.21 1.8 2.6 4.0
compose muf values 1.43 1.9 2.2 3.1
set ip1a = -12
set ip1_s = -15
echo "# case $corner" >> $res
echo # in s21db $&s21db >> $res
echo # in s11db $&s11db >> $res
echo # in nfdb $&nfdb >> $res
echo # in kf $&kf >> $res
echo # in muf $&muf >> $res
echo "# in ip1 $ip1a $ip1_s" >> $res
.include ../../blocks/lna/bench/sp_band_rows.inc
.include ../../blocks/lna/bench/sp_stab_rows.inc
echo "flatness_db $corner $fl_s" >> $res
echo "s21_peak_db $corner $pk_s" >> $res
echo "nf_max_db $corner $nfm_s" >> $res
echo "s11_max_db $corner $s11_s" >> $res
echo "stability_min $corner $&stab" >> $res
.include ../../blocks/lna/bench/p1db_worst.inc
* ---- case fall: the same figures falling across the band; mu's minimum below K's; the tones' IP1dB swapped
set corner = fall
compose s21db values 17.4 16.9 15.3 14.1
compose s11db values (-10.6) (-12.8) (-15.2) (-20.5)
compose nfdb values 3.74 3.12 2.61 2.05
compose kf values 3.1 2.2 1.9 1.43
compose muf values 4.0 2.6 1.8 1.21
set ip1a = -15
set ip1_s = -12
echo "# case $corner" >> $res
echo # in s21db $&s21db >> $res
echo # in s11db $&s11db >> $res
echo # in nfdb $&nfdb >> $res
echo # in kf $&kf >> $res
echo # in muf $&muf >> $res
echo "# in ip1 $ip1a $ip1_s" >> $res
.include ../../blocks/lna/bench/sp_band_rows.inc
.include ../../blocks/lna/bench/sp_stab_rows.inc
echo "flatness_db $corner $fl_s" >> $res
echo "s21_peak_db $corner $pk_s" >> $res
echo "nf_max_db $corner $nfm_s" >> $res
echo "s11_max_db $corner $s11_s" >> $res
echo "stability_min $corner $&stab" >> $res
.include ../../blocks/lna/bench/p1db_worst.inc
.endc
.end
