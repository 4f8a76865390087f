* ideal memoryless cubic y = a1*x + a3*x^3 (ideal bench parts only), the circuit of the known-answer tests of the
* IIP3 code (iip3_cubic.inc) and the P1dB code (p1db_cubic_core.inc): rfin terminated in 50 ohm (fed from a
* 50 ohm source: matched, the amplitude A at rfin is half the source's open-circuit amplitude and A^2/100 W is
* the power available), rfout driven by the cubic voltage source (the load is the bench's).
* On paper: IIP3 at A^2 = (4/3)|a1/a3| (two tones: IM3 = (3/4) a3 A^3); one tone's fundamental gain is
* a1*(1 + (3/4)(a3/a1) A^2), 1 dB down at A^2 = (1 - 10^(-1/20)) (4/3)|a1/a3|, 9.64 dB below the IIP3.
* tests/iip3_cubic_check.tcl and tests/p1db_cubic_check.tcl read a1 and a3 from this line. a3 puts the
* IIP3 at +5.00 dBm, the input 1 dB compression point at -4.64 dBm.
.param a1=4 a3=-16.8655
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
Rin_ideal rfin 0 50
Bcubic_ideal rfout 0 V = {a1}*v(rfin) + {a3}*v(rfin)*v(rfin)*v(rfin)
