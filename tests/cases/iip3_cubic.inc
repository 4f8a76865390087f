* weakly nonlinear circuit with IIP3 known on paper (included by iip3_cubic*.spice; ideal bench parts only):
* 50 ohm source -> the ideal cubic of cubic_ideal.inc (50 ohm termination at rfin: matched, per-tone
* amplitude A at rfin, P = A^2/100 available; y = a1*x + a3*x^3) -> 50 ohm load. Two tones: IM3 = (3/4) a3 A^3,
* so A_IIP3^2 = (4/3)|a1/a3| and IIP3 = 10*log10(A_IIP3^2/100/1e-3) dBm; tests/iip3_cubic_check.tcl reads a1, a3
* from cubic_ideal.inc. a3 puts IIP3 at +5 dBm on paper: IM3 at -45 dBm a tone is 100 dB below the tones, harder
* for the DFT than the LNA (about 75 dB).
.include cubic_ideal.inc
.param pin=-40 f1=5.50e9 f2=5.51e9
Vt1_ideal s1 0 dc 0 sin(0 {sqrt(8*50*1e-3*10**(pin/10))} {f1})
Vt2_ideal s2 s1 dc 0 sin(0 {sqrt(8*50*1e-3*10**(pin/10))} {f2})
Rs_ideal s2 rfin 50
Rl_ideal rfout 0 50
