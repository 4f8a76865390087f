* the single-tone compression benches' source and load (included by p1db_core.inc; also by the P1dB known-answer
* test's circuit, tests/cases/p1db_cubic_core.inc, so the test drives and loads its cubic as the benches do the LNA)
.param pin=-40 f1=5.5e9
* ideal 50 ohm source (pin dBm available), ideal 50 ohm load
Vt_ideal s1 0 dc 0 sin(0 {sqrt(8*50*1e-3*10**(pin/10))} {f1})
Rs_ideal s1 rfin 50
Rl_ideal rfout 0 50
.options reltol=1e-4
