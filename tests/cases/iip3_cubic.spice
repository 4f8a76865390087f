* Known-answer test of the two-tone IIP3 code (flow/ngspice/two_tone.inc, the LNA's short-form settings:
* -45/-40 dBm, 4 ps step, one 100 ns period after 10 ns) on a cubic circuit whose IIP3 is known on paper.
.include iip3_cubic.inc
.control
set corner = tt
set res = results.txt
set tt_lo = -45
set tt_hi = -40
set tt_reltol = 1e-7
set tt_reltol_retry = 1e-8
set tt_step = 4p
set tt_stop = 110n
set tt_start = 10n
set tt_f1 = 5.50e9
.include ../../flow/ngspice/two_tone.inc
echo "x_iip3_cubic $corner $iip3_s" > $res
echo "x_iip3_cubic_slope $corner $slope_s" >> $res
echo "x_iip3_cubic_reltol $corner $tt_used" >> $res
.endc
.end
