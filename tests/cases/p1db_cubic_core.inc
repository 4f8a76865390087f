* the P1dB benches' circuit with the LNA replaced by the ideal cubic of cubic_ideal.inc (known-answer test of
* flow/ngspice/p1db_sweep.inc and the benches' P1dB decks, issue 30): flow/corners.tcl -sub swaps it in for
* blocks/lna/bench/p1db_core.inc, so p1db_bench_short.spice and p1db_bench.spice run on it unchanged; the
* source and load are the benches' own (blocks/lna/bench/p1db_ports.inc). Ideal bench parts only.
.include cubic_ideal.inc
.include ../../blocks/lna/bench/p1db_ports.inc
