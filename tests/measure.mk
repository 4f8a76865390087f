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

# P1dB on a known answer and the benches' worst-value reductions on unequal inputs (issue 30; the case
# $(SHARED_CASES)/c-p1db-known). P1dB: the LNA's own P1dB decks (p1db_bench_short.spice, 4 dB steps;
# p1db_bench.spice, 2 dB) with the ideal cubic of tests/cases/cubic_ideal.inc swapped in for their circuit (same
# source and load, blocks/lna/bench/p1db_ports.inc), and a 0.5 dB set (p1db_cubic_fine.spice): each tone's IP1dB
# must be the method's own answer on paper within 0.02 dB and lie in the method's error band about the true
# compression point IIP3 - 9.64 dB = -4.64 dBm (tests/p1db_cubic_check.tcl derives the band from the bracket
# width: 4 dB reads up to 0.51 dB low). Planted: the pair one level late, and the interpolation measured from
# the wrong end, must fail. Reductions: the benches' own reduction code (blocks/lna/bench/sp_band_rows.inc,
# sp_stab_rows.inc, p1db_worst.inc) on figures rising and falling across the band (tests/cases/reduce_rows.spice,
# tests/reduce_check.tcl); each reduction swapped (tests/cases/reduce_rows.plants) must fail.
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
	$(P1CHK) $(P1K)/benches/tt/p1db_bench_short tests/cases/cubic_ideal.inc
	$(P1CHK) $(P1K)/benches/tt/p1db_bench tests/cases/cubic_ideal.inc
	$(P1CHK) $(P1K)/fine/tt/p1db_cubic_fine tests/cases/cubic_ideal.inc
	@# planted: the straddle test one level late (the pair -4/0 dBm instead of -8/-4), and the fraction measured from the upper level
	@tclsh flow/corners.tcl -j 2 -set tt -root $(BUILD)/lna/sp -out $(P1K)/plant_pair -sub '$(P1SUB) {if $$p1_g lt ($$p1_g0 - 1)} {if $$p1_gp lt ($$p1_g0 - 1)}' blocks/lna/bench/p1db_bench_short.spice > $(P1K)/plant_pair.log 2>&1 || { cat $(P1K)/plant_pair.log; exit 1; }
	@tclsh flow/expect.tcl fail '^FAIL p1db_bench_short f 5.5e9: .*method on paper .*margin -' -- $(P1CHK) $(P1K)/plant_pair/tt/p1db_bench_short tests/cases/cubic_ideal.inc
	@tclsh flow/corners.tcl -j 2 -set tt -root $(BUILD)/lna/sp -out $(P1K)/plant_ends -sub '$(P1SUB) {let p1ip = $$p1_pp + (($$p1_p) - ($$p1_pp))} {let p1ip = $$p1_p + (($$p1_pp) - ($$p1_p))}' blocks/lna/bench/p1db_bench_short.spice > $(P1K)/plant_ends.log 2>&1 || { cat $(P1K)/plant_ends.log; exit 1; }
	@tclsh flow/expect.tcl fail '^FAIL p1db_bench_short f 5.5e9: .*method on paper .*margin -' -- $(P1CHK) $(P1K)/plant_ends/tt/p1db_bench_short tests/cases/cubic_ideal.inc
	@tclsh flow/corners.tcl -j 2 -set tt -out $(P1K)/reduce tests/cases/reduce_rows.spice > $(P1K)/reduce.log 2>&1 || { cat $(P1K)/reduce.log; exit 1; }
	tclsh tests/reduce_check.tcl $(P1K)/reduce/tt/reduce_rows/results.txt
	tclsh tests/reduce_plants.tcl $(P1K)/reduce_plant tests/cases/reduce_rows.spice tests/cases/reduce_rows.plants
