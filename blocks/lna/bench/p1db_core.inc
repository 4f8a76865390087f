* single-tone compression bench body (included by p1db_bench.spice and p1db_bench_short.spice)
.include ../../../blocks/lna/bench/lna_tb.inc
.param pin=-40 f1=5.5e9
* ideal 50 ohm source (pin dBm available), ideal 50 ohm load
Vt_ideal s1 0 dc 0 sin(0 {sqrt(8*50*1e-3*10**(pin/10))} {f1})
Rs_ideal s1 rfin 50
Rl_ideal rfout 0 50
.options reltol=1e-4
