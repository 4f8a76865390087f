* single-tone compression bench body (included by p1db_bench.spice and p1db_bench_short.spice)
.include ../../../blocks/lna/bench/lna_tb.inc
.include ../../../blocks/lna/bench/p1db_ports.inc
