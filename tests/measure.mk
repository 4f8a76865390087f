# Known-answer tests of the measurement code the LNA benches share (flow/ngspice/*.inc; methods in flow/README.md).
#   NF: a matched resistive pad at -40, 27, 125 C through nf290.inc / nf_xcheck.inc must match 1 + (L-1)T/290
#       within 0.05 dB; the uncorrected sp figure must fail; the cross-check must fail when handed the uncorrected figure.
#   IIP3: a cubic circuit through two_tone.inc must match its paper IIP3 within 0.5 dB; N+1 samples must fail
#       (also after the reltol retry); a first pass planted bad must be replaced by the retry's figure.
#   P1dB and the worst-value reductions (issue 30, ../shared/cases/c-p1db-known): test-case-p1db-known, below.
MEAS   := $(BUILD)/test/measure
PAD_C  := tt_rtyp_ctyp_m40C_1.2V tt tt_rtyp_ctyp_125C_1.2V
.PHONY: test-measure
test-measure: test-case-p1db-known
	@echo "== measurement code on known answers: NF of a resistive pad (290 K reference), IIP3 of a cubic"
	@tclsh flow/corners.tcl -j 2 -set "$(PAD_C)" -out $(MEAS)/nf_pad tests/cases/nf_pad.spice > $(MEAS).pad.log 2>&1 || { cat $(MEAS).pad.log; exit 1; }
	tclsh tests/nf_pad_check.tcl $(MEAS)/nf_pad/results.txt tests/cases/nf_pad.spice "$(PAD_C)"
	@tclsh flow/expect.tcl fail 'FAIL tt_rtyp_ctyp_125C_1.2V .*nft 6.0000 dB, paper 7.0696' -- tclsh tests/nf_pad_check.tcl $(MEAS)/nf_pad/results.txt tests/cases/nf_pad.spice "$(PAD_C)" -use nft
	@tclsh flow/expect.tcl fail 'nf_pad FAILED' -- tclsh flow/corners.tcl -j 2 -set "$(PAD_C)" -out $(MEAS)/nf_pad_bad \
	  -sub "tests/cases/nf_pad_pick290.inc tests/cases/nf_pad_pickT_bad.inc" tests/cases/nf_pad.spice
	@grep -h 'ERROR: sp NF' $(MEAS)/nf_pad_bad/*/nf_pad/nf_pad.log
	@tclsh flow/corners.tcl -j 2 -set tt -out $(MEAS)/iip3_cubic tests/cases/iip3_cubic.spice > $(MEAS).cubic.log 2>&1 || { cat $(MEAS).cubic.log; exit 1; }
	tclsh tests/iip3_cubic_check.tcl $(MEAS)/iip3_cubic/results.txt tests/cases/cubic_ideal.inc
	@# planted N+1-sample window: the run fails its own IM3 slope check (corners.tcl drops its figure), and the
	@# figure it wrote before failing is off its paper value
	@tclsh flow/expect.tcl fail 'iip3_cubic_nplus1 FAILED' -- tclsh flow/corners.tcl -j 2 -set tt -out $(MEAS)/iip3_cubic_nplus1 tests/cases/iip3_cubic_nplus1.spice
	@tclsh flow/expect.tcl fail 'FAIL cubic IIP3' -- tclsh tests/iip3_cubic_check.tcl $(MEAS)/iip3_cubic_nplus1/tt/iip3_cubic_nplus1/results.txt tests/cases/cubic_ideal.inc
	@# the retry (tt_reltol_retry): a first pass planted with N+1 samples fails its slope; the second pass, at
	@# reltol 1e-8 with exactly N samples, must stand: its figure on paper and its reltol recorded
	@tclsh flow/corners.tcl -j 2 -set tt -out $(MEAS)/iip3_cubic_retry tests/cases/iip3_cubic_retry.spice > $(MEAS).retry.log 2>&1 || { cat $(MEAS).retry.log; exit 1; }
	@grep -h 'slope .* outside 3 +- 0.2 at reltol 1E-07: both levels again at reltol 1E-08' $(MEAS)/iip3_cubic_retry/tt/iip3_cubic_retry/iip3_cubic_retry.log
	tclsh tests/iip3_cubic_check.tcl $(MEAS)/iip3_cubic_retry/results.txt tests/cases/cubic_ideal.inc
	@tclsh flow/expect.tcl pass '^x_iip3_cubic_reltol tt 1E-08' -- cat $(MEAS)/iip3_cubic_retry/results.txt

# P1dB on a known answer and the worst-value reductions on unequal inputs (issue 30; the case
# $(SHARED_CASES)/c-p1db-known). P1dB: the LNA's own P1dB decks (p1db_bench_short.spice, 4 dB steps;
# p1db_bench.spice, 2 dB) with the ideal cubic of tests/cases/cubic_ideal.inc swapped in for their circuit (same
# source and load, blocks/lna/bench/p1db_ports.inc), and a 0.5 dB set (p1db_cubic_fine.spice): each tone's IP1dB
# must be the method's own answer on paper within 0.02 dB and lie in the method's error band about the true
# compression point IIP3 - 9.64 dB = -4.64 dBm (tests/p1db_cubic_check.tcl derives the band from the bracket
# width: 4 dB reads up to 0.51 dB low). Planted: the pair one level late, and the interpolation measured from
# the wrong end, must fail. Reductions: the benches' own reduction code (blocks/lna/bench/*_rows.inc,
# p1db_worst.inc, spur_lines.inc; blocks/trsw/bench/*_rows.inc, tsw_worst.inc, p1_worst.inc, vmax_*.inc) on figures
# rising and falling across the band (tests/cases/reduce_rows.spice, tests/reduce_check.tcl); each reduction
# swapped (tests/cases/reduce_rows.plants) must fail. The checker's worst corner first and last, and the Monte
# Carlo summary's min/max on runs rising and falling; a copy of each with min and max changing places must fail.
CASE_NAMES += c-p1db-known
CASE_TARGETS += test-case-p1db-known
P1K   := $(MEAS)/p1db_known
P1SUB := blocks/lna/bench/p1db_core.inc tests/cases/p1db_cubic_core.inc
P1CHK := tclsh tests/p1db_cubic_check.tcl
.PHONY: test-case-p1db-known
test-case-p1db-known:
	@test -f $(SHARED_CASES)/c-p1db-known/README.md || { echo "test-case-p1db-known: no $(SHARED_CASES)/c-p1db-known"; exit 1; }
	@echo "== P1dB of an ideal cubic through the LNA's P1dB decks (4 and 2 dB steps) and a 0.5 dB set; the benches' worst-value reductions on unequal inputs, both orders"
	@mkdir -p $(P1K)
	@tclsh flow/corners.tcl -j 2 -set tt -root $(BUILD)/lna/sp -out $(P1K)/benches -sub "$(P1SUB)" blocks/lna/bench/p1db_bench_short.spice blocks/lna/bench/p1db_bench.spice > $(P1K)/benches.log 2>&1 || { cat $(P1K)/benches.log; exit 1; }
	@tclsh flow/corners.tcl -j 2 -set tt -out $(P1K)/fine tests/cases/p1db_cubic_fine.spice > $(P1K)/fine.log 2>&1 || { cat $(P1K)/fine.log; exit 1; }
	@# the checks' output is kept (p1db_check.log: the figures flow/README.md and README.md quote, tests/claims.tcl)
	@rm -f $(P1K)/p1db_check.log
	@for r in benches/tt/p1db_bench_short benches/tt/p1db_bench fine/tt/p1db_cubic_fine; do \
	  $(P1CHK) $(P1K)/$$r tests/cases/cubic_ideal.inc >> $(P1K)/p1db_check.log || { cat $(P1K)/p1db_check.log; exit 1; }; done
	@cat $(P1K)/p1db_check.log
	@# planted: the straddle test one level late (the pair -4/0 dBm instead of -8/-4), and the fraction measured from the upper level
	@tclsh flow/corners.tcl -j 2 -set tt -root $(BUILD)/lna/sp -out $(P1K)/plant_pair -sub '$(P1SUB) {if $$p1_g lt ($$p1_g0 - 1)} {if $$p1_gp lt ($$p1_g0 - 1)}' blocks/lna/bench/p1db_bench_short.spice > $(P1K)/plant_pair.log 2>&1 || { cat $(P1K)/plant_pair.log; exit 1; }
	@tclsh flow/expect.tcl fail '^FAIL p1db_bench_short f 5.5e9: .*method on paper .*margin -' -- $(P1CHK) $(P1K)/plant_pair/tt/p1db_bench_short tests/cases/cubic_ideal.inc
	@tclsh flow/corners.tcl -j 2 -set tt -root $(BUILD)/lna/sp -out $(P1K)/plant_ends -sub '$(P1SUB) {let p1ip = $$p1_pp + (($$p1_p) - ($$p1_pp))} {let p1ip = $$p1_p + (($$p1_pp) - ($$p1_p))}' blocks/lna/bench/p1db_bench_short.spice > $(P1K)/plant_ends.log 2>&1 || { cat $(P1K)/plant_ends.log; exit 1; }
	@tclsh flow/expect.tcl fail '^FAIL p1db_bench_short f 5.5e9: .*method on paper .*margin -' -- $(P1CHK) $(P1K)/plant_ends/tt/p1db_bench_short tests/cases/cubic_ideal.inc
	@tclsh flow/corners.tcl -j 2 -set tt -out $(P1K)/reduce tests/cases/reduce_rows.spice > $(P1K)/reduce.log 2>&1 || { cat $(P1K)/reduce.log; exit 1; }
	tclsh tests/reduce_check.tcl $(P1K)/reduce/tt/reduce_rows/results.txt
	tclsh tests/reduce_plants.tcl $(P1K)/reduce_plant tests/cases/reduce_rows.spice tests/cases/reduce_rows.plants
	@# the checker's worst corner (every verdict table's "worst (corner)" and margin): a >= and a <= row whose worst
	@# corner is first, then last; planted: the comparison turned round must report the best corner
	@for o in "ss_hot tt ff_cold" "ff_cold tt ss_hot"; do \
	  tclsh flow/expect.tcl fail '^s21_peak_db .*\| worst 14.2 \(ss_hot\) margin -0.8 FAIL' -- tclsh flow/check_spec.tcl -rows s21_peak_db -corners "$$o" tests/cases/spec_bad_fail.txt || exit 1; \
	  tclsh flow/expect.tcl pass '^nf_max_db .*\| worst 3.7 \(ss_hot\) margin \+0.3 PASS' -- tclsh flow/check_spec.tcl -rows nf_max_db -corners "$$o" tests/cases/spec_bad_fail.txt || exit 1; done
	@tclsh tests/plant_copy.tcl flow/check_spec.tcl '[margin $$op $$v $$lim] < [margin $$op $$worst $$lim]' '[margin $$op $$v $$lim] > [margin $$op $$worst $$lim]' $(P1K)/check_spec_best.tcl > /dev/null
	@tclsh flow/expect.tcl fail 'expect fail' -- tclsh flow/expect.tcl fail '^s21_peak_db .*\| worst 14.2 \(ss_hot\) margin -0.8 FAIL' -- tclsh $(P1K)/check_spec_best.tcl -spec blocks/lna/spec.tcl -rows s21_peak_db -corners "ss_hot tt ff_cold" tests/cases/spec_bad_fail.txt
	@# the Monte Carlo summary's min and max (docs/mc.md, docs/trsw-mc.md): runs rising, then falling; planted: min and max swapped
	@for f in rise fall; do \
	  tclsh flow/expect.tcl pass '^\| nf_max_db \| 4 \| 2.88 \| \S+ \| 2.05 \| 3.74 \|' -- tclsh flow/mc_stats.tcl tests/cases/mc_minmax_$$f.txt || exit 1; \
	  tclsh flow/expect.tcl pass '^\| s21_peak_db \| 4 \| 15.92 \| \S+ \| 14.1 \| 17.4 \|' -- tclsh flow/mc_stats.tcl tests/cases/mc_minmax_$$f.txt || exit 1; done
	@tclsh tests/plant_copy.tcl flow/mc_stats.tcl '$$mu $$sg $$lo $$hi $$lims' '$$mu $$sg $$hi $$lo $$lims' $(P1K)/mc_stats_swapped.tcl > /dev/null
	@tclsh flow/expect.tcl fail 'expect pass' -- tclsh flow/expect.tcl pass '^\| nf_max_db \| 4 \| 2.88 \| \S+ \| 2.05 \| 3.74 \|' -- tclsh $(P1K)/mc_stats_swapped.tcl -spec blocks/lna/spec.tcl tests/cases/mc_minmax_rise.txt
